caval rewrite
* ten quick full-scale writes, then settling after the last one, with the rail droop

.include $ROOT/benches/include/dac.sp

* settling is read to 10 uV
.options reltol=1e-5

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* all bits toggle together every 10 us from 50 us, ending at code 1023 after the tenth write at 140 us
vstep step 0 pwl(0 0 50u 0 50.001u {vdd} 60u {vdd} 60.001u 0 70u 0 70.001u {vdd} 80u {vdd} 80.001u 0
+ 90u 0 90.001u {vdd} 100u {vdd} 100.001u 0 110u 0 110.001u {vdd} 120u {vdd} 120.001u 0
+ 130u 0 130.001u {vdd} 140u {vdd} 140.001u 0 150u 0 150.001u {vdd})
vbit0 step bit0 0
vbit1 step bit1 0
vbit2 step bit2 0
vbit3 step bit3 0
vbit4 step bit4 0
vbit5 step bit5 0
vbit6 step bit6 0
vbit7 step bit7 0
vbit8 step bit8 0
vbit9 step bit9 0

.save v(out) v(ready) v(xdac.ibias) v(vdd) v(xdac.vsw)

.control

* The filter's 170 us sets the pace of the tail, so steps of up to 20 us follow it. The writes
* themselves take steps of nanoseconds whatever the limit.
tran 1u 2.65m 0 20u

* check the bias was up before the writes, on the transient's own operating point
let ready_start = v(ready)[0]
let bias_start = v(xdac.ibias)[0]
let rail = v(xdac.vsw)[0]
echo "rewrite: ready $&ready_start V, bias gate $&bias_start V, vsw $&rail V"
if ready_start < 0.9 * v(vdd)[0]
  echo "rewrite: error: bias is not up"
  quit
end
if bias_start < 0.3
  echo "rewrite: error: no bias current"
  quit
end
let points = length(time)
echo "rewrite: $&points time points"

* deepest rail droop over the run, on the solver's points
let droop_mv = (v(xdac.vsw)[0] - vecmin(v(xdac.vsw))) * 1e3
echo "vsw_droop_mv = $&droop_mv"

* The last point outside the band is read on a 1 us grid, interpolated linearly between the
* solver's points, so the time resolves to 1 us whatever the step.
linearize v(out)

* settling after the last write at 150 us, final value 2.5 ms later
let band = 122.07e-6
meas tran final find v(out) at=2.649m
let late = (time gt 150u) * (abs(v(out) - final) gt band) * (time - 150u)
let settle = vecmax(late) * 1e3
echo "settle_ms = $&settle"
.endc
.end
