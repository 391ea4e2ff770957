caval bias start-up
* the bias alone from rest through a supply ramp, ibias into the buffer's diode

.include $ROOT/build/caval_rail.spice

.options num_threads=1

* supply ramp of ramp_us, reference up from the start
vdd vdd 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
vref vref 0 {vref}

* bias, and the rail that its bypass charges
xbias ibias ready hold vsw vref vdd 0 caval_bias
xrail vdd vsw 0 caval_rail

* ibias into a copy of the buffer's M0 through a 0 V sense source
vsense ibias diode 0
xm0 diode diode 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* gates of the buffer on ready (MH3) and hold (MH1, MH2)
cready ready 0 4f
chold hold 0 6f

* every start-value node at zero
.ic v(ibias)=0 v(vsw)=0 v(xbias.diode)=0 v(xbias.gate)=0
.ic v(xbias.ctail)=0 v(xbias.cmirror)=0

.param ramp = {ramp_us * 1e-6}
.csparam ramp = {ramp}

.save v(vdd) v(vsw) v(ready) i(vsense)

.control
let check = ramp + 1m
let step = ramp / 100
if step > 1u
  let step = 1u
end

* From rest: the supply starts at zero. Steps of more than about 1 us let Newton land the
* latch in its set state with ok still low, so the step is held to 0.1 us.
tran $&step $&check 0 0.1u uic

* ready must have risen before the current counts
let last = length(time) - 1
let supply = v(vdd)[last]
let ready_end = v(ready)[last]
let vsw_end = v(vsw)[last]
let current = i(vsense)[last] * 1e6
echo "bias_start: ramp $&ramp s, 1 ms after it ready $&ready_end V, vsw $&vsw_end V, supply $&supply V"
if ready_end < 0.9 * supply
  echo "bias_start: error: ready has not risen, so no figure"
  quit
end
meas tran ready_at when v(ready)=0.9 rise=1
meas tran vsw_at find v(vsw) when v(ready)=0.9 rise=1
let ready_us = ready_at * 1e6
echo "bias_start: ready rose at $&ready_us us with vsw at $&vsw_at V"
echo "ibias_ua = $&current"
.endc
.end
