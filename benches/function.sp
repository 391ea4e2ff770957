caval function
* codes 1023, 0 and 512 written with real edges, error against 0.750 V + code x 244.14 uV

.include $ROOT/benches/include/dac.sp

* errors are read to 0.1 mV
.options reltol=1e-4

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* code 1023, then 0 at 0.25 ms, then 512 at 2.75 ms, 1 ns edges
* The run starts at code 1023 and each bit has its own source, because the operating point at
* code 0 needs gmin stepping at ss_cold, and at every corner with the bits hung from one source.
vbit9 bit9 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0 2.75m 0 2.750001m {vdd})
vbit0 bit0 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)
vbit1 bit1 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)
vbit2 bit2 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)
vbit3 bit3 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)
vbit4 bit4 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)
vbit5 bit5 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)
vbit6 bit6 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)
vbit7 bit7 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)
vbit8 bit8 0 pwl(0 {vdd} 0.25m {vdd} 0.250001m 0)

.save v(out) v(ready) v(xdac.ibias) v(vdd)

.control

* Each code is read after 2.4 ms, when the output has settled, so steps of up to 20 us suffice.
tran 1u 5.2m 0 20u

* check the bias was up before the first write, on the transient's own operating point
let ready_start = v(ready)[0]
let bias_start = v(xdac.ibias)[0]
echo "function: ready $&ready_start V, bias gate $&bias_start V"
if ready_start < 0.9 * v(vdd)[0]
  echo "function: error: bias is not up"
  quit
end
if bias_start < 0.3
  echo "function: error: no bias current"
  quit
end

* read each code 2.4 ms after its write
meas tran out1023 find v(out) at=0.2m
meas tran out0 find v(out) at=2.65m
meas tran out512 find v(out) at=5.15m
let error0 = (out0 - 0.750) * 1e3
let error512 = (out512 - 0.750 - 512 * 244.14e-6) * 1e3
let error1023 = (out1023 - 0.750 - 1023 * 244.14e-6) * 1e3
echo "function: errors $&error0 mV at 0, $&error512 mV at 512, $&error1023 mV at 1023"
let worst = abs(error0)
if abs(error512) > worst
  let worst = abs(error512)
end
if abs(error1023) > worst
  let worst = abs(error1023)
end
echo "error_mv = $&worst"
.endc
.end
