caval smoke
* the routed logic writes two codes into caval_dac after the bias is up

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice
.include $ROOT/spice/caval_dac.spice
.include $ROOT/build/caval_ctrl.spice
.include $ROOT/spice/caval.spice

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* four clock edges at 2.5, 27.5, 52.5 and 77.5 ns, 0.2 ns edges
vclk clkin 0 pulse(0 {vdd} 2.5n 0.2n 0.2n 12.3n 25n 4)

* reset released from the start
vrst rstin 0 {vdd}

* we high across the edges at 52.5 ns and 77.5 ns, both writes to the code register
vwe wein 0 pwl(0 0 40n 0 40.2n {vdd})
vaddr0 addrin0 0 0
vaddr1 addrin1 0 0

* code 666 (10 1001 1010) from 40 ns, then its complement 357 from 65 ns
vdata0 datain0 0 pwl(0 0 65n 0 65.2n {vdd})
vdata1 datain1 0 pwl(0 0 40n 0 40.2n {vdd} 65n {vdd} 65.2n 0)
vdata2 datain2 0 pwl(0 0 65n 0 65.2n {vdd})
vdata3 datain3 0 pwl(0 0 40n 0 40.2n {vdd} 65n {vdd} 65.2n 0)
vdata4 datain4 0 pwl(0 0 40n 0 40.2n {vdd} 65n {vdd} 65.2n 0)
vdata5 datain5 0 pwl(0 0 65n 0 65.2n {vdd})
vdata6 datain6 0 pwl(0 0 65n 0 65.2n {vdd})
vdata7 datain7 0 pwl(0 0 40n 0 40.2n {vdd} 65n {vdd} 65.2n 0)
vdata8 datain8 0 pwl(0 0 65n 0 65.2n {vdd})
vdata9 datain9 0 pwl(0 0 40n 0 40.2n {vdd} 65n {vdd} 65.2n 0)

* inputs through the bench's source impedance
rclk clkin clk 1k
rrst rstin rst_n 1k
rwe wein we 1k
raddr0 addrin0 addr0 1k
raddr1 addrin1 addr1 1k
rdata0 datain0 data0 1k
rdata1 datain1 data1 1k
rdata2 datain2 data2 1k
rdata3 datain3 data3 1k
rdata4 datain4 data4 1k
rdata5 datain5 data5 1k
rdata6 datain6 data6 1k
rdata7 datain7 data7 1k
rdata8 datain8 data8 1k
rdata9 datain9 data9 1k

* caval, the front-end's ready_sync input and the regulator's reference pin
xcaval vdd 0 vref clk rst_n we addr0 addr1 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 ready_sync out caval
cready ready_sync 0 20f
cpin out 0 20p
rpin out 0 1g

.save v(vdd) v(ready_sync) v(xcaval.ready) v(xcaval.code0) v(xcaval.code1) v(xcaval.code2) v(xcaval.code3)
+ v(xcaval.code4) v(xcaval.code5) v(xcaval.code6) v(xcaval.code7) v(xcaval.code8) v(xcaval.code9)

.control
tran 0.1n 90n 0 0.5n

* check that the bias was up on the transient's own operating point
let ready_start = v(xcaval.ready)[0]
echo "smoke: ready $&ready_start V at the start"
if ready_start < 0.9 * v(vdd)[0]
  echo "smoke: error: bias is not up"
  quit
end

* read ready_sync after two edges, code 666 before the last edge, and 357 at the end
meas tran ready_sync_v find v(ready_sync) at=35n
compose want_first values 0 1 0 1 1 0 0 1 0 1
compose want_second values 1 0 1 0 0 1 1 0 1 0
let errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran first$bit find v(xcaval.code$bit) at=75n
  meas tran second$bit find v(xcaval.code$bit) at=90n
  let high_first = first$bit gt v(vdd)[0] / 2
  let high_second = second$bit gt v(vdd)[0] / 2
  let errors = errors + abs(high_first - want_first[$bit]) + abs(high_second - want_second[$bit])
end
echo "smoke: ready_sync $&ready_sync_v V at 35 ns, $&errors code bits wrong"
echo "ready_sync_v = $&ready_sync_v"
echo "bit_errors = $&errors"
.endc
.end
