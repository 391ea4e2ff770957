caval tree against vsw
* tree output above the selected tap at code 0 while vsw rises, for the power-up release level

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice

.options reltol=1e-6

* reference, and vsw forced in place of the rail
vref vref 0 {vref}
vsw vsw 0 {vdd}

* code 0 through the bench's source impedance
vbits bits 0 0
rcode0 bits code0 1k
rcode1 bits code1 1k
rcode2 bits code2 1k
rcode3 bits code3 1k
rcode4 bits code4 1k
rcode5 bits code5 1k
rcode6 bits code6 1k
rcode7 bits code7 1k
rcode8 bits code8 1k
rcode9 bits code9 1k

* code buffers and core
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

.control
save v(y) v(xcore.tap_0_) v(xcore.tap_1024_)

* operating points at falling vsw, because a dc sweep restarts every point from the start values
let levels = vector(7)
let levels[0] = 1.3
let levels[1] = 1.2
let levels[2] = 1.15
let levels[3] = 1.1
let levels[4] = 1.06
let levels[5] = 1.0
let levels[6] = 0.95
let n = 0
while n < 7
  let level = levels[n]
  alter vsw dc = $&level
  op
  let lsb = (v(xcore.tap_1024_) - v(xcore.tap_0_)) / 1024
  let excess = (v(y) - v(xcore.tap_0_)) / lsb
  echo "vsw_sweep: vsw $&level V, tree output $&excess LSB above tap[0]"
  set name = "above_{$&n}_lsb"
  echo "$name = $&excess"
  let n = n + 1
end
.endc
.end
