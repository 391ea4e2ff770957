# Tub junctions drawn with the kit's parasitic diodes

With the tree's wells moved onto the window's ends, each caval_mux2 first carried its share of the tub as the kit's parasitic diodes, sky130_fd_pr__model__parasitic__diode_pw2dn from the p-well (tap[0]) to the deep n-well (tap[1024]) and sky130_fd_pr__model__parasitic__diode_ps2dn from the substrate to the deep n-well. The taps bench at tt then read tap[0] at 2.6 mV and tap[1024] at 0.667 V.

Cause: a single pw2dn instance of 5 um² between the two window ends, on ladder and string alone, moved tap[0] from 0.7498 V to 0.6238 V and tap[1024] from 0.9999 V to 0.9439 V. Both ends fell, so the current did not flow between the diode's two terminals, and the same model biased alone with a 1 MOhm resistor behaves as a normal diode. Under the kit's combined models in ngspice 45 the model (whose card is named diodeint, as in several other diode subcircuits) is not usable for a reverse-biased junction inside a resistor network.

Fix: the tub junctions are estimated capacitors, 4 fF from the p-well to the deep n-well and 2 fF from the deep n-well to vss in each cell, from the kit's junction capacitances per area and per edge. Their leakage, about 1 nA from tap[1024] at 80 C by hand estimate, is not simulated.
