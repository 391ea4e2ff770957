# Caval

Caval is a 10-bit voltage DAC on SKY130 that sets the reference of a SiPM bias regulator. Its output spans 0.750 V to 1.000 V in steps of 244.14 uV. The regulator multiplies its reference by 30 to 50, so one LSB moves the SiPM overvoltage by 7.3 to 12.2 mV and the DAC's noise and supply ripple reach the sensor 30 to 50 times larger. Caval shares its 1.8 V rail with the front-end's readout logic.

A 1.2 V reference feeds a window ladder that holds a string of 1,024 res_high_po units between 0.750 V and 1.000 V. A binary tree of CMOS transmission gates picks one tap, a two-stage Miller OTA buffers it at unity gain, and a passive RC post-filter follows the buffer. The post-filter is the design's technique: its corner, set by Rf = 770 kOhm with Cf = 200 pF and the 20 pF pin, is near 1 kHz, as low as the 2 ms settling time allows, so the buffer's and the string's wideband noise and the ripple that the buffer passes are attenuated before they reach the regulator. The code buffers run from vsw, a branch of the rail filtered by caval_rail, because the tree's gates would otherwise couple the readout logic's ripple into the string. The tree's wells sit on the window's ends, its NMOS in a deep n-well with the p-well on tap[0] and its PMOS n-well on tap[1024], so that no switch sees more than 0.25 V of body bias and the tree conducts at the slow, cold corner.

```
vref 1.2 V -- ladder top -- tap[1024] 1.000 V
                             |  string, 1,024 units
                           tap[0]    0.750 V -- ladder bottom -- vss

tap[1023:0] --> tree 1024:1 --> OTA (unity gain) --> Rf --+--> out --> regulator pin (20 pF || 1 GOhm)
                  ^ s[9:0], sb[9:0]     ^ ibias           Cf
code[9:0] --> code buffers             bias --> ready      |
                  ^ vsw                                   vss
vdd 1.8 V --> caval_rail --> vsw (code buffers)
```

## Results

The user guide, with the ports, the register interface, power-up, the error budget at the SiPM and the main curves, is the [datasheet](doc/datasheet.md).


This version holds the buffer off and bypasses the rail filter at power-up until vsw is up (caval_bias), carries the model inside the codes bench, aims the ladder fault at the model's offset, and drops the operating points that the noise, loop and psrr benches solved twice. caval_string is simulated from its extracted layout (capacitance only) and the kit cells of caval_ctrl from theirs, in every bench. Every other block is simulated from its schematic.

