caval startup
* supply ramp with vref present from t = 0, code 512 held, output 4 ms after the ramp

.include $ROOT/benches/include/dac.sp

.options reltol=1e-4

* supply ramp of ramp_us, reference up from the start
vdd vdd 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
vref vref 0 {vref}

.csparam ramp = {ramp_us * 1e-6}

* code 512
.include $ROOT/benches/include/code512.sp

.save v(out) v(ready) v(xdac.ibias) v(vdd) v(xdac.vsw)

.control

* The edge of ready during a slow ramp follows how finely the ramp is solved, and 20 us steps
* moved it by 2 % at ss_cold. A slow ramp keeps 5 us steps, and a fast ramp takes 20 us.
let stop = ramp + 4m
let step = 20u
if ramp > 100u
  let step = 5u
end

* The supply starts at zero, so the run starts from rest instead of from an operating point,
* whose start values belong to a supply that is up.
tran 1u $&stop 0 $&step uic

* bias up and ready risen at the end of the run
let last = length(time) - 1
let ready_end = v(ready)[last]
let bias_end = v(xdac.ibias)[last]
let vsw_end = v(xdac.vsw)[last]
echo "startup: ramp $&ramp s, at the end ready $&ready_end V, bias gate $&bias_end V, vsw $&vsw_end V"
if ready_end < 0.9 * v(vdd)[last]
  echo "startup: error: ready did not rise"
  quit
end
if bias_end < 0.3
  echo "startup: error: no bias current"
  quit
end

* ready edge and bias current at that time
meas tran ready_at when v(ready)=0.9 rise=1
let ready_us = ready_at * 1e6
meas tran bias_at_ready find v(xdac.ibias) at=ready_at
echo "ready_us = $&ready_us"
echo "startup: bias gate $&bias_at_ready V when ready rises"

* output 4 ms after the ramp ends
let vout = v(out)[last]
echo "vout_v = $&vout"
.endc
.end
