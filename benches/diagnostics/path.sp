caval tree path
* resistance from the selected tap to the tree output at codes 0, 512 and 1023

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice

* the small-signal analysis linearises an operating point read to 1 uV
.options reltol=1e-6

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

* rail filter, code buffers and core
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
xcore vref 0 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 y
+ gate_lo6 gate_lo5 gate_lo4 gate_lo3 gate_lo2 gate_lo1 gate_lo0 gate_hi6 gate_hi5 gate_hi4 gate_hi3 gate_hi2 gate_hi1 gate_hi0 caval_core
cy y 0 0.6p

* start values of the rail
.include $ROOT/benches/include/start_rail.sp

* test current into the tree output
itest 0 y dc 0 ac 1

.csparam supply = {vdd}

.control
let codes = vector(3)
let codes[1] = 512
let codes[2] = 1023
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

  * path resistance at 1 Hz, where the wiring capacitance does not count
  ac lin 1 1 1
  let path = mag(v(y) - v(xcore.tap_{$kk}_))
  let path_kohm = path / 1e3
  echo "path_{$kk}_kohm = $&path_kohm"
  let k = n
  let n = k + 1
end
.endc
.end
