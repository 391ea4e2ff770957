# Operating points at code 0

The settle, function and rewrite benches began at code 0, and their first operating point needed dynamic gmin stepping at every corner. The codes sweep needed it at code 0 at ss_cold, and the startup bench at its zero-supply start at tt and ss_cold.

Single operating points of the function deck at tt (schematic with the extracted string, `ngspice -b` with signoff's start-up file) showed two causes.

| Case at tt | Newton iterations |
|---|---|
| code 0, bits hung from one PWL source through 0 V sources (as the benches were) | failed at 100, then gmin stepping |
| the same, with itl1 = 400 | 319, direct |
| code 0, bits driven by VCVS from that source | failed at 100, then gmin stepping |
| code 0, each bit on its own source | 21, direct |
| code 512, bits hung from one source | 21, direct |
| code 1023, bits hung from one source | 17, direct |

At ss_cold, with each bit on its own source, code 1023 converged in 24 iterations and code 512 in 27, but code 0 did not converge within 1,351 iterations (itl1 = 1000) and needed dynamic gmin stepping. There the buffer's tail sits at 0.240 V, and its start value was 0.4 V. With the tail's start value removed and those of the first stage kept, code 0 converged in 29 iterations. With every start value of the buffer at its code-0 solution (tail 0.24 V), or with none in the buffer at all, it still needed gmin stepping, so why the tail's start value hinders Newton there was not found.

Fix: the buffer's tail has no start value, since it follows the input across the window. Every bit of the transient benches has its own source, and they start at code 1023. The settle bench steps from 1023 to 0 and back, the function bench writes 1023, 0 and 512 in that order, and the rewrite bench toggles from 1023 and ends at code 0. The startup bench starts from rest (`uic`), because its supply starts at zero and the cells' start values belong to a supply that is up.

The function bench on caval first held rst_n low through its operating point, so that the register started cleared at code 0. At ss_cold that operating point needed dynamic gmin stepping again (build/signoff/top-function-ss, schematic, 661 s). The bench now holds every flop of caval_ctrl at one in its operating point (build/caval_ctrl_ones.ic), starts at code 1023 with ready_sync high and writes 1023, 0 and 512; at ss_cold it then converged directly (top-function-ss2, 387 s). In run E the same operating point at ff_hot still needed gmin stepping, which the pending list carries under convergence.
