caval startup
* supply ramp from rest with vref present, flops forced to one, code 512 written after ready_sync

.include $ROOT/benches/include/caval.sp

.options reltol=1e-4

* supply ramp of ramp_us, reference up from the start, rst_n high with the supply
vdd vdd 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
vref vref 0 {vref}
vrst drive_rst_n 0 pwl(0 0 {ramp_us * 1e-6} {vdd})

* every node at zero but the flops of caval_ctrl, which wake at one
.include $ROOT/benches/include/rest.sp
.include $ROOT/build/caval_ctrl_ones.ic

.param ramp = {ramp_us * 1e-6}
.param early = {ramp + 100u}
.param poll = {ramp + 750u}
.param late = {ramp + 1.5m}
.csparam ramp = {ramp}
.csparam early = {early}
.csparam poll = {poll}
.csparam late = {late}

* every write to the code register
vaddr0 drive_addr0 0 0
vaddr1 drive_addr1 0 0

* The host clocks in bursts of two periods until ready_sync reads high, then writes. The first
* burst writes 512 at both edges, which must be ignored, because the first edge raises only the
* synchroniser's first flop and the second releases the clear. A poll burst follows, and the burst
* 1.5 ms after the ramp, when the output has settled at code 0, writes 512 at its second edge
* like every write of the function bench.
vclk0 drive_clk clk1 pulse(0 {vdd} {early} 1n 1n 11.5n 25n 2)
vclk2 clk1 clk2 pulse(0 {vdd} {poll} 1n 1n 11.5n 25n 2)
vclk1 clk2 0 pulse(0 {vdd} {late} 1n 1n 11.5n 25n 2)
vwe drive_we 0 pwl(0 0 {early - 12n} 0 {early - 11n} {vdd} {early + 38n} {vdd} {early + 39n} 0
+ {late + 13n} 0 {late + 14n} {vdd} {late + 38n} {vdd} {late + 39n} 0)
vdata9 drive_data9 0 pwl(0 0 {early - 12n} 0 {early - 11n} {vdd})
vdata0 drive_data0 0 0
vdata1 drive_data1 0 0
vdata2 drive_data2 0 0
vdata3 drive_data3 0 0
vdata4 drive_data4 0 0
vdata5 drive_data5 0 0
vdata6 drive_data6 0 0
vdata7 drive_data7 0 0
vdata8 drive_data8 0 0

.save v(out) v(vdd) v(ready_sync) v(xcaval.ready) v(xcaval.xdac.ibias) v(xcaval.xdac.vsw)
+ v(xcaval.xdac.xcore.tap_0_) v(xcaval.xdac.xcore.tap_1024_)
+ v(xcaval.code0) v(xcaval.code1) v(xcaval.code2) v(xcaval.code3) v(xcaval.code4)
+ v(xcaval.code5) v(xcaval.code6) v(xcaval.code7) v(xcaval.code8) v(xcaval.code9)

.control

* The edge of ready during a slow ramp follows how finely the ramp is solved, and 20 us steps
* moved it by 2 % at ss_cold. A slow ramp keeps 5 us steps, and a fast ramp takes 20 us.
let stop = ramp + 4m
let step = 20u
if ramp > 100u
  let step = 5u
end

* The supply starts at zero, so the run starts from rest, with the flops' start values.
tran 1u $&stop 0 $&step uic

* bias up and ready risen at the end of the run
let last = length(time) - 1
let supply = v(vdd)[last]
let ready_end = v(xcaval.ready)[last]
let bias_end = v(xcaval.xdac.ibias)[last]
let vsw_end = v(xcaval.xdac.vsw)[last]
echo "startup: ramp $&ramp s, at the end ready $&ready_end V, bias gate $&bias_end V, vsw $&vsw_end V"
if ready_end < 0.9 * supply
  echo "startup: error: ready did not rise"
  quit
end
if bias_end < 0.3
  echo "startup: error: no bias current"
  quit
end

* ready edge, and ready_sync still low before the first burst and high before the write
meas tran ready_at when v(xcaval.ready)=0.9 rise=1
let ready_us = ready_at * 1e6
echo "ready_us = $&ready_us"
let before = early - 1u
let after = late - 1u
meas tran sync_before find v(ready_sync) at=$&before
meas tran sync_after find v(ready_sync) at=$&after
echo "startup: ready_sync $&sync_before V before the first burst, $&sync_after V before the write"
if sync_before > 0.1 * supply
  echo "startup: error: ready_sync rose without a clock"
  quit
end
if sync_after < 0.9 * supply
  echo "startup: error: ready_sync did not read high in a burst before the write"
  quit
end

* code that the logic holds before the accepted write and at the end
let held_before = 0
let held_end = 0
let weight = 1
let bit = 0
while bit < 10
  set probe = "v(xcaval.code{$&bit})"
  meas tran level find $probe at=$&after
  let held_before = held_before + weight * (level gt 0.5 * supply)
  let held_end = held_end + weight * ({$probe}[last] gt 0.5 * supply)
  let weight = 2 * weight
  let bit = bit + 1
end
echo "startup: code $&held_before before the accepted write, $&held_end at the end"
if held_end <> 512
  echo "startup: error: the register holds $&held_end at the end, not 512"
  quit
end

* highest output before the accepted write, above tap[0] in LSB of the same run
meas tran tap_low find v(xcaval.xdac.xcore.tap_0_) at=$&after
meas tran tap_high find v(xcaval.xdac.xcore.tap_1024_) at=$&after
meas tran highest max v(out) from=0 to=$&late
let lsb = (tap_high - tap_low) / 1024
let early_out = (highest - tap_low) / lsb
echo "startup: highest output $&highest V before the accepted write, tap[0] $&tap_low V"
echo "early_out_lsb = $&early_out"

* output 4 ms after the ramp ends
let vout = v(out)[last]
echo "vout_v = $&vout"

* supply and output for the datasheet
wrdata startup.txt v(vdd) v(out)
.endc
.end
