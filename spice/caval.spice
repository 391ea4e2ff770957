* caval

.subckt caval vdd vss vref clk rst_n we addr0 addr1 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 ready_sync out

* code register, trim words and ready synchroniser, as routed
xctrl clk rst_n ready we addr0 addr1 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4 trim_lo5 trim_lo6 trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_hi5 trim_hi6 ready_sync vdd vss caval_ctrl

* DAC
xdac vdd vss vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4 trim_lo5 trim_lo6 trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_hi5 trim_hi6 ready out caval_dac

* estimated top-level wiring, about 150 um of met2 from the logic's pins to the code buffers and the
* trim switches, and from the bias
cwcode0 code0 vss 20f
cwcode1 code1 vss 20f
cwcode2 code2 vss 20f
cwcode3 code3 vss 20f
cwcode4 code4 vss 20f
cwcode5 code5 vss 20f
cwcode6 code6 vss 20f
cwcode7 code7 vss 20f
cwcode8 code8 vss 20f
cwcode9 code9 vss 20f
cwready ready vss 20f
cwtrim_lo0 trim_lo0 vss 20f
cwtrim_lo1 trim_lo1 vss 20f
cwtrim_lo2 trim_lo2 vss 20f
cwtrim_lo3 trim_lo3 vss 20f
cwtrim_lo4 trim_lo4 vss 20f
cwtrim_lo5 trim_lo5 vss 20f
cwtrim_lo6 trim_lo6 vss 20f
cwtrim_hi0 trim_hi0 vss 20f
cwtrim_hi1 trim_hi1 vss 20f
cwtrim_hi2 trim_hi2 vss 20f
cwtrim_hi3 trim_hi3 vss 20f
cwtrim_hi4 trim_hi4 vss 20f
cwtrim_hi5 trim_hi5 vss 20f
cwtrim_hi6 trim_hi6 vss 20f

.ends
