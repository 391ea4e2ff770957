caval loop
* buffer loop gain with a Tian probe at the inverting input, driven through the string and tree

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice

* the small-signal analysis linearises an operating point read to 1 uV
.options reltol=1e-6

* Each ac analysis solves its own operating point, which keepopinfo keeps as a plot for the
* checks, so no separate op is solved.
.options keepopinfo

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* code bits through the bench's source impedance
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
vbit7 bit7 0 0
vbit8 bit8 0 0
vbit9 bit9 0 0
rcode0 bit0 code0 1k
rcode1 bit1 code1 1k
rcode2 bit2 code2 1k
rcode3 bit3 code3 1k
rcode4 bit4 code4 1k
rcode5 bit5 code5 1k
rcode6 bit6 code6 1k
rcode7 bit7 code7 1k
rcode8 bit8 code8 1k
rcode9 bit9 code9 1k

* the blocks of caval_dac, with the feedback path opened for the probe
xrail vdd vsw 0 caval_rail
xbuf0 code0 s0 sb0 vsw 0 caval_codebuf
xbuf1 code1 s1 sb1 vsw 0 caval_codebuf
xbuf2 code2 s2 sb2 vsw 0 caval_codebuf
xbuf3 code3 s3 sb3 vsw 0 caval_codebuf
xbuf4 code4 s4 sb4 vsw 0 caval_codebuf
xbuf5 code5 s5 sb5 vsw 0 caval_codebuf
xbuf6 code6 s6 sb6 vsw 0 caval_codebuf
xbuf7 code7 s7 sb7 vsw 0 caval_codebuf
xbuf8 code8 s8 sb8 vsw 0 caval_codebuf
xbuf9 code9 s9 sb9 vsw 0 caval_codebuf
.include $ROOT/benches/include/trim_reset.sp
xcore vref 0 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 tap
+ gate_lo6 gate_lo5 gate_lo4 gate_lo3 gate_lo2 gate_lo1 gate_lo0 gate_hi6 gate_hi5 gate_hi4 gate_hi3 gate_hi2 gate_hi1 gate_hi0 caval_core
xbias ibias ready hold vsw vref vdd 0 caval_bias
xota tap feedback buffer ibias hold ready vdd 0 caval_ota
xfilter buffer out 0 caval_filter
cwtap tap 0 50f
cwbias ibias 0 50f
cwbuffer buffer 0 50f
cwout out 0 100f

* regulator's reference pin
cpin out 0 20p
rpin out 0 1g

* start the buffer and the filter at mid-window, as caval_dac does
.nodeset v(tap)=0.875 v(buffer)=0.875 v(out)=0.875

* start values of the blocks
.include $ROOT/benches/include/start_rail.sp
.include $ROOT/benches/include/start_blocks.sp

* Tian probe: series voltage and shunt current at the inverting input
vprobe feedback buffer dc 0 ac 0
iprobe 0 feedback dc 0 ac 0

.save v(buffer) v(feedback) v(tap) v(ready) v(ibias) v(vdd) i(vprobe)

.csparam supply = {vdd}

.control
setplot new
set results = $curplot
let codes = vector(3)
let codes[0] = 0
let codes[1] = 512
let codes[2] = 1023
let margins = vector(3)

let n = 0
while n < 3
  let code = codes[n]
  set kk = "$&code"

  * set the ten bits of this code
  let bit = 0
  let rest = code
  while bit < 10
    set name = "vbit{$&bit}"
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let value = level * supply
    alter $name dc = $&value
    let bit = bit + 1
  end

  * Voltage injection, then current injection. The crossing lies between 1 and 3 MHz at tt and
  * ss_cold, so ten points a decade up to 100 MHz are enough for the margin.
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 10 10 100meg
  set voltage = $curplot

  * check the bias was up and the loop closed, on the first analysis's own operating point
  setplot previous
  let error = abs(v(buffer) - v(tap))
  echo "loop: code $kk ready $&v(ready) V, bias gate $&v(ibias) V, buffer error $&error V"
  if v(ready) < 0.9 * v(vdd)
    echo "loop: error: bias is not up"
    quit
  end
  if v(ibias) < 0.3
    echo "loop: error: no bias current"
    quit
  end
  if error > 5e-3
    echo "loop: error: buffer does not follow the tap"
    quit
  end

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 10 10 100meg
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
    echo "loop: error: no unity-gain crossing at code $kk"
    quit
  end
  let margin = 180 + phase_at
  let dc_gain = gain_db[0]
  echo "loop: code $kk crossing $&crossing Hz, margin $&margin deg, gain at 10 Hz $&dc_gain dB"

  set margin_value = "$&margin"
  setplot $results
  let margins[n] = $margin_value
  let n = n + 1
end

let worst = vecmin(margins)
echo "pm_deg = $&worst"
.endc
.end
