* Start value of caval_rail as the top-level instance xrail on vsw

* The reservoir, its diode and the code buffers stall Newton from zero.
.nodeset v(vsw)={vdd}
