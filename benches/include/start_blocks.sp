* Start values of the bias and the buffer as top-level instances xbias and xota

* A Magic extraction keeps no .nodeset, so the start values stand here, on the nets that each
* layout labels.

* caval_bias: the beta multiplier away from its zero-current state, the comparator's pair below vsw
.nodeset v(ibias)=0.58 v(xbias.diode)=0.82 v(xbias.gate)={vdd-0.745}
.nodeset v(xbias.ctail)={vdd-0.8} v(xbias.cmirror)={vdd-0.6}

* caval_ota: the first stage near its working point, the tail free to follow the input
.nodeset v(xota.first)={vdd-0.855} v(xota.mirror)={vdd-0.86}
