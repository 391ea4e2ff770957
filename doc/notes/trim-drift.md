# Trimmed window at ff_hot

The first codes runs with the trim (schematic ladder and tree, one run a corner without mismatch) met both trimmed rows at tt and ss_cold, but at ff_hot the words found at 27 C and 1.8 V left code 0 1.90 LSB high and the span 2.20 LSB short at 80 C and 1.98 V.

Cause: the tree's 1,022 internal nodes float between its n-wells on tap[1024] and its p-wells on tap[0]. Each passes the junction leakage of three p and three n diffusions from one end of the window to the other, about 2 nA in all at ff and 80 C and almost none at 27 C, and a current from tap[1024] into tap[0] raises code 0 and narrows the span. A trim at 27 C cannot see it. The model, with its tree leakage set to zero, leaves -0.19 LSB and +0.42 LSB at the same words.

Fix: the ladder returns the current with junction replicas built from the tree's own devices (3 um / 0.15 um): PMOS diffusions on hi in n-wells on vref feed tap[1024], and NMOS diffusions on lo over vss drain tap[0], with no channel that can conduct (drain on source, gate on body). They follow the tree's junctions over process and temperature. Their counts return about 88 % of the tree's current at ff and 80 C, which centres the window's remaining drift (the ladder's contact heads and the buffer, about -0.2 LSB of offset and +0.4 LSB of span there). The same codes runs then left -0.03 LSB and +0.17 LSB at ff_hot, 0.07 LSB and -0.08 LSB at tt, and -0.13 LSB and 0.00 LSB at ss_cold. In simulation the replicas also carry ngspice's gmin across each of their 9,024 junctions at every temperature, which lowers the untrimmed window by about 1 mV; the trim takes it out with the rest.
