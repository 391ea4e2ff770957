# Tub junctions drawn with the kit's parasitic diodes

With the tree's wells moved onto the window's ends, each caval_mux2 first carried its share of the tub as the kit's parasitic diodes, sky130_fd_pr__model__parasitic__diode_pw2dn from the p-well (tap[0]) to the deep n-well (tap[1024]) and sky130_fd_pr__model__parasitic__diode_ps2dn from the substrate to the deep n-well. The taps bench at tt then read tap[0] at 2.6 mV and tap[1024] at 0.667 V.

Cause: a single pw2dn instance of 5 um² between the two window ends, on ladder and string alone, moved tap[0] from 0.7498 V to 0.6238 V and tap[1024] from 0.9999 V to 0.9439 V. Both ends fell, so the current did not flow between the diode's two terminals, and the same model biased alone with a 1 MOhm resistor behaves as a normal diode. Under the kit's combined models in ngspice 45 the model (whose card is named diodeint, as in several other diode subcircuits) is not usable for a reverse-biased junction inside a resistor network.

Fix: the tub junctions are estimated capacitors, 4 fF from the p-well to the deep n-well and 2 fF from the deep n-well to vss in each cell, from the kit's junction capacitances per area and per edge. Their leakage is not simulated.

The fault is shown by one diode between two sources, run at tt through `signoff sim`'s header (ngspice 45, the kit's combined models). The cathode's source carries 0.25 pA, which is the simulator's minimum conductance across 0.25 V, and the anode's exactly zero, so the current leaves the circuit inside the diode.

```
pw2dn between two sources
xtub anode cathode sky130_fd_pr__model__parasitic__diode_pw2dn area=5 perim=6
vanode anode 0 0.75
vcathode cathode 0 1.0
.control
op
print i(vanode) i(vcathode)
.endc
.end
```

It prints `i(vanode) = 0` and `i(vcathode) = -2.500746372e-13`, with the warning "IKR too small - model effect disabled".

## Leakage in the model

The model adds the p-well to deep n-well leakage as an estimate (caval_model/tub.py). It takes the diode card's saturation currents (js = 1.4693e-17 A per um2, jsw = 7.41e-18 A per um, at tref = 30 C) and its temperature law (xti = 3, eg = 1.17 eV, n = 1.0791) over the tub that caval_mux2 carries as capacitors, 9 um2 and 6 um of edge in each of the 1,023 cells, reverse biased by the window's 0.25 V. That gives 0.12 pA at 27 C and 0.098 nA at 80 C, a tenth of the first hand estimate of 1 nA. The current flows from tap[1024] into tap[0] beside the string, so the ladder carries it and the string does not: tap[0] rises by I R_bottom R_string / R_total and tap[1024] falls by I R_top R_string / R_total, and every tap between stays on the straight line, which moves offset and gain and bows nothing. At 80 C that is about 15 uV at tap[0] and 4 uV at tap[1024]. The deep n-well to substrate junction, which would draw from tap[1024] to vss, is not in the model.

