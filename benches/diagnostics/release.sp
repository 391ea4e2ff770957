caval power-up release
* vdd and vsw when ready rises, for the bias and rail alone through a slow and a fast supply ramp

* supply ramp of ramp_us, reference up from the start
vdd vdd 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
vref vref 0 {vref}

* rail, bias and the buffer's load on ibias
xrail vdd vsw 0 caval_rail
xbias ibias ready hold vsw vref vdd 0 caval_bias
rload ibias load 10k
vload load 0 0.58

.param ramp = {ramp_us * 1e-6}
.csparam ramp = {ramp}

* start from rest
.ic v(vsw)=0 v(ibias)=0 v(xbias.diode)=0 v(xbias.gate)=0

.control
save v(vdd) v(vsw) v(ready) v(hold) v(xbias.cmp) v(xbias.ok) v(xbias.refok) v(xbias.sharp)
let stop = 2 * ramp + 200u
let step = ramp / 400
tran $&step $&stop 0 $&step uic

* conditions of the latch at the end
let last = length(time) - 1
let sharp_end = v(xbias.sharp)[last]
let refok_end = v(xbias.refok)[last]
let ok_end = v(xbias.ok)[last]
let cmp_end = v(xbias.cmp)[last]
echo "release: at the end sharp $&sharp_end V, refok $&refok_end V, ok $&ok_end V, cmp $&cmp_end V"
meas tran ready_at when v(ready)=0.9 rise=1
meas tran vdd_at find v(vdd) when v(ready)=0.9 rise=1
meas tran vsw_at find v(vsw) when v(ready)=0.9 rise=1
meas tran vsw_low min v(vsw) from=$&ready_at to=$&stop
meas tran ready_low min v(ready) from=$&ready_at to=$&stop
let ready_us = ready_at * 1e6
echo "ready_us = $&ready_us"
echo "release_vdd_v = $&vdd_at"
echo "release_vsw_v = $&vsw_at"
echo "vsw_after_release_v = $&vsw_low"
echo "ready_after_release_v = $&ready_low"
.endc
.end
