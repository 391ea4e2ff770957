# Leakage replicas and the operating point

The first leakage replicas copied the tree's floating nodes: one node between vref and hi and one between lo and vss, each with 1,533 PMOS and 1,533 NMOS of the tree's size on it, gates on the node. With them the string block run of the codes bench fell back to a transient operating point at tt. With the gates tied to the bodies the string block run converged, but the whole DAC's first operating point of the trim search, at code 1023 and 27 C, still needed gmin and source stepping, and the search then read code 0 at 0.44 V, a false solution.

Cause: not traced. Each floating node is held only by junctions that carry almost nothing at 27 C, across a multiplier of 1,533.

Fix: the replicas have no node of their own. PMOS diffusions on hi in n-wells on vref feed hi, and NMOS diffusions on lo over vss drain lo, each with drain on source and gate on body. Their counts (2,704 and 1,808) were set from the codes runs at ff_hot: the first counts (1,690 and 1,130, from the junction currents of a single device at ff and 80 C) returned about 55 % of the tree's current and left code 0 0.75 LSB high and the span 0.77 LSB short.
