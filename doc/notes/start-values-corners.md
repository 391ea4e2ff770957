# Start values of the drawn bias and buffer at ss_cold

## Failure

Once the bias, the buffer and the filter were drawn, their start values moved from the schematics into the benches' includes (benches/include/start_dac.sp, start_caval.sp and start_blocks.sp), as fixed drops from vdd: the bias's PMOS gate at vdd - 0.745 V, the comparator's mirror at vdd - 0.6 V, the buffer's first stage at vdd - 0.855 V. In the first CI run on the drawn blocks (commit 6ace296, in a fresh clone under `taskset -c 0-5`), every operating point at ss_cold needed dynamic gmin stepping: the 32 codes and the 17 buffer points of every ss_cold codes sample, the loop bench's six, and the one of psrr, noise, settle, function and rewrite. Three of the five codes samples at tt needed it in the dac sweep as well. The block bench ota_loop, which carried the same drops in its own nodeset, needed it at all three corners. The rows were met, because gmin stepping found the same solution, but no operating point may depend on it.

## Cause

An operating point of the bias, buffer and filter alone (a scratch copy of the codes bench's buffer deck, `signoff sim` at the three corners) shows what the fixed drops missed. At ss_cold the PMOS gates sit much further below vdd than at tt, because ss at -40 C raises the PMOS thresholds:

| Node | tt | ss_cold | ff_hot | Old start value at ss_cold |
|---|---|---|---|---|
| xbias.gate | 1.055 V | 0.762 V | 1.307 V | 0.875 V |
| xbias.ctail | 0.985 V | 0.755 V | 1.166 V | 0.820 V |
| xbias.cmirror | 1.075 V | 0.774 V | 1.335 V | 1.020 V |
| xota.first | 0.946 V | 0.685 V | 1.166 V | 0.765 V |
| xota.mirror | 0.947 V | 0.688 V | 1.165 V | 0.760 V |

In the schematics the same drops had been held in each cell. The schematics before the drawing also had the bias's MN2 as one 4 um device and RB as one resistor; the drawn bias, with its lower current at ss_cold, moved these nodes further from the drops.

## Fix

The corners tie the supply to process and temperature (ss at -40 C on 1.62 V, tt at 27 C on 1.8 V, ff at 80 C on 1.98 V), so each start value is now its tt operating point plus the slope against vdd that those three operating points show, for example xbias.gate at 1.055 + 1.5 (vdd - 1.8). The buffer deck then converged directly at all three corners, as did loop, psrr, noise and settle at ss_cold (`signoff sim signoff/caval.toml loop psrr settle noise --corner ss_cold`, build/signoff/ss_check). ota_loop takes the same values for first and mirror, and start values for the bias gate and for its loop at mid-window, and converges directly at the three corners with the same margins to the printed digit.

At a crossing of the ranges (ss at 1.98 V, say) these start values are off by up to about 0.3 V, and those runs, outside CI, may need gmin stepping again.
