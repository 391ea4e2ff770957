caval settle
* full-scale step, code 1023 to 0 and back, settling to 0.5 LSB

.include $ROOT/benches/include/dac.sp

* settling is read to 10 uV
.options reltol=1e-5

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* all bits switch together, 1 ns edges at 50 us and 2.55 ms
* The run starts at code 1023 and each bit has its own source, because the operating point at
* code 0 needs gmin stepping at ss_cold, and at every corner with the bits hung from one source.
vbit0 bit0 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit1 bit1 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit2 bit2 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit3 bit3 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit4 bit4 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit5 bit5 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit6 bit6 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit7 bit7 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit8 bit8 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})
vbit9 bit9 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 2.55m 0 2.550001m {vdd})

.save v(out) v(ready) v(xdac.ibias) v(vdd)

.control

* The filter's 170 us sets the pace of the tail, so steps of up to 50 us follow it.
tran 1u 5.05m 0 50u

* check the bias was up before the step, on the transient's own operating point
let ready_start = v(ready)[0]
let bias_start = v(xdac.ibias)[0]
let out_start = v(out)[0]
echo "settle: ready $&ready_start V, bias gate $&bias_start V, output $&out_start V"
if ready_start < 0.9 * v(vdd)[0]
  echo "settle: error: bias is not up"
  quit
end
if bias_start < 0.3
  echo "settle: error: no bias current"
  quit
end
let points = length(time)
echo "settle: $&points time points"

* The last point outside the band is read on a 1 us grid, interpolated linearly between the
* solver's points, so the time resolves to 1 us whatever the step.
linearize v(out)

* step on the 1 us grid for the datasheet
wrdata settle.txt v(out)

* final values 2.5 ms after each edge, band of 0.5 LSB
let band = 122.07e-6
meas tran bottom find v(out) at=2.549m
meas tran high find v(out) at=5.05m
let falling = (time gt 50u) * (time lt 2.549m) * (abs(v(out) - bottom) gt band) * (time - 50u)
let rising = (time gt 2.55m) * (abs(v(out) - high) gt band) * (time - 2.55m)
let up_ms = vecmax(rising) * 1e3
let down_ms = vecmax(falling) * 1e3
echo "settle: rising $&up_ms ms to $&high V, falling $&down_ms ms to $&bottom V"
let worst = up_ms
if down_ms > up_ms
  let worst = down_ms
end
echo "settle_ms = $&worst"
.endc
.end
