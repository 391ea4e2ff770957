caval taps
* string taps loaded by the tree, code buffers and rail filter, one code held

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice

* operating points are read to 1 uV
.options reltol=1e-6

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* code 512 through the bench's source impedance
vhigh high 0 {vdd}
rcode9 high code9 1k
rcode0 0 code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k
rcode4 0 code4 1k
rcode5 0 code5 1k
rcode6 0 code6 1k
rcode7 0 code7 1k
rcode8 0 code8 1k

* rail filter and code buffers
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

* core, tree output loaded by the buffer's input pair
xcore vref 0 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 y
+ gate_lo6 gate_lo5 gate_lo4 gate_lo3 gate_lo2 gate_lo1 gate_lo0 gate_hi6 gate_hi5 gate_hi4 gate_hi3 gate_hi2 gate_hi1 gate_hi0 caval_core
cy y 0 0.6p

* start values of the rail
.include $ROOT/benches/include/start_rail.sp

.control

* save only the taps and the checked nodes, because every lookup searches the saved vectors
save v(vdd) v(vsw) v(y)
let k = 0
while k < 1025
  set kk = "$&k"
  save xcore.tap_{$kk}_
  let k = k + 1
end
op

* check the rail is up and the tree passes the held tap
let droop = v(vdd) - v(vsw)
let pass = abs(v(y) - v(xcore.tap_512_))
echo "taps: vsw droop $&droop V, tree error $&pass V"
if droop > 0.1
  echo "taps: error: rail filter is not up"
  quit
end
if pass > 1e-3
  echo "taps: error: tree does not pass tap 512"
  quit
end

* write every tap for the extractor, indexed by code
let codes = vector(1025)
let taps = vector(1025)
let k = 0
while k < 1025
  set kk = "$&k"
  let taps[k] = v(xcore.tap_{$kk}_)
  let k = k + 1
end
setscale codes
wrdata taps.txt taps
echo "taps: wrote 1025 taps"
.endc
.end
