caval model dac
* whole DAC at the 32 codes of the codes bench, with tap 512 and the window's top at every code

.include $ROOT/benches/include/dac.sp

* Every point starts from nodesets up to 125 mV from its solution, and at reltol=1e-6 Newton
* stopped up to 2 uV short at code 1023. At 1e-7 the points agree with a run at 1e-8 within 0.2 uV.
.options reltol=1e-7 vntol=1e-7

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* code bits from the sweep position n = 0 to 31: codes 0, 1023 and the pairs 64k-1, 64k in rising order
.func code(n) {64 * floor((n + 1) / 2) - (n - 2 * floor(n / 2))}
.func level(n, weight) {floor(code(n) / weight) - 2 * floor(code(n) / (2 * weight))}
vposition position 0 0
bbit0 bit0 0 v = {vdd} * level(floor(v(position) + 0.5), 1)
bbit1 bit1 0 v = {vdd} * level(floor(v(position) + 0.5), 2)
bbit2 bit2 0 v = {vdd} * level(floor(v(position) + 0.5), 4)
bbit3 bit3 0 v = {vdd} * level(floor(v(position) + 0.5), 8)
bbit4 bit4 0 v = {vdd} * level(floor(v(position) + 0.5), 16)
bbit5 bit5 0 v = {vdd} * level(floor(v(position) + 0.5), 32)
bbit6 bit6 0 v = {vdd} * level(floor(v(position) + 0.5), 64)
bbit7 bit7 0 v = {vdd} * level(floor(v(position) + 0.5), 128)
bbit8 bit8 0 v = {vdd} * level(floor(v(position) + 0.5), 256)
bbit9 bit9 0 v = {vdd} * level(floor(v(position) + 0.5), 512)

.control

* save only the read and checked nodes, because every lookup searches the saved vectors
save v(out) v(xdac.buffer) v(xdac.xcore.tap_512_) v(xdac.xcore.tap_1024_) v(ready) v(xdac.ibias) v(vdd) v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7) v(bit8) v(bit9)
let n = 0
while n < 32
  let code = 64 * floor((n + 1) / 2) - (n - 2 * floor(n / 2))
  set kk = "$&code"
  save xdac.xcore.tap_{$kk}_
  let n = n + 1
end

* One sweep solves the 32 operating points. Each point starts from the nodesets as a
* separate op would, but the analysis setup of about 4 s is paid once.
dc vposition 0 31 1
let solved = length(v(out))
if solved < 32
  echo "dac: error: the sweep stopped after $&solved of 32 codes"
  quit
end

* codes in sweep order
let codes = vector(32)
let taps = vector(32)
let buffers = vector(32)
let outputs = vector(32)
let middles = vector(32)
let tops = vector(32)
let n = 0
while n < 32
  let code = 64 * floor((n + 1) / 2) - (n - 2 * floor(n / 2))
  let codes[n] = code
  set kk = "$&code"

  * check the code on the bits and the bias before reading
  let applied = 0
  let weight = 1
  let bit = 0
  while bit < 10
    set name = "v(bit{$&bit})"
    let applied = applied + weight * {$name}[n] / v(vdd)[n]
    let weight = 2 * weight
    let bit = bit + 1
  end
  if abs(applied - code) > 1e-6
    echo "dac: error: the bits give code $&applied, not $kk"
    quit
  end
  if v(ready)[n] < 0.9 * v(vdd)[n]
    echo "dac: error: bias is not up at code $kk"
    quit
  end
  if v(xdac.ibias)[n] < 0.3
    echo "dac: error: no bias current at code $kk"
    quit
  end
  let taps[n] = v(xdac.xcore.tap_{$kk}_)[n]
  let buffers[n] = v(xdac.buffer)[n]
  let outputs[n] = v(out)[n]
  let middles[n] = v(xdac.xcore.tap_512_)[n]
  let tops[n] = v(xdac.xcore.tap_1024_)[n]
  let tap = taps[n]
  let output = outputs[n]
  echo "dac: code $kk tap $&tap V output $&output V"
  let n = n + 1
end

* code, tap, buffer, output, tap 512 and tap 1024 for the model
setscale codes
set wr_singlescale
wrdata dac.txt taps buffers outputs middles tops
.endc
.end
