caval psrr paths
* rejection of the 1.8 V rail at mid-code, split by the block that the ripple enters

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice

* the small-signal analysis linearises an operating point read to 1 uV
.options reltol=1e-6

* one supply source for each path, all at the same dc
vrail vddrail 0 dc {vdd} ac 0
vota vddota 0 dc {vdd} ac 0
vbias vddbias 0 dc {vdd} ac 0
vref vref 0 {vref}

* code 512: the psrr bench ties the high bit to the rail, so it is a path of its own
vcode bit9 0 dc {vdd} ac 0
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
vbit7 bit7 0 0
vbit8 bit8 0 0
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

* the blocks of caval_dac, each on its own supply node
xrail vddrail vsw 0 caval_rail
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
xbias ibias ready hold vsw vref vddbias 0 caval_bias
xota tap buffer buffer ibias hold ready vddota 0 caval_ota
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

.save v(out) v(ready) v(ibias) v(vsw)

.csparam supply = {vdd}

.control
op

* check the bias is up and the output sits at mid-code
let error = abs(v(out) - 0.875)
echo "psrr_paths: ready $&v(ready) V, bias gate $&v(ibias) V, vsw $&v(vsw) V, output error $&error V"
if v(ready) < 0.9 * supply
  echo "psrr_paths: error: bias is not up"
  quit
end
if v(ibias) < 0.3
  echo "psrr_paths: error: no bias current"
  quit
end
if error > 5e-3
  echo "psrr_paths: error: output is not at mid-code"
  quit
end

* all four sources in phase, as the one source of the psrr bench
alter @vrail[acmag] = 1
alter @vota[acmag] = 1
alter @vbias[acmag] = 1
alter @vcode[acmag] = 1
ac dec 20 1 10meg
let gain = db(v(out))
let worst = vecmax(gain)
let index = vecmax(vector(length(gain)) * (gain ge worst))
let peak = real(frequency[index])
let phase = 180 / pi * cph(v(out))
let reference = phase[index]
let psrr = -worst
echo "total_db = $&worst"
echo "total_hz = $&peak"
echo "psrr_db = $&psrr"
set worst_index = "$&index"
set reference = "$&reference"

* one path at a time
foreach path rail ota bias code
  alter @vrail[acmag] = 0
  alter @vota[acmag] = 0
  alter @vbias[acmag] = 0
  alter @vcode[acmag] = 0
  set source = "v{$path}"
  alter @{$source}[acmag] = 1
  ac dec 20 1 10meg

  * worst gain to the pin and where it peaks
  let gain = db(v(out))
  let worst = vecmax(gain)
  let index = vecmax(vector(length(gain)) * (gain ge worst))
  let peak = real(frequency[index])
  echo "{$path}_db = $&worst"
  echo "{$path}_hz = $&peak"

  * share in the total at its worst frequency, phase folded into -180 to 180 deg
  let phase = 180 / pi * cph(v(out))
  let at = $worst_index
  let gain_at = gain[at]
  let phase_at = phase[at] - ($reference)
  let phase_at = phase_at - 360 * floor((phase_at + 180) / 360)
  echo "{$path}_at_worst_db = $&gain_at"
  echo "{$path}_at_worst_deg = $&phase_at"
end
.endc
.end
