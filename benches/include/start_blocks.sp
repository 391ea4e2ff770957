* Start values of the bias and the buffer as top-level instances xbias and xota

* A Magic extraction keeps no .nodeset, so the start values stand here, on the nets that each
* layout labels.

* The corners tie the supply to process and temperature (ss at -40 C on 1.62 V, tt at 27 C on
* 1.8 V, ff at 80 C on 1.98 V), so each start value is its tt operating point plus the slope
* that those three operating points show against vdd; at ss_cold a fixed drop from vdd left the
* PMOS gates 0.1 V to 0.25 V high and every operating point needed gmin stepping.

* caval_bias: the beta multiplier away from its zero-current state, the comparator's pair below vsw
.nodeset v(ibias)=0.58 v(xbias.diode)=0.82 v(xbias.gate)={1.055+1.5*(vdd-1.8)}
.nodeset v(xbias.ctail)={0.985+1.15*(vdd-1.8)} v(xbias.cmirror)={1.075+1.55*(vdd-1.8)}

* caval_ota: the first stage near its working point, the tail free to follow the input
.nodeset v(xota.first)={0.946+1.33*(vdd-1.8)} v(xota.mirror)={0.947+1.33*(vdd-1.8)}
