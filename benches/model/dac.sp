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
bbit0 bit0 0 v = v(vdd) * level(floor(v(position) + 0.5), 1)
bbit1 bit1 0 v = v(vdd) * level(floor(v(position) + 0.5), 2)
bbit2 bit2 0 v = v(vdd) * level(floor(v(position) + 0.5), 4)
bbit3 bit3 0 v = v(vdd) * level(floor(v(position) + 0.5), 8)
bbit4 bit4 0 v = v(vdd) * level(floor(v(position) + 0.5), 16)
bbit5 bit5 0 v = v(vdd) * level(floor(v(position) + 0.5), 32)
bbit6 bit6 0 v = v(vdd) * level(floor(v(position) + 0.5), 64)
bbit7 bit7 0 v = v(vdd) * level(floor(v(position) + 0.5), 128)
bbit8 bit8 0 v = v(vdd) * level(floor(v(position) + 0.5), 256)
bbit9 bit9 0 v = v(vdd) * level(floor(v(position) + 0.5), 512)

* corner's temperature, which the bench sets; the trim searches at 27 C and 1.8 V, then reads there
.param corner_temperature=27
.csparam corner_temperature={corner_temperature} corner_supply={vdd}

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

* Trim as at wafer test: search both words at 27 C and 1.8 V from three probes and up to two
* Newton steps from the best trial, then read codes 0 and 1023 with them at the corner's own
* temperature and supply. caval_model/trim.py holds the same search, and the bench replays it
* against trim.txt.
setplot new
set trim = "$curplot"
let lsb = 0.25 / 1024
let reset_lo = 62
let reset_hi = 49
let probe = 32
let rounds = 2
let stage = vector(6) * 0
let lo = vector(6) * 0
let hi = vector(6) * 0
let first = vector(6) * 0
let last = vector(6) * 0
let offset = vector(6) * 0
let span = vector(6) * 0
let count = 0
let reading = 0
let word_lo = reset_lo
let word_hi = reset_hi
let supply = 1.8
option temp = 27
alter vdd dc = 1.8

while reading < 2
  * words onto the trim bits' sources
  let bit = 0
  while bit < 7
    set name = "$&bit"
    let level = supply * (floor(word_lo / 2^bit) - 2 * floor(word_lo / 2^(bit + 1)))
    alter vtrimlo{$name} dc = $&level
    let level = supply * (floor(word_hi / 2^bit) - 2 * floor(word_hi / 2^(bit + 1)))
    alter vtrimhi{$name} dc = $&level
    let bit = bit + 1
  end
  set supplied = "$&supply"

  * codes 0 and 1023, with the bits and the bias checked
  dc vposition 0 31 31
  set result = "$curplot"
  let applied = vector(2) * 0
  let bit = 0
  while bit < 10
    set name = "v(bit{$&bit})"
    let applied = applied + 2^bit * {$name} / v(vdd)
    let bit = bit + 1
  end
  if length(v(out)) < 2
    echo "dac: error: the trim sweep stopped early"
    quit
  end
  if abs(applied[0]) > 1e-6 | abs(applied[1] - 1023) > 1e-6
    echo "dac: error: the trim sweep's bits give codes $&applied, not 0 and 1023"
    quit
  end
  if vecmin(v(ready)) < 0.9 * $supplied | vecmin(v(xdac.ibias)) < 0.3
    echo "dac: error: bias is not up at a trim point"
    quit
  end
  setplot $trim
  let stage[count] = reading
  let lo[count] = word_lo
  let hi[count] = word_hi
  let first[count] = {$result}.v(out)[0]
  let last[count] = {$result}.v(out)[1]
  let offset[count] = (first[count] - 0.75) / lsb
  let span[count] = (last[count] - first[count]) / lsb - 1023
  let low = first[count]
  let high = last[count]
  echo "trim: words $&word_lo and $&word_hi, code 0 at $&low V, code 1023 at $&high V"
  let count = count + 1
  if reading = 1
    let reading = 2
  end

  * the probes, then Newton steps from the best trial
  if reading = 0
    let word_lo = reset_lo + probe * (count = 1)
    let word_hi = reset_hi + probe * (count = 2)
  end
  if reading = 0 & count > 2
    if count = 3
      let j11 = (offset[1] - offset[0]) / probe
      let j21 = (span[1] - span[0]) / probe
      let j12 = (offset[2] - offset[0]) / probe
      let j22 = (span[2] - span[0]) / probe
      let determinant = j11 * j22 - j12 * j21
      if abs(determinant) < 1e-9
        echo "dac: error: the two trim words move the ends along one line"
        quit
      end
    end

    * best trial: smallest worst error, the lower words on a tie
    let best = 0
    let k = 1
    while k < count
      let mine = max(abs(offset[k]), abs(span[k]))
      let theirs = max(abs(offset[best]), abs(span[best]))
      if mine < theirs | (mine = theirs & (lo[k] < lo[best] | (lo[k] = lo[best] & hi[k] < hi[best])))
        let best = k
      end
      let k = k + 1
    end

    * Newton target, rounded to the neighbour that the steps predict best
    let target_lo = lo[best] - (j22 * offset[best] - j12 * span[best]) / determinant
    let target_hi = hi[best] - (j11 * span[best] - j21 * offset[best]) / determinant
    let chosen = -1
    let corner = 0
    while corner < 4
      let c_lo = floor(target_lo) + (corner gt 1) * (ceil(target_lo) - floor(target_lo))
      let c_hi = floor(target_hi) + (corner - 2 * floor(corner / 2)) * (ceil(target_hi) - floor(target_hi))
      let c_lo = min(max(c_lo, 0), 127)
      let c_hi = min(max(c_hi, 0), 127)
      let p_offset = offset[best] + j11 * (c_lo - lo[best]) + j12 * (c_hi - hi[best])
      let p_span = span[best] + j21 * (c_lo - lo[best]) + j22 * (c_hi - hi[best])
      let predicted = max(abs(p_offset), abs(p_span))
      if chosen < 0
        let chosen = 0
        let n_lo = c_lo
        let n_hi = c_hi
        let n_predicted = predicted
      end
      if predicted < n_predicted | (predicted = n_predicted & (c_lo < n_lo | (c_lo = n_lo & c_hi < n_hi)))
        let n_lo = c_lo
        let n_hi = c_hi
        let n_predicted = predicted
      end
      let corner = corner + 1
    end

    * stop at a measured pair or after the last round, else measure the step
    let seen = 0
    let k = 0
    while k < count
      if lo[k] = n_lo & hi[k] = n_hi
        let seen = 1
      end
      let k = k + 1
    end
    if seen = 1 | count = 3 + rounds
      let reading = 1
      let word_lo = lo[best]
      let word_hi = hi[best]
      let supply = corner_supply
      option temp = $&corner_temperature
      alter vdd dc = $&corner_supply
    else
      let word_lo = n_lo
      let word_hi = n_hi
    end
  end
end

* stage (0 search, 1 readback), words and outputs at codes 0 and 1023
let rows = count - 1
let stages = stage[0,rows]
let bottoms = lo[0,rows]
let tops = hi[0,rows]
let firsts = first[0,rows]
let lasts = last[0,rows]
setscale stages
wrdata trim.txt bottoms tops firsts lasts
.endc
.end
