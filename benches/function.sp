caval function
* codes 1023, 0 and 512 written through caval_ctrl, error against 0.750 V + code x 244.14 uV

.include $ROOT/benches/include/caval.sp

* errors are read to 0.1 mV
.options reltol=1e-4

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* rst_n high from the start
vrst drive_rst_n 0 {vdd}

* The operating point holds the code register and the synchroniser at one, so the run starts at
* code 1023 with ready_sync high, because at code 0 the operating point needs gmin stepping at
* ss_cold. The trim words hold their reset words, because nothing clears them during the run.
.include $ROOT/build/caval_ctrl_untrimmed.ic

* every write to the code register
vaddr0 drive_addr0 0 0
vaddr1 drive_addr1 0 0

* Each write is a burst of two 25 ns clock periods, clk held low between bursts. we and the data
* change on the falling edges around the second rising edge. Bursts at 20 us (code 1023),
* 250 us (code 0) and 2.75 ms (code 512).
vclk0 drive_clk clk1 pulse(0 {vdd} 20u 1n 1n 11.5n 25n 2)
vclk1 clk1 clk2 pulse(0 {vdd} 250u 1n 1n 11.5n 25n 2)
vclk2 clk2 0 pulse(0 {vdd} 2.75m 1n 1n 11.5n 25n 2)
vwe drive_we 0 pwl(0 0 20.013u 0 20.014u {vdd} 20.038u {vdd} 20.039u 0
+ 250.013u 0 250.014u {vdd} 250.038u {vdd} 250.039u 0
+ 2750.013u 0 2750.014u {vdd} 2750.038u {vdd} 2750.039u 0)
vdata9 drive_data9 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0 2750.013u 0 2750.014u {vdd})
vdata0 drive_data0 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)
vdata1 drive_data1 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)
vdata2 drive_data2 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)
vdata3 drive_data3 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)
vdata4 drive_data4 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)
vdata5 drive_data5 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)
vdata6 drive_data6 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)
vdata7 drive_data7 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)
vdata8 drive_data8 0 pwl(0 {vdd} 250.013u {vdd} 250.014u 0)

.save v(out) v(ready_sync) v(xcaval.ready) v(xcaval.xdac.ibias) v(vdd)
+ v(xcaval.code0) v(xcaval.code1) v(xcaval.code2) v(xcaval.code3) v(xcaval.code4)
+ v(xcaval.code5) v(xcaval.code6) v(xcaval.code7) v(xcaval.code8) v(xcaval.code9)

.control

* Each code is read 2.4 ms after its write, when the output has settled, so steps of up to
* 20 us suffice between the bursts.
tran 1u 5.2m 0 20u

* check the bias was up before the first write, on the transient's own operating point
let ready_start = v(xcaval.ready)[0]
let bias_start = v(xcaval.xdac.ibias)[0]
echo "function: ready $&ready_start V, bias gate $&bias_start V"
if ready_start < 0.9 * v(vdd)[0]
  echo "function: error: bias is not up"
  quit
end
if bias_start < 0.3
  echo "function: error: no bias current"
  quit
end

* check ready_sync stayed high
if vecmin(v(ready_sync)) < 0.9 * v(vdd)[0]
  echo "function: error: ready_sync fell during the run"
  quit
end

* read each code 2.4 ms after its write, with the code that the logic holds
let times = vector(3)
let times[0] = 0.2m
let times[1] = 2.65m
let times[2] = 5.15m
let expected = vector(3)
let expected[0] = 1023
let expected[1] = 0
let expected[2] = 512
let worst = 0
let k = 0
while k < 3
  let at = times[k]
  meas tran output find v(out) at=$&at
  let held = 0
  let weight = 1
  let bit = 0
  while bit < 10
    set probe = "v(xcaval.code{$&bit})"
    meas tran level find $probe at=$&at
    let held = held + weight * (level gt 0.5 * v(vdd)[0])
    let weight = 2 * weight
    let bit = bit + 1
  end
  let code = expected[k]
  if held <> code
    echo "function: error: the register holds $&held, not $&code"
    quit
  end
  let error = (output - 0.750 - code * 244.14e-6) * 1e3
  echo "function: code $&code error $&error mV"
  if abs(error) > worst
    let worst = abs(error)
  end
  let k = k + 1
end
echo "error_mv = $&worst"
.endc
.end