- Run G is the CI run: `bash .ci/run` in a fresh clone of commit ae55dc6 beside the shared lock, with an empty HOME, 7 jobs on this 8-core machine with nothing else running.
- Run T is the same script under `taskset -c 0,1` with two jobs, on commit 0639c47. It was stopped after 38 of its 90 taps runs (see Benches).
- Run X is `make crossings` (Crossings) on commit 13c3f94, at five crossings of the ranges without mismatch. The power-up change was not run there; its own runs at the slowest ramp are in Crossings.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| DNL, all 1,024 taps, with mismatch | at most 0.5 | 0.0302 | LSB | ss_cold sample 12 (30 samples at each corner) | met, extracted string |
| Smallest step between adjacent taps, with mismatch | at least 0 | 0.9698 | LSB | ss_cold sample 12 | met, extracted string |
| INL (endpoint fit), all 1,024 taps, with mismatch | at most 1 | 0.487 | LSB | ff_hot sample 30 (0.375 at tt, 0.378 at ss_cold) | met, extracted string |
| DNL added by tree, buffer and filter over 32 codes | at most 0.1 | 0.00033 | LSB | ss_cold sample 2 (5 samples at each corner) | met, extracted string |
| INL added by tree, buffer and filter over 32 codes | at most 0.1 | 0.0103 | LSB | ss_cold sample 2 | met, extracted string |
| Rejection of the 1.8 V rail, 1 Hz to 10 MHz, mid-code | at least 54 | 69.5 | dB | ss_cold (70.4 at tt, 70.8 at ff_hot) | met |
| Rejection, stretch | at least 66 | 69.5 | dB | ss_cold | met (stretch) |
| Output noise, 1 Hz to 10 MHz, mid-code | at most 12 | 6.67 | uV | ff_hot (5.95 at tt, 5.28 at ss_cold) | met |
| Output noise, stretch | at most 8 | 6.67 | uV | ff_hot | met (stretch) |
| Full-scale step settles within 0.5 LSB | at most 2 | 1.542 | ms | ss_cold (1.264 at tt, 0.998 at ff_hot) | met |
| Buffer phase margin | at least 55 | 66.4 | deg | ff_hot (73.6 at tt, 72.5 at ss_cold) | met |
| Output at mid-code 4 ms after the supply ramp | 0.870 to 0.880 | 0.87408 to 0.87466 | V | both ramps, every corner | met |
| Highest output before the first accepted write, above tap[0] | at most 0.5 | -1.60 | LSB | ff_hot, 1 ms ramp (-2.16 at tt, -3.72 at ss_cold, both with the 1 ms ramp) | met at both ramps and every corner |
| Current from the 1.8 V rail at mid-code | at most 60 | 27.32 | uA | tt | met |
| Output error at written codes, typical corner | at most 2.5 | 0.86 | mV | tt | met, on caval |
| Output error at written codes, every corner | at most 2.5 | 1.03 | mV | ss_cold (0.91 at ff_hot) | met, on caval |
| Settling after ten full-scale writes 10 us apart | at most 2 | 1.512 | ms | ss_cold (1.240 at tt, 0.982 at ff_hot) | met |
| Worst INL of the model against the transistors, 32 codes | at most 0.15 | 0.0068 | LSB | ss_cold sample 2 (5 samples at each corner) | met in all 15 runs, model against extracted string |
| Model's untrimmed offset at code 0, tt without mismatch (own row) | -2.5 to 2.5 | -0.64 | mV | tt | met, model |
| Failures of the logic bench, and unknown outputs after reset | 0 and 0 | 0 and 0 | | RTL and routed netlist | met |
| Setup and hold slack at the slow and fast corners, 5 % derate | at least 0 | 9.20 and 0.136 | ns | | met |
| Violations left by the router | 0 | 0 | | | met |
| DNL of the drawn string alone, with mismatch | at most 0.5 | 0.0302 | LSB | ss_cold sample 5 (5 samples at each corner) | met, extracted |

In run G both configurations end SIGNOFF PASS: signoff/caval.toml with every row met and its three planted faults caught, signoff/caval_string.toml with DRC clean in Magic and KLayout, LVS matching in netgen, its row met and its layout fault caught. The pending list still holds two items of the project's own, which no row of signoff covers: the two-core CI time (cost) and one operating point that needs gmin stepping (convergence).

## Using it

You need the tools of the `chip` machine image: ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Python 3 with numpy, scipy, pytest and matplotlib is installed by the CI script.

| Command | What it does |
|---|---|
| `make` | Builds every netlist from xschem, draws caval_string in Magic, and runs caval_ctrl through the OpenROAD flow into build/ |
| `make flow` | The OpenROAD flow alone, and the routed netlist as SPICE |
| `make sim` | The quick look: every bench once at tt without mismatch, then their table |
| `make model` | Runs outside CI: the codes bench at the three corners with mismatch samples 1 and 2, then the model's page (Error and noise model) from its runs |
| `make test` | What CI runs: the unit tests, then `signoff run` whole on signoff/caval.toml and on signoff/caval_string.toml, then the open items of signoff/pending |
| `make layout-plot` | Redraws doc/img/caval_string.png from the GDS with KLayout |
| `make plots RUN=build/signoff/caval` | Redraws the datasheet's curves under doc/img/ from the run folder of a `signoff run` or `signoff sim` |
| `make smoke` | Runs outside CI: one operating point and two writes of caval at tt, to check that the top simulates |
| `make diagnostics` | Runs outside CI: the rail coupling at tt, the tree path from the selected tap to the tree output at codes 0, 512 and 1023, the tree output against vsw at code 0, and the power-up release of the bias and rail at ramps of 1 us, 1 ms and 20 ms, at the three corners |
| `make crossings` | Runs outside CI: each block's shortest bench at five crossings of the specification's ranges, recorded in Crossings |

