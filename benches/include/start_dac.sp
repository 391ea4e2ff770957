* Start values of caval_dac's blocks

* A Magic extraction keeps no .nodeset, so the start values of the bias, the buffer and the
* rail stand here, on the nets that each layout labels.

* caval_rail: the reservoir, its diode and the code buffers stall Newton from zero
.nodeset v(xdac.vsw)={vdd}

* caval_bias: the beta multiplier away from its zero-current state, the comparator's pair below vsw
.nodeset v(xdac.ibias)=0.58 v(xdac.xbias.diode)=0.82 v(xdac.xbias.gate)={vdd-0.745}
.nodeset v(xdac.xbias.ctail)={vdd-0.8} v(xdac.xbias.cmirror)={vdd-0.6}

* caval_ota: the first stage near its working point, the tail free to follow the input
.nodeset v(xdac.xota.first)={vdd-0.855} v(xdac.xota.mirror)={vdd-0.86}
