* caval_dac on the regulator's reference pin
* The deck drives vdd, vref and the code bits bit0 to bit9; each bit reaches its pin through 1 kOhm,
* as the trim bits do from their reset words.

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice
.include $ROOT/spice/caval_dac.spice
.include $ROOT/benches/include/start_dac.sp

* code bits through the bench's source impedance
rcode0 bit0 code0 1k
rcode1 bit1 code1 1k
rcode2 bit2 code2 1k
rcode3 bit3 code3 1k
rcode4 bit4 code4 1k
rcode5 bit5 code5 1k
rcode6 bit6 code6 1k
rcode7 bit7 code7 1k
rcode8 bit8 code8 1k
rcode9 bit9 code9 1k

* trim words at reset (bottom 62, top 49) through the same impedance; the codes bench alters them
vtrimlo0 level_lo0 0 0
vtrimlo1 level_lo1 0 {vdd}
vtrimlo2 level_lo2 0 {vdd}
vtrimlo3 level_lo3 0 {vdd}
vtrimlo4 level_lo4 0 {vdd}
vtrimlo5 level_lo5 0 {vdd}
vtrimlo6 level_lo6 0 0
rtrimlo0 level_lo0 trim_lo0 1k
rtrimlo1 level_lo1 trim_lo1 1k
rtrimlo2 level_lo2 trim_lo2 1k
rtrimlo3 level_lo3 trim_lo3 1k
rtrimlo4 level_lo4 trim_lo4 1k
rtrimlo5 level_lo5 trim_lo5 1k
rtrimlo6 level_lo6 trim_lo6 1k
vtrimhi0 level_hi0 0 {vdd}
vtrimhi1 level_hi1 0 0
vtrimhi2 level_hi2 0 0
vtrimhi3 level_hi3 0 0
vtrimhi4 level_hi4 0 {vdd}
vtrimhi5 level_hi5 0 {vdd}
vtrimhi6 level_hi6 0 0
rtrimhi0 level_hi0 trim_hi0 1k
rtrimhi1 level_hi1 trim_hi1 1k
rtrimhi2 level_hi2 trim_hi2 1k
rtrimhi3 level_hi3 trim_hi3 1k
rtrimhi4 level_hi4 trim_hi4 1k
rtrimhi5 level_hi5 trim_hi5 1k
rtrimhi6 level_hi6 trim_hi6 1k

* DAC and the regulator's reference pin
xdac vdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4 trim_lo5 trim_lo6
+ trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_hi5 trim_hi6 ready out caval_dac
cpin out 0 20p
rpin out 0 1g
