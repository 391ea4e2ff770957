* caval_dac on the regulator's reference pin
* The deck drives vdd, vref and the code bits bit0 to bit9; each bit reaches its pin through 1 kOhm.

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

* DAC and the regulator's reference pin
xdac vdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready out caval_dac
cpin out 0 20p
rpin out 0 1g
