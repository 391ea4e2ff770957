caval rewrite
* ten quick full-scale writes, then settling after the last one, with the rail droop

.include $ROOT/benches/include/dac.sp

* settling is read to 10 uV
.options reltol=1e-5

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* all bits toggle together every 10 us from 50 us to 150 us, from code 1023 to code 0
* The run starts at code 1023 and each bit has its own source, because the operating point at
* code 0 needs gmin stepping at ss_cold, and at every corner with the bits hung from one source.
vbit0 bit0 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit1 bit1 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit2 bit2 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit3 bit3 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit4 bit4 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit5 bit5 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit6 bit6 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit7 bit7 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit8 bit8 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)
vbit9 bit9 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd}
+ 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 110.001u 0 120u 0 120.001u {vdd}
+ 130u {vdd} 130.001u 0 140u 0 140.001u {vdd} 150u {vdd} 150.001u 0)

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

* ready must stay latched through the droop, or the register would clear
let ready_low = vecmin(v(ready))
echo "rewrite: lowest ready $&ready_low V"
if ready_low < 0.9 * v(vdd)[0]
  echo "rewrite: error: ready fell during the writes"
  quit
end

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
