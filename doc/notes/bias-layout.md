# Layout of the bias

The bias is drawn by layout/caval_bias.tcl as two bands that share the vdd bus in the middle of the cell. The lower band holds the beta multiplier and its start-up, and the upper band holds the vsw comparator, the vref detector, the latch and the bypass MPB. Each band is an NMOS row and a PMOS row facing a channel of metal3 tracks, one track a net. Every device comes from the kit's generator with its own guard ring, tied to vss (NMOS) or vdd (PMOS) on the ring's rail side. Terminals on a row's own rail strap to the bus on metal1, and every other terminal drops on metal2 straight to its track. `make build/layout/caval_bias.gds` writes the GDS and prints the cell's size, 111.7 um × 36.9 um.

## Placement

| Group | Drawn as |
|---|---|
| MN1 and MN2 (1 : 4) | five equal units of 1 um / 8 um in the order MN2, MN2, MN1, MN2, MN2, with a shorted dummy at each end, side by side with shared guard-ring bars |
| MP1, MP2, MP3 | three equal units of 2 um / 4 um side by side with shared bars, with a shorted dummy at each end |
| RB | ten segments of 24 um of 0.69 um poly from one generator cell, joined top and bottom in turn on metal1, at the cell's left edge; the schematic holds the same ten segments |
| CU | one 10 um x 10 um MIM cell at the lower band's right end, top plate (sense) on metal4 |
| MC1 and MC2 | side by side with a shared bar in the upper NMOS row |
| MPB | at the right end of the upper PMOS row, beside the vsw edge |

The degen end of RB rises on metal2 to its track, and its vss end joins the lower vss bus. diode crosses from the lower channel to the upper one on metal4, and sense crosses on the metal4 that joins the capacitor's top plate to both sense tracks. The capacitor's bottom plate reaches the vdd bus through the generator's own metal4 strip and a via stack, because metal3 within 1.34 um of the top plate breaks the MIM spacing rules. Both vss buses are joined on metal2 at the right edge.

The script checks that no two metal2 drops of different nets touch. The order of the tracks in each channel is set by hand so that a drop from below always ends under a drop from above at the same x. If you move a device, rerun the script and reorder the tracks that it reports.

## Ports and labels

| Label | Layer | Kind |
|---|---|---|
| ibias, ready, hold, vref | metal3 track | port |
| vsw | metal3 track, at the right edge | port |
| vdd | metal1, middle bus | port |
| vss | metal1, lower bus | port |
| diode, gate, ctail, cmirror, cmp, ok, refok, sharp, sense | metal3 track | start values and probes |

## Results

signoff/caval_bias.toml checks the cell alone: DRC in Magic and KLayout, LVS in netgen, and the row bias_startup on the extracted cell through benches/bias_start.sp. The planted fault tests/faults/bias_pair_unit.patch straps one MN2 unit's source to vss and is caught by LVS. `signoff run signoff/caval_bias.toml -j 2` ended SIGNOFF PASS with the sizes below; run H (the CI run of commit b5e854c) gives the extracted figures. Its current out of ibias 1 ms after a 1 ms ramp, from `signoff sim --schematic` on the schematic as committed:

| Corner | Schematic, ten 24 um segments and four MN2 units | Extracted, run H (worse ramp) |
|---|---|---|
| tt | 1.018 uA | 1.018 uA |
| ss_cold | 0.676 uA | 0.676 uA |
| ff_hot | 1.503 uA | 1.501 uA |

## Design failures met

**The drawn pair gave less current than the schematic (fixed).** The first drawn bias gave 0.785 uA at tt, against 1.013 uA from the schematic, and 0.533 uA at ss_cold, 7 % above the row's 0.5 uA. The kit's binned models make one 4 um / 8 um device stronger than four 1 um / 8 um units, so the schematic's single MN2 acted as a ratio of about 5 to MN1 while the drawn units give exactly 4. An operating point of the beta multiplier alone in a scratch deck gave 0.833 uA with four units against 1.012 uA with one 4 um device. The rest of the drop came from the end resistance of RB's ten segments (about 390 Ohm each in the kit's model, 3.9 kOhm in all against 0.39 kOhm for the schematic's single resistor). LVS merges both and passed. The schematic now holds what is drawn, MN2 as four units (mult = 4) and RB as ten segments in series, and with the segments at 28 um it gave the extracted figures exactly (0.785 uA at tt, 0.533 uA at ss_cold, 1.132 uA at ff_hot). The segments were shortened to 24 um (25 um gave 0.949 uA at tt), which brings tt back to 1.018 uA. The spread over the corners is wider than before (0.676 uA to 1.503 uA against 0.729 uA to 1.375 uA), because four narrow units follow the process differently from one wide device.

**Metal2 drops of different nets crossed (fixed).** The first build stopped on 11 clashes, where a drop from one row passed the track of a drop from the other row at the same x. The tracks were reordered by hand.

**Metal1 slivers between shared ring bars (fixed).** The generator's metal1 on a ring's rail bar ends short of the shared side bar, so two shared units left a 0.05 um gap in metal1 just above the bus (Magic met1.2 and met1.3a, KLayout m1.2). The buses now cover the whole bar.

**A track with one drop was under the metal3 area rule (fixed).** ibias has a single drop, and its 0.4 um pad failed met3.6. Every track is now at least 1 um long.

**Metal3 too near the capacitor (fixed).** The sense track ended 0.4 um from the bottom plate, and a metal3 strap from the bottom plate to the vdd bus sat inside the 1.34 um spacing of the top plate (capm.11, capm.2b_a). The sense track now ends 1.6 um from the plate and the bottom plate leaves on metal4. The via stack's metal3 pad then failed met3.6 and was widened to 0.6 um.

**The latch set itself in a long time step (fixed).** With steps of up to 2 us, the run at ff_hot with a 1 us ramp took one step of 1.3 us in which ready rose with ok still low, and vsw stood at 1.124 V when ready crossed 0.9 V. The step is now held to 0.1 us, and ready rises with vsw at 1.20 V to 1.22 V at every corner and ramp. Fixed 5 ns steps had taken 75 s a run.
