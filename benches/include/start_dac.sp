* Start values of caval_dac's blocks

* A Magic extraction keeps no .nodeset, so the start values of the bias, the buffer and the
* rail stand here, on the nets that each layout labels.

* caval_rail: the reservoir, its diode and the code buffers stall Newton from zero
.nodeset v(xdac.vsw)={vdd}

* The corners tie the supply to process and temperature (ss at -40 C on 1.62 V, tt at 27 C on
* 1.8 V, ff at 80 C on 1.98 V), so each start value is its tt operating point plus the slope
* that those three operating points show against vdd; at ss_cold a fixed drop from vdd left the
* PMOS gates 0.1 V to 0.25 V high and every operating point needed gmin stepping.

* caval_bias: the beta multiplier away from its zero-current state, the comparator's pair below vsw
.nodeset v(xdac.ibias)=0.58 v(xdac.xbias.diode)=0.82 v(xdac.xbias.gate)={1.055+1.5*(vdd-1.8)}
.nodeset v(xdac.xbias.ctail)={0.985+1.15*(vdd-1.8)} v(xdac.xbias.cmirror)={1.075+1.55*(vdd-1.8)}

* caval_ota: the first stage near its working point, the tail free to follow the input
.nodeset v(xdac.xota.first)={0.946+1.33*(vdd-1.8)} v(xdac.xota.mirror)={0.947+1.33*(vdd-1.8)}
