caval supply dip
* code 1023 held, then vdd dips to dip_v for 100 us and returns; ready, the code and the output

.include $ROOT/benches/include/caval.sp

.options reltol=1e-4

* supply with one dip of 100 us at 10 us edges, reference steady, rst_n high
.param dip_start = 300u
.param dip_end = {dip_start + 120u}
.csparam dip_start = {dip_start}
.csparam dip_end = {dip_end}
vdd vdd 0 pwl(0 {vdd} {dip_start} {vdd} {dip_start + 10u} {dip_v} {dip_start + 110u} {dip_v} {dip_end} {vdd})
vref vref 0 {vref}
vrst drive_rst_n 0 {vdd}

* start at code 1023 with ready_sync high, the trim words at their reset words, and no clock
.include $ROOT/build/caval_ctrl_untrimmed.ic
vclk drive_clk 0 0
vwe drive_we 0 0
vaddr0 drive_addr0 0 0
vaddr1 drive_addr1 0 0
vdata0 drive_data0 0 0
vdata1 drive_data1 0 0
vdata2 drive_data2 0 0
vdata3 drive_data3 0 0
vdata4 drive_data4 0 0
vdata5 drive_data5 0 0
vdata6 drive_data6 0 0
vdata7 drive_data7 0 0
vdata8 drive_data8 0 0
vdata9 drive_data9 0 0

.save v(out) v(vdd) v(ready_sync) v(xcaval.ready) v(xcaval.xdac.ibias) v(xcaval.xdac.vsw)
+ v(xcaval.xdac.hold) v(xcaval.xdac.xcore.tap_0_) v(xcaval.xdac.xcore.tap_1024_)
+ v(xcaval.code0) v(xcaval.code1) v(xcaval.code2) v(xcaval.code3) v(xcaval.code4)
+ v(xcaval.code5) v(xcaval.code6) v(xcaval.code7) v(xcaval.code8) v(xcaval.code9)

.control

* The dip's edges need fine steps, and the filter's tail takes 20 us.
tran 1u 3.3m 0 5u

* check the bias and the code before the dip
let supply = v(vdd)[0]
let last = length(time) - 1
if v(xcaval.ready)[0] < 0.9 * supply
  echo "dip: error: bias is not up before the dip"
  quit
end

* code that the logic holds before the dip and at the end
let before = dip_start - 1u
let held_before = 0
let held_end = 0
let weight = 1
let bit = 0
while bit < 10
  set probe = "v(xcaval.code{$&bit})"
  meas tran level find $probe at=$&before
  let held_before = held_before + weight * (level gt 0.5 * supply)
  let held_end = held_end + weight * ({$probe}[last] gt 0.5 * supply)
  let weight = 2 * weight
  let bit = bit + 1
end
echo "dip: code $&held_before before the dip, $&held_end at the end"
echo "code_end = $&held_end"

* ready and ready_sync through the dip against the dipped supply, and at the end
let ready_margin = v(xcaval.ready) - 0.5 * v(vdd)
let sync_margin = v(ready_sync) - 0.5 * v(vdd)
meas tran ready_least min ready_margin from=$&dip_start to=3.3m
meas tran sync_least min sync_margin from=$&dip_start to=3.3m
let ready_end = v(xcaval.ready)[last]
let sync_end = v(ready_sync)[last]
let ready_fell = ready_least lt 0
let sync_fell = sync_least lt 0
echo "dip: at the end ready $&ready_end V, ready_sync $&sync_end V"
echo "ready_fell = $&ready_fell"
echo "sync_fell = $&sync_fell"

* output before, its excursion from the dip on, and at the end
meas tran out_before find v(out) at=$&before
meas tran out_high max v(out) from=$&dip_start to=3.3m
meas tran out_low min v(out) from=$&dip_start to=3.3m
let out_end = v(out)[last]
let tap_low = v(xcaval.xdac.xcore.tap_0_)[last]
let tap_high = v(xcaval.xdac.xcore.tap_1024_)[last]
let lsb = (tap_high - tap_low) / 1024
let high_lsb = (out_high - out_before) / lsb
let low_lsb = (out_low - out_before) / lsb
let end_lsb = (out_end - out_before) / lsb
echo "dip: output $&out_before V before, $&out_low V to $&out_high V after the dip starts, $&out_end V at the end"
echo "out_high_lsb = $&high_lsb"
echo "out_low_lsb = $&low_lsb"
echo "out_end_lsb = $&end_lsb"

* time from the end of the dip until the output stays within 0.5 LSB of its final value, on the
* solver's points, at most 5 us apart
let outside = (time gt dip_start) * (abs(v(out) - out_end) gt 0.5 * lsb) * (time - dip_end)
let recover_ms = vecmax(outside) * 1e3
echo "recover_ms = $&recover_ms"

* supply, ready and output for the datasheet
wrdata dip.txt v(vdd) v(xcaval.ready) v(ready_sync) v(out)
.endc
.end
