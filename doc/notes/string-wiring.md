# Wiring of the drawn string

The string is drawn by layout/caval_string.tcl as 32 columns of 32 units, with a ring of dummy units on vss and a p+ guard ring that takes the resistor bodies to vss. The chain runs up column 0, down column 31, up column 1, down column 30 and so on, ending in column 16. Inside a column each unit's heads are strapped to the next unit's on metal1, and each strap carries its tap label. Between columns the chain jumps: 16 jumps cross above the array and 15 below, with spans of 1 to 31 column pitches (6.21 um). `make layout` writes the GDS, the placement (build/layout/caval_string.placement, one line per unit: index, row, column) and the jump report (build/layout/caval_string.jumps), and prints the report.

![Drawn string: poly units (red), metal1 straps (blue), metal3 tracks (teal) and metal4 risers (brown)](../img/caval_string.png)

The plot is drawn from the GDS by layout/plot_layout.py (`make layout-plot`).

## How the jumps are drawn

Every jump carries the string current, and the extraction used for sign-off is capacitance only, so the simulated rows cannot see the jumps. The jumps are therefore drawn with equal resistance. A jump leaves a column end through a via stack (via1, via2, via3) on the end unit's head, rises on metal4, crosses on its own metal3 track and drops the same way into the next column. Metal3 and metal4 have the same sheet resistance in every variant of the kit's extraction, so equal squares give equal resistance at every corner. Every via array is the same size in every jump, so the vias add the same resistance to each.

The longest jumps sit nearest the array and the shortest farthest out, so a short jump gets long risers. The script solves each track's width so that risers plus track hold 42 squares. A track is counted between its pads, which are as wide as the riser (5 um), so a track of one or two pitches cannot reach its share by narrowing alone. Those two jumps have their risers necked (3.46 um and 4.73 um) between the via stack and the pad.

| Jump report (31 jumps) | Value |
|---|---|
| Metal3 and metal4 squares per jump | 41.96 to 42.05 |
| Track widths | 0.50 um to 4.76 um |
| via1 cuts per jump (75 at each end) | 150 |
| via2 cuts per jump (48 at each end) | 96 |
| via3 cuts per jump (48 in the stack and 60 in the pad, at each end) | 216 |

## Resistance of a jump

The sheet and contact resistances below are those of the sky130A Magic technology file (extract section, style ngspice), nominal and in its high-resistance variants (hrhc, hrlc).

| Layer | Nominal | High |
|---|---|---|
| metal3, metal4 | 47 mOhm/sq | 56 mOhm/sq |
| via1, per cut | 4.5 Ohm | 15 Ohm |
| via2, per cut | 3.41 Ohm | 8 Ohm |
| via3, per cut | 3.41 Ohm | 8 Ohm |

A jump then holds

- metal: 42.05 sq × 47 mOhm = 1.98 Ohm nominal, 2.35 Ohm high;
- vias at each end: 4.5/75 + 3.41/48 + 3.41/48 + 3.41/60 = 0.26 Ohm nominal, 0.67 Ohm high;
- in all, R_J = 2.49 Ohm nominal and 3.69 Ohm high.

The unit is 243 Ohm nominal in the kit's model of res_high_po_5p73 (L = 3.1 um) and 204 Ohm at its low resistor corner, so the bounds below take it at 200 Ohm. The heads' own contacts and the metal1 straps are the same for every unit, so they only scale the LSB.

## DNL and INL of the wiring

The jump into column p + 1 lies in the step that ends at tap 32(p + 1), so 31 of the 1,023 steps between tap 0 and tap 1023 hold R_J more than the others. With the endpoint LSB of the taps bench,

- DNL = R_J (1 − 31/1023) / R_unit,
- INL = R_J × 31 × 31/1023 / R_unit = 0.939 R_J / R_unit, reached at taps 31 and 992.

| Case | R_J | R_unit | DNL | INL |
|---|---|---|---|---|
| Nominal | 2.49 Ohm | 243 Ohm | 0.0099 LSB | 0.0096 LSB |
| High wiring, low unit | 3.69 Ohm | 200 Ohm | 0.018 LSB | 0.017 LSB |

Unequal jumps would add a bow. The report's spread of 0.09 squares is 5 mOhm and negligible. To cover the squares estimate itself, allow each jump 0.1 Ohm (about 2 squares at the high sheet resistance) in either direction. The worst bow from that is 31 × 0.1/2 Ohm, or 0.008 LSB on a 200 Ohm unit. The wiring therefore adds at most 0.019 LSB of DNL and 0.025 LSB of INL, under the design's bound of 0.05 LSB.

## Check with Magic's resistance extraction

The same layout was extracted once with `parasitics = "rc"` in a copy of signoff/caval_string.toml (outside CI) and run through the string bench at tt without mismatch (run folder build/signoff/string_rc). Every jump step stood 0.00970 to 0.00979 LSB above the others, which is 2.4 Ohm. The string's DNL was 0.0095 LSB and its INL 0.0091 LSB, as the nominal row of the table gives. The same run puts about 5.2 Ohm between the device terminals on either side of each strap (head contacts and metal1), which is common to all units and moves tap 0 to 0.7467 V (0.7501 V with capacitance only). That share is not simulated in sign-off.

## Design failure met

The first version counted a track's squares from one riser's centre to the other's. Magic's resistance extraction showed the shortest jumps up to 0.5 Ohm low (0.0078 LSB instead of 0.0097 LSB for the jump of one pitch), because the 5 um pads take most of a short span. The script now counts a track between its pads and necks the risers of the jumps that a track alone cannot make up, and the extraction shows the 31 jumps equal within 0.0001 LSB.
