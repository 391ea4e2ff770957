# Start values on every tree node

With the tree's wells on the window's ends, a start value (.nodeset) of 0.875 V on the output of every caval_mux2 let the operating point converge directly at ss_cold, but each operating point then took two to three minutes instead of seconds.

Cause: ngspice applies each of the 1,023 start values by a search through the node list in every iteration of the first phase, and the whole DAC has about 24,000 nodes.

Fix: start values sit on the tree's upper five levels only (62 nodes and the output), on the window's ends in caval_core, and on the rail, the bias, the buffer and the filter in their own cells. The taps, psrr and noise operating points then converge without gmin stepping at tt, ss_cold and ff_hot. Code 0 in the codes sweep at ss_cold and at the start of the settle and function transients, and the loop bench at ss_cold, still need dynamic gmin stepping, which stays open.
