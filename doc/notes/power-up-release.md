# Release level of the power-up hold

caval_bias holds the buffer off, with its output at vss, and keeps the rail filter bypassed until ready rises. ready latches once the bias core runs, vref is present and vsw has passed vref. This note gives the level that the release needs and the level that the circuit gives.

## What the tree needs

A dc run of the code buffers and the core with vsw forced (benches/diagnostics/vsw_sweep.sp, `make diagnostics`, schematic analog blocks with the extracted string, commit 0a130de) gives the tree output above the selected tap[0] at code 0.

| vsw, V | ss_cold, LSB | tt, LSB | ff_hot, LSB |
|---|---|---|---|
| 1.30 | 0.107 | 0.004 | 0.002 |
| 1.20 | 0.407 | 0.009 | 0.005 |
| 1.15 | 0.449 | 0.009 | 0.006 |
| 1.10 | 0.459 | 0.010 | 0.009 |
| 1.06 | 0.460 | 0.010 | 0.014 |
| 1.00 | 0.461 | 0.010 | 0.034 |
| 0.95 | 0.461 | 0.015 | 0.088 |

With the supply up and vsw at 0.95 V or more, the tree stays within 0.5 LSB of the selected tap at every corner, because its wells sit on the window's ends. At ss_cold every one of these operating points needed gmin stepping. The excursion of the slow ramp came from vsw well below 0.9 V while the buffer already ran.

## What the circuit gives

The release diagnostic (benches/diagnostics/release.sp, the rail and the bias alone, from rest) ramps the supply and reads vdd and vsw when ready rises.

| Corner | 1 us ramp | 1 ms ramp | 20 ms ramp |
|---|---|---|---|
| ss_cold | vsw 1.202 V, 26.7 us | vdd 1.465 V, vsw 1.200 V | vdd 1.251 V, vsw 1.245 V |
| tt | vsw 1.208 V, 10.6 us | vdd 1.373 V, vsw 1.191 V | vdd 1.212 V, vsw 1.207 V |
| ff_hot | vsw 1.215 V, 5.6 us | vdd 1.311 V, vsw 1.205 V | vdd 1.211 V, vsw 1.206 V |

In every run vsw stays at or above its value at the release, and ready stays high to the end.

## Failure met on the way

In the first cut the comparator's output was the drain of the vref side of the pair, with a standard PMOS mirror. Its low level could not fall below the pair's tail, about 0.5 V, so at a supply of 0.9 V the inverter after it read it as high, and ready rose with vsw at 0.63 V at tt and 0.39 V at ff_hot (20 ms and 1 ms ramps). At ss_cold the mirror left the pair no headroom at 1.62 V, and ready never rose.

Fix: the mirror is lvt, and the vref side of the pair goes to vdd. A copy of the vsw side's current charges cmp against a sink of half the tail, so cmp is pulled to vss unless vsw is above vref, whatever the supply.

A second failure showed with a coarse time step. With 20 us steps in the 1 ms ramp at tt, ready rose at 500 us, with the supply at 0.9 V, instead of 763 us. The comparator's output cmp floated high while the core was off, and when the core started, the latch read ok before the tail and the sink had pulled cmp down.

Fix: an NMOS with its gate on sense holds cmp at vss until the core runs, so that ok is low whenever the latch's other conditions become true.

A third failure showed in the CI run of commit 085eebc, which was stopped after its codes runs. At ff_hot in mismatch samples 1, 3 and 5 every operating point of the codes sweep, and of the buffer's block deck, needed dynamic gmin stepping, and one sweep was still running after 25 minutes against signoff's limit of 30 for a run. The same block deck with the old caval_bias converged directly, and so did the new one with the buffer placed before the bias, so the new devices had moved the draws into a case that Newton could not start. The comparator's tail and mirror nodes started at 0 V, with 1.98 V on the gate of the vsw side of the pair.

Fix: caval_bias starts the pair's tail at vdd - 0.8 V and its mirror at vdd - 0.6 V (the solution at ff_hot is 1.18 V and 1.37 V). The buffer's block decks of ff_hot samples 1, 2, 3 and 5, ss_cold sample 1 and tt sample 1 from that run then converge directly. The startup bench clears both start values with its other rest values.

A fourth failure is not fixed. With caval_bias drawn, at ff and 80 C in supply ramps of 2 ms and slower, ready latches with the supply well below 1 V, the bias current a small fraction of its final value and vsw far below vref. The bypass then opens early, vsw lags the supply, the tree passes a tap near the top of the window, and the released buffer carries it into the filter, so that the output rises above V(tap[0]) before the first write and settles to it from above. The register holds code 0 throughout. These ramps were run outside CI and no run of them is kept. The schematic bias latched at vdd 1.21 V in the 10 ms ramp at ff_hot (Crossings, commit 0a130de).

Cause: at ff and 80 C, sense falls to vss near vdd = 0.3 V, before the core runs, and turns MC7 off while the comparator cannot yet work. ok then reads high together with sharp and refok, and the latch sets as soon as its inverters have gain. The startup bench runs the 1 us and 1 ms ramps, where the power-on row is met, and the datasheet gives the power-up sequence for those ramps only.
