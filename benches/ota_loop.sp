caval buffer loop alone
* buffer loop gain with a Tian probe at the inverting input, loaded as in the DAC

* the small-signal analysis linearises an operating point read to 1 uV
.options reltol=1e-6 num_threads=1

* Each ac analysis solves its own operating point, which keepopinfo keeps as a plot for the
* checks, so no separate op is solved.
.options keepopinfo

* supply, bias and power-up controls
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
vhold hold 0 0
vready ready 0 {vdd}

* Input through 350 kOhm, the largest source resistance of the string and tree together
* (Thevenin plus tree path at mid-code, ss_cold), with the tap's wire load.
vin source 0 dc 0.875
rsource source tap 350k
cwtap tap 0 50f

xota tap feedback buffer ibias hold ready vdd 0 caval_ota

* post-filter from kit devices of caval_filter's sizes
xrf1 rf1 buffer 0 sky130_fd_pr__res_high_po_1p41 L=834 mult=1 m=1
xrf2 rf2 rf1 0 sky130_fd_pr__res_high_po_1p41 L=834 mult=1 m=1
xrf3 rf3 rf2 0 sky130_fd_pr__res_high_po_1p41 L=834 mult=1 m=1
xrf4 out rf3 0 sky130_fd_pr__res_high_po_1p41 L=834 mult=1 m=1
xcf out 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=108 m=108

* regulator's reference pin
cpin out 0 20p
rpin out 0 1g

* Start values: the buffer's first stage as in benches/include/start_blocks.sp (its tt operating
* point plus the slope against vdd that the three corners show), the bias gate, and the loop at
* mid-window, so that no operating point needs gmin stepping.
.nodeset v(xota.first)={0.946+1.33*(vdd-1.8)} v(xota.mirror)={0.947+1.33*(vdd-1.8)}
.nodeset v(ibias)=0.58 v(tap)=0.875 v(feedback)=0.875 v(buffer)=0.875 v(out)=0.875

* Tian probe: series voltage and shunt current at the inverting input
vprobe feedback buffer dc 0 ac 0
iprobe 0 feedback dc 0 ac 0

.save v(buffer) v(feedback) v(source) v(ibias) v(xota.first) i(vprobe)

.control
setplot new
set results = $curplot
let inputs = vector(3)
let inputs[0] = 0.75
let inputs[1] = 0.875
let inputs[2] = 1.0
let margins = vector(3)

let n = 0
while n < 3
  let level = inputs[n]
  set vv = "$&level"
  alter vin dc = $&level

  * Voltage injection, then current injection. The crossing lies near 3 MHz, and twenty
  * points a decade keep the interpolated phase well inside a degree.
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 100 1g
  set voltage = $curplot

  * check the bias and that the buffer follows its input, on the analysis's own operating point
  setplot previous
  let error = abs(v(buffer) - v(source))
  echo "ota_loop: input $vv V, bias gate $&v(ibias) V, first $&v(xota.first) V, buffer error $&error V"
  if v(ibias) < 0.3
    echo "ota_loop: error: no bias current"
    quit
  end
  if error > 5e-3
    echo "ota_loop: error: buffer does not follow its input"
    quit
  end

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 100 1g
  set current = $curplot

  * return ratio from both runs
  let tv = -{$voltage}.v(buffer) / {$voltage}.v(feedback)
  let ti = i(vprobe) / (1 - i(vprobe))
  let gain = (tv * ti - 1) / (2 + tv + ti)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)

  * crossing and margin, preset so that a failed measure shows
  let crossing = -1
  let phase_at = -999
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find phase at=crossing
  if crossing < 0
    echo "ota_loop: error: no unity-gain crossing at $vv V"
    quit
  end
  let margin = 180 + phase_at
  let dc_gain = gain_db[0]
  echo "ota_loop: input $vv V, crossing $&crossing Hz, margin $&margin deg, gain at 100 Hz $&dc_gain dB"

  set margin_value = "$&margin"
  setplot $results
  let margins[n] = $margin_value
  let n = n + 1
end

let worst = vecmin(margins)
echo "pm_deg = $&worst"
.endc
.end
