* Start from rest

* ngspice takes a .nodeset as the start value of a run with uic, which would put the rail, the bias,
* the buffer and the tree at their operating point with the supply at zero. A .ic overrides it.

* caval_bias
.ic v(xcaval.xdac.ibias)=0 v(xcaval.xdac.xbias.diode)=0 v(xcaval.xdac.xbias.gate)=0
.ic v(xcaval.xdac.xbias.ctail)=0 v(xcaval.xdac.xbias.cmirror)=0

* caval_core
.ic v(xcaval.xdac.xcore.tap_0_)=0 v(xcaval.xdac.xcore.tap_1024_)=0

* caval_ota
.ic v(xcaval.xdac.xota.first)=0 v(xcaval.xdac.xota.mirror)=0

* caval_rail
.ic v(xcaval.xdac.vsw)=0

* caval_tree
.ic v(xcaval.xdac.xcore.xtree.l5_0_)=0 v(xcaval.xdac.xcore.xtree.l5_1_)=0 v(xcaval.xdac.xcore.xtree.l5_2_)=0 v(xcaval.xdac.xcore.xtree.l5_3_)=0
.ic v(xcaval.xdac.xcore.xtree.l5_4_)=0 v(xcaval.xdac.xcore.xtree.l5_5_)=0 v(xcaval.xdac.xcore.xtree.l5_6_)=0 v(xcaval.xdac.xcore.xtree.l5_7_)=0
.ic v(xcaval.xdac.xcore.xtree.l5_8_)=0 v(xcaval.xdac.xcore.xtree.l5_9_)=0 v(xcaval.xdac.xcore.xtree.l5_10_)=0 v(xcaval.xdac.xcore.xtree.l5_11_)=0
.ic v(xcaval.xdac.xcore.xtree.l5_12_)=0 v(xcaval.xdac.xcore.xtree.l5_13_)=0 v(xcaval.xdac.xcore.xtree.l5_14_)=0 v(xcaval.xdac.xcore.xtree.l5_15_)=0
.ic v(xcaval.xdac.xcore.xtree.l5_16_)=0 v(xcaval.xdac.xcore.xtree.l5_17_)=0 v(xcaval.xdac.xcore.xtree.l5_18_)=0 v(xcaval.xdac.xcore.xtree.l5_19_)=0
.ic v(xcaval.xdac.xcore.xtree.l5_20_)=0 v(xcaval.xdac.xcore.xtree.l5_21_)=0 v(xcaval.xdac.xcore.xtree.l5_22_)=0 v(xcaval.xdac.xcore.xtree.l5_23_)=0
.ic v(xcaval.xdac.xcore.xtree.l5_24_)=0 v(xcaval.xdac.xcore.xtree.l5_25_)=0 v(xcaval.xdac.xcore.xtree.l5_26_)=0 v(xcaval.xdac.xcore.xtree.l5_27_)=0
.ic v(xcaval.xdac.xcore.xtree.l5_28_)=0 v(xcaval.xdac.xcore.xtree.l5_29_)=0 v(xcaval.xdac.xcore.xtree.l5_30_)=0 v(xcaval.xdac.xcore.xtree.l5_31_)=0
.ic v(xcaval.xdac.xcore.xtree.l6_0_)=0 v(xcaval.xdac.xcore.xtree.l6_1_)=0 v(xcaval.xdac.xcore.xtree.l6_2_)=0 v(xcaval.xdac.xcore.xtree.l6_3_)=0
.ic v(xcaval.xdac.xcore.xtree.l6_4_)=0 v(xcaval.xdac.xcore.xtree.l6_5_)=0 v(xcaval.xdac.xcore.xtree.l6_6_)=0 v(xcaval.xdac.xcore.xtree.l6_7_)=0
.ic v(xcaval.xdac.xcore.xtree.l6_8_)=0 v(xcaval.xdac.xcore.xtree.l6_9_)=0 v(xcaval.xdac.xcore.xtree.l6_10_)=0 v(xcaval.xdac.xcore.xtree.l6_11_)=0
.ic v(xcaval.xdac.xcore.xtree.l6_12_)=0 v(xcaval.xdac.xcore.xtree.l6_13_)=0 v(xcaval.xdac.xcore.xtree.l6_14_)=0 v(xcaval.xdac.xcore.xtree.l6_15_)=0
.ic v(xcaval.xdac.xcore.xtree.l7_0_)=0 v(xcaval.xdac.xcore.xtree.l7_1_)=0 v(xcaval.xdac.xcore.xtree.l7_2_)=0 v(xcaval.xdac.xcore.xtree.l7_3_)=0
.ic v(xcaval.xdac.xcore.xtree.l7_4_)=0 v(xcaval.xdac.xcore.xtree.l7_5_)=0 v(xcaval.xdac.xcore.xtree.l7_6_)=0 v(xcaval.xdac.xcore.xtree.l7_7_)=0
.ic v(xcaval.xdac.xcore.xtree.l8_0_)=0 v(xcaval.xdac.xcore.xtree.l8_1_)=0 v(xcaval.xdac.xcore.xtree.l8_2_)=0 v(xcaval.xdac.xcore.xtree.l8_3_)=0
.ic v(xcaval.xdac.xcore.xtree.l9_0_)=0 v(xcaval.xdac.xcore.xtree.l9_1_)=0

* caval_dac
.ic v(xcaval.xdac.tap)=0 v(xcaval.xdac.buffer)=0 v(out)=0
