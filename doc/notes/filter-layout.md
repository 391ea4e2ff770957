# Drawn post-filter

The post-filter is drawn by layout/caval_filter.tcl as a 4 × 27 array of Cf units beside a serpentine of Rf segments, 143.5 um × 857.0 um (0.123 mm²). `make build/layout/caval_filter.gds` writes the GDS and prints the cell's size.

| Part | Layout |
|---|---|
| Rf | four res_high_po_1p41 segments, 1.41 um × 834 um, from the kit's generator, at a pitch of 1.89 um |
| Rf joints | metal1 across neighbouring heads at alternate ends, 1.89 um long |
| Rf body | p+ guard ring on vss around the four segments |
| Cf | 108 cap_mim_m3_1 units of 30 um × 30 um from the kit's generator, at the generator's own array pitch (33.06 um × 31.6 um) |
| Bottom plates | one metal3 sheet under the whole array, joined to the guard ring through a via1 and via2 strip on the ring's right side |
| Top plates | one metal4 sheet over each column, joined by a metal4 bus above the array |

| Port | Layer | Place |
|---|---|---|
| in | metal2 | top edge, above the head of segment 0 |
| out | metal4 | bus above the array |
| vss | metal1 | left side of the guard ring |

The chain runs up segment 0, down 1, up 2 and down 3, so in and out both leave at the top. A metal2 riser takes out from the head of segment 3 over the guard ring to a via2 and via3 stack under the bus. Each metal4 column sheet keeps 1.35 um from the bottom plates' own metal4 strips, which the generator draws on the right of every unit, and the bus starts 1.06 um above the last of those strips. The columns therefore join only at the bus. The top-plate mesh carries no DC current. Its longest path, about 31 squares of bus, adds roughly 1.5 Ohm in series with Cf, which puts a zero near 500 MHz.

## Sign-off

`signoff run signoff/caval_filter.toml -j 2` checks the drawn filter alone. DRC in Magic and KLayout is clean, and netgen matches the layout with the schematic once series segments and parallel units are merged (5 devices, 3 ports). The bench drives the extracted filter from an ideal 250 mV step up and back down, into the pin load (20 pF and 1 GOhm), and reads the later of the two edges' settling times to 0.5 LSB on a 1 us grid.

| Corner | Extracted layout (ms) | Schematic (ms) |
|---|---|---|
| tt | 1.322 | 1.268 |
| ss_cold | 1.605 | 1.546 |
| ff_hot | 1.052 | 1.005 |

The extracted figures are from the sign-off run that ended SIGNOFF PASS. The schematic figures are from `signoff sim ... --schematic` at each corner. Both edges settle in the same time to the microsecond, as a linear RC network should. The planted fault (tests/faults/filter_column_open.patch) stops the metal4 sheet of column 2 short of the bus, and LVS reports a cap_mim_m3_1 top plate on a net of its own.

## Extracted top-plate capacitance

The extraction adds 9.17 pF from out to vss, which is why the extracted filter settles about 4 % slower than the schematic. Nearly all of it is metal4 over metal3 inside the MIM units. The kit's unit extracted alone in Magic gives 79 fF between its plates beside the 1.82 pF device, so the 108 units bring 8.5 pF and the metal4 between units and the bus bring the rest. In silicon the capm plate lies between metal4 and metal3 at the top plate's potential and screens most of that overlap, so the extracted settling is pessimistic by a few percent. Note that the same extra capacitance also lowers the filter's corner in whole-DAC runs that use this extraction.

## Design failure met

The bench's first version read the final value of the falling edge at 10.1 ms, the transient's stop time. After `linearize` the last grid point fell just short of that time, so the measure failed with "out of interval" and the rest of the figure was void. The final value is now read at 10.09 ms, 5 ms after the falling edge, which is about 29 time constants.