On a fresh machine, `bash .ci/run` installs the packages and runs `make test`, and `make sim` runs the main job at typical. Only `SIGNOFF PASS` on the last line of each `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which CI prints after the runs.

## Blocks

Leaf cells are xschem schematics under xschem/, each size with its reason beside the device. The tree and the core are xschem schematics with vectored instances, and caval_dac is hand-written SPICE. `make` writes every netlist into build/.

| Cell | View | Ports | Content |
|---|---|---|---|
| caval_ladder | xschem leaf | vref, lo, hi, vss | res_high_po segments 2.85 um x 3.1 um, the unit's length: 1,536 below the string and 410 above |
| caval_string | xschem leaf, drawn | tap[1024:0], vss | 1,024 res_high_po units, 5.73 um x 3.1 um, each its own instance, drawn by layout/caval_string.tcl |
| caval_mux2 | xschem leaf | a0, a1, y, s, sb, nwell, pwell, vss | two transmission gates, nfet_01v8_lvt in a deep n-well and pfet_01v8, 3 um / 0.15 um |
| caval_tree | xschem bus level | in[1023:0], y, s[9:0], sb[9:0], nwell, pwell, vss | 1,023 caval_mux2 in ten levels, bit 0 at the leaves |
| caval_core | xschem bus level | vref, vss, s[9:0], sb[9:0], y | ladder, string and tree, with the tree's p-well on tap[0] and its n-well on tap[1024] |
| caval_codebuf | xschem leaf | d, s, sb, vsw, vss | two inverters on vsw, hvt PMOS 2 um / 0.35 um so that their leakage does not droop vsw |
| caval_rail | xschem leaf | vdd, vsw, vss | 9.6 MOhm res_high_po into a 500 pF MOS reservoir, with a diode that charges vsw at power-up |
| caval_ota | xschem leaf | inp, inn, out, ibias, hold, ready, vdd, vss | two-stage Miller OTA, nfet_01v8_lvt input pair 80 um / 2 um, held off with its output at vss while hold is high |
| caval_bias | xschem leaf | ibias, ready, hold, vsw, vref, vdd, vss | beta multiplier with start-up, 1 uA out; ready latches once the current is established, vref is present and vsw has passed vref, and until then an hvt PMOS bypasses the rail filter and hold keeps the buffer off |
| caval_filter | xschem leaf | in, out, vss | Rf 770 kOhm res_high_po, Cf 200 pF cap_mim_m3_1 |
| caval_dac | SPICE top | vdd, vss, vref, code0..code9, ready, out | rail, code buffers, core, bias, OTA, filter |

| caval_ctrl | SystemVerilog, routed | clk, rst_n, ready, we, data[9:0], code[9:0], ready_sync | code register loaded on clk while we is high, cleared while ready_sync is low; ready through a two-flop synchroniser cleared while rst_n or ready is low |
| caval | SPICE top | vdd, vss, vref, clk, rst_n, we, data0..data9, ready_sync, out | caval_ctrl as routed, and caval_dac |

caval_ctrl (rtl/caval_ctrl.sv) goes through the stock OpenROAD flow on sky130hd as part of the build (`make flow`, flow/run.sh), with a 25 ns clock, the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate. The routed netlist has 54 cells with devices (12 dfrtp_1 flops, 10 enable muxes, a clock tree of three clkbuf_8, and port and hold buffers) on a 60 um x 60 um die. flow/netlist_to_spice.py writes it as build/caval_ctrl.spice with each routed net's extracted capacitance as its wire load, and the benches simulate the kit's cells from their own layouts, extracted by signoff (`parasitics = "c"`), because the kit's cell SPICE has no junction areas. spice/caval.spice joins it to caval_dac.

## Benches

Each bench is a plain ngspice deck under benches/ that prints its figures as `name = number`. Every whole-DAC bench includes benches/include/dac.sp, which drives the code pins through 1 kOhm and loads the output with the regulator's pin (20 pF and 1 GOhm). The function and startup benches include benches/include/caval.sp instead, which drives caval's logic inputs through 1 kOhm with 1 ns edges and runs the clock only in bursts around each write. One vdd source feeds every vdd pin. Each bench checks that the bias is up, or for taps that the rail is up and the tree passes the held tap, before it measures. The rail, the bias, the buffer, the window ends and the tree's upper five levels carry start values for the operating point in their own cells. Each code bit has its own source, and the transient benches start at code 1023 (the function bench with the flops of caval_ctrl held at one in its operating point), which leaves gmin stepping only in the operating points that the pending list names under convergence. The taps, psrr, noise, loop and string benches solve their operating points to a reltol of 1e-6 and the codes bench to 1e-7. The transient benches use 1e-5 (settle, rewrite) or 1e-4 (function, startup) with steps of at most 20 us (50 us in the tail of settle), which resolves their bands of 0.5 LSB and 2.5 mV (5 us in the 1 ms ramp of startup).

| Bench | Circuit | Analysis | Figures | Runs | CPU time |
|---|---|---|---|---|---|
| taps | caval_core with its code buffers and rail, code 512 held | op, all 1,025 taps written out, extractor as post script | dnl_lsb, min_step_lsb, inl_lsb, tap0_v, tap1024_v | 30 samples at each of 3 corners | 102.2 min (52 s to 104 s a run) |
| codes | block decks of the string (with every cell that precedes it in caval_dac), two tree cells, the buffer and its noise, then caval_dac at 32 codes (benches/codes.py) | op and .noise of the blocks, the model, and one dc sweep of the whole DAC, whose taps and output give the added linearity and the transistor side of the model | dnl_added_lsb, inl_added_lsb, inl_agreement_lsb, offset_mv and gain_error_pct (the model's, untrimmed), the model's and the transistors' INL, the largest difference of the 32 taps from the model's, the tub's estimated leakage, noise | 5 samples at each of 3 corners, and once at tt without mismatch | 141.0 min (5.9 to 13.4 min a run, about 10 s of it the block runs) |
| psrr | caval_dac, code 512 | ac from vdd, 1 Hz to 10 MHz, 20 points a decade | psrr_db | 3 corners | 3.4 min |
| noise | caval_dac, code 512 | .noise at the output, 1 Hz to 10 MHz, 5 points a decade | vn_uv, density_1hz_nv | 3 corners | 13.2 min (4.2 to 4.7 min a run) |
| settle | caval_dac | tran, all bits from 1023 to 0 and back | settle_ms | 3 corners | 9.2 min |
| loop | the blocks of caval_dac, Tian probe at the buffer's inverting input | ac at codes 0, 512 and 1023, 10 Hz to 100 MHz, worst margin | pm_deg | 3 corners | 11.0 min |
| startup | caval, vref present from t = 0, every flop of caval_ctrl at one | tran from rest, vdd ramp of 1 us and of 1 ms, clock bursts 100 us and 750 us after the ramp (a write of 512 on the first, which must be ignored), and a write of 512 1.5 ms after the ramp, which fails unless ready_sync read high before it | vout_v, ready_us, early_out_lsb | 2 ramps at each of 3 corners | 56.9 min (7.1 to 13.1 min a run) |
| current | caval_dac, code 512 | tran of 200 us, average of the last 100 us | idd_ua, iref_ua | tt | 1.1 min |
| function | caval | tran, codes 1023, 0 and 512 written through caval_ctrl in bursts of two clock periods, read 2.4 ms after each write | error_mv | 3 corners | 23.8 min (6.3 to 9.9 min a run) |
| rewrite | caval_dac | tran, ten full-scale writes 10 us apart from code 1023, settling after the last | settle_ms, vsw_droop_mv | 3 corners | 33.0 min (9.7 to 12.3 min a run) |
| logic | caval_ctrl in Icarus, RTL and the routed netlist with the kit's functional cell models (benches/logic.py) | self-checking bench against a reference model, and a reset test | failures, reset_unknowns | 1 | about 1 s |
| flow | the routed caval_ctrl, timed by OpenROAD at the flow's slow and fast corners with the 5 % derate (benches/flow.py) | reads the router's report and times the routed database with its extracted parasitics | setup_slack_ns, hold_slack_ns, route_violations | 1 | about 3 s, and about 80 s for the flow in the build |
| string | caval_string extracted, between caval_ladder's ends (signoff/caval_string.toml) | op, all 1,025 taps written out, extractor as post script | dnl_lsb | 5 samples at each of 3 corners | 1.6 min (5 s to 10 s a run); DRC, LVS, extraction and the layout fault took about 2 min |

Four planted faults, each a patch under tests/faults/ that signoff applies to a copy, show that the checks catch a designer's slip. The Miller capacitor drawn a tenth of its size must fail the phase margin. The ladder's top drawn with twice its segments must fail the row model_offset, because it moves the window to 0.642 V to 0.857 V and the model's untrimmed offset at code 0 (codes.offset_mv) with it, while every other row of the codes bench compares with the same run's taps and cancels the shift. The code register cleared ahead of the synchroniser must fail the logic bench, and a tap label moved in the drawn string must fail LVS.

The CPU times are the sum of each run's duration (one ngspice thread a run), from the run folders of run G. signoff/caval.toml took 394.8 CPU-minutes in its benches (61 minutes of wall time for its rows), and 16.4 CPU-minutes in its three planted faults (the Miller capacitor fault reruns the loop bench at three corners, 9.0 minutes; the ladder fault one codes run at tt, 7.4; the logic fault the logic bench, 1 s), signoff/caval_string.toml 1.6 CPU-minutes in its string runs and about 2 minutes of DRC, LVS and extraction, and the flow in the build about 1.3, so the whole sign-off came to about 414 CPU-minutes. Run G took 72.7 minutes in all (4,364 s), with 7 jobs on 8 cores.

The two-core target is not met, and this version has no two-core measurement. Run T, `.ci/run` under `taskset -c 0,1` with two jobs, took 17 minutes for 38 of the 90 taps runs, 56 s a run once the first runs were past, against 30 s a run in the two-core measurement of commit 5f914ba, so this machine ran about 1.9 times slower that day, and the run would have outlasted the session. It was stopped there. An estimate, not a measurement, scales run G's bench CPU time by the ratio of seven jobs to two on this machine (taps 75 s against 56 s a run) and by the ratio of wall time to bench CPU time of the 5f914ba measurement (104 minutes for 194 CPU-minutes). It gives about 170 minutes on two cores of this machine as it ran that day, and about 90 minutes, faults and build included, on the machine of the 5f914ba measurement, against the 100-minute target. The levers left are the window ladder's 1,946 segments (about 20 s of set-up in every whole-DAC run), fewer Newton iterations a code in the codes sweep (unproven), and the startup bench's 5 us steps in the 1 ms ramp (CPU time of the benches). A whole-DAC run holds about 2.7 GB, which is why `make test` runs 7 jobs (SIGNOFF_JOBS).

## Layout

caval_string is drawn by layout/caval_string.tcl in Magic: 1,024 units in a 32 x 32 array at 6.21 um x 7.78 um pitch, inside a ring of dummy units on vss and a p+ guard ring that takes every body. The chain runs up column 0, down column 31, up column 1 and so on, so that a linear gradient along either axis adds no first-order bow, and every strap carries its tap's label on metal1. The 31 jumps between columns are drawn with the same resistance, about 42 squares of met3 and met4 with the same vias, so they add at most 0.019 LSB of DNL and 0.025 LSB of INL (Wiring of the drawn string). The cell is 213 um x 373 um. `make layout` writes the GDS, the placement and the jump report into build/layout/.

![caval_string: poly units (red), metal1 straps (blue), metal3 tracks (teal) and metal4 risers (brown)](doc/img/caval_string.png)

## Design review

The findings of the reviews of the plan and of the tree-well change, their fixes and the runs that cover them are kept in the Design review document (doc/). Each block's shortest bench at the crossings of the ranges is recorded in Crossings. Design failures met during the work are kept as short notes under doc/notes/.
