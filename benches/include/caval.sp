* caval on the regulator's reference pin
* The deck drives vdd, vref and the logic inputs drive_clk, drive_rst_n, drive_we, drive_addr0,
* drive_addr1 and drive_data0 to drive_data9; each input reaches its pin through 1 kOhm.

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice
.include $ROOT/spice/caval_dac.spice
.include $ROOT/build/caval_ctrl.spice
.include $ROOT/spice/caval.spice
.include $ROOT/benches/include/start_caval.sp

* logic inputs through the bench's source impedance
rclk drive_clk clk 1k
rrst drive_rst_n rst_n 1k
rwe drive_we we 1k
raddr0 drive_addr0 addr0 1k
raddr1 drive_addr1 addr1 1k
rdata0 drive_data0 data0 1k
rdata1 drive_data1 data1 1k
rdata2 drive_data2 data2 1k
rdata3 drive_data3 data3 1k
rdata4 drive_data4 data4 1k
rdata5 drive_data5 data5 1k
rdata6 drive_data6 data6 1k
rdata7 drive_data7 data7 1k
rdata8 drive_data8 data8 1k
rdata9 drive_data9 data9 1k

* caval, the regulator's reference pin, and an input's load on ready_sync
xcaval vdd 0 vref clk rst_n we addr0 addr1 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 ready_sync out caval
cpin out 0 20p
rpin out 0 1g
cready ready_sync 0 5f
