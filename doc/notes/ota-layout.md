# Drawn buffer

The buffer is drawn by layout/caval_ota.tcl as a stack of finger rows to the right of a spine of metal3 trunks, one trunk a net. Every device comes from the kit's generator with its own guard ring, tied to vss (NMOS) or vdd (PMOS). A terminal drops on metal2 from its row's bus to its trunk, and the trunks are drawn last at their full reach. `make build/layout/caval_ota.gds` writes the GDS and the pair's placement (build/layout/caval_ota.placement) and prints the cell's size, 119.5 um × 103.7 um.

## Placement

| Group | Drawn as |
|---|---|
| M1 and M2, 80 um / 2 um each | one row of sixteen 10 um fingers at 2.29 um pitch, ABBA ABBA ABBA ABBA between two dummies, in one guard ring; both halves share one centroid |
| M3 and M4, 4 um / 4 um each | one row of four 2 um fingers, M3 M4 M4 M3 about their shared vdd strips, between two dummies |
| M6, 16 um / 4 um | four 4 um fingers between two dummies |
| M0, M5, M7 | one unit finger of 4 um / 4 um: M0 two fingers at the middle of M5's fifteen in one row, M7 two rows of fourteen, so the 8 : 60 : 112 ratio is a count of fingers |
| RF | 112 segments of 0.35 um poly, 25 um each, joined end to end on metal1 in a p+ ring on vss |
| CF, CC | two 45 um × 45 um MIM cells over RF and M7, top plates on metal4 |
| RZ | 40 um of 0.69 um poly along the channel above the M5 row |
| MH1, MH2, MH3 | single small devices above the PMOS rows |

The pair's placement file lists each finger's device and gate centre. The model reads it (Gradient offset of the drawn input pair, in the model's page) and gives the offset that a linear threshold gradient adds.

## Ports and labels

Every port and the two start-value nets, first and mirror, carry a label at the upper end of their trunk on metal3; tail has a trunk but no label.

## Sign-off

signoff/caval_ota.toml checks the cell alone: DRC in Magic and KLayout, LVS in netgen, and the row ota_phase_margin on the extracted cell through benches/ota_loop.sp. The planted fault tests/faults/ota_zero_head.patch drops RZ's left head onto the mirror trunk instead of first, and LVS catches it.

| Corner | Extracted (deg) | Schematic (deg) |
|---|---|---|
| tt | 73.3 | 75.2 |
| ss_cold | 89.0 | 91.2 |
| ff_hot | 60.8 | 62.3 |

Both columns are `signoff sim signoff/caval_ota.toml ota_loop` at the three corners, the second with `--schematic`, on the cell as committed (RZ of 40 um, M3 and M4 as two fingers each).

## Design failures met

**The Miller capacitor's bottom plate did not reach out (fixed).** The metal2 from the via stack beside CC started at the right edge of M7's upper row, but that row starts on vss, so its last out strip is strip 14 of 16, 6 um further left. LVS reported a bottom plate on a net of its own. The metal2 now starts at strip 14.

**Via stacks too near the wide bottom plates (fixed).** The via2 and via3 stacks beside each capacitor were 1.57 um from the top plate, and their metal3 came within 0.4 um of the bottom plate's metal3, which is wider than 3 um (Magic met3.3d, KLayout m3.3cd). The stacks now stand 2.2 um from the plates, with the capacitors 0.7 um further apart.

**Phase margin at ff_hot under the row once drawn (fixed).** With RZ at 34 um the extracted buffer gave 54.5 deg at ff_hot against 56.0 deg from the schematic, under the row's 55 deg. The extraction puts 175 fF beside CC between its plates, about 100 fF from out to vss and vdd, and 180 fF on the node between RZ and CC, which move the crossing down by 6 % and take 1.5 deg. RZ was lengthened to 40 um (about 19.4 kOhm), which moves the compensation zero lower: 60.8 deg extracted at ff_hot, 62.3 deg on the schematic. The loop gain above 5 MHz then stays under -4.8 dB at ss_cold and under -9.3 dB at ff_hot, and the phase reaches -180 deg at about 28 MHz and 18 MHz, where the gain is about -13 dB and -19 dB (a scratch copy of the bench with those measures, schematic). 37 um gave 59.1 deg on the schematic and was left for the larger margin.

**The PMOS mirror was not interdigitated (fixed).** The first layout put M3 and M4 at the two ends of the PMOS row with M6 between them, so a gradient along the row reached the mirror through 5 finger pitches between their centres. M3 and M4 are now two 2 um fingers each (nf = 2 in the schematic as well, so that the schematic simulates the drawn fingers), in M3 M4 M4 M3 order in a row of their own, and M6 has its own row.
