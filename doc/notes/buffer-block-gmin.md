# Buffer block run needed gmin stepping at ss_cold

The buffer's block deck of the model sweeps the buffer's input across the window in 17 operating points. At ss_cold every run needed dynamic gmin stepping, in 8 of its 18 operating points (CI run E, all three samples, and `signoff sim signoff/caval.toml codes --corner ss_cold --samples 2`, sample 1).

Cause: the points that needed it were the four at each end of the window (0.749 V to 0.796 V and 0.953 V to 1.000 V), and the nine between converged directly. The deck drove the buffer's input straight from an ideal source, while the buffer and the filter start from their 0.875 V nodesets, so the operating point started with up to 125 mV across the buffer's input pair. In caval_dac the buffer's input is the tree's output, which starts from the same 0.875 V nodeset as the buffer. Start values closer to the ss_cold solution for the bias and the buffer's inner nodes, and a higher iteration limit, still left 7 to 9 points on gmin stepping.

Fix: the input reaches the buffer through 10 kOhm, like the tree's path, with a 0.875 V nodeset on the buffer's side. Every point then converges directly at ss_cold, and the written transfer moved by at most 42 nV, which is within the deck's tolerance. The deck now writes the voltage on the buffer's side of the resistor, which differs from the source by the gate current times 10 kOhm.
