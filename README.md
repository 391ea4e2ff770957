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

The [datasheet](doc/datasheet.md) is the user guide for a chip designer: ports, register interface, power-up and supply dips, the error budget at the SiPM, the main curves and the layout.

## Results

Run H is the CI run: `bash .ci/run` in a fresh clone of commit b5e854c beside the shared lock, with an empty HOME, on this 8-core machine with nothing else running, so `make test` ran 7 jobs. Every figure of the transistors comes from it, with caval_string, caval_ota, caval_filter and caval_bias simulated from their extracted layouts (capacitance only), the kit cells of caval_ctrl from theirs, and the rail, the code buffers, the ladder and the tree from their schematics. The model's figures come from the codes bench of the same run.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| DNL, all 1,024 taps, with mismatch | at most 0.5 | 0.0302 | LSB | ss_cold sample 12 (30 samples at each corner) | met |
| Smallest step between adjacent taps, with mismatch | at least 0 | 0.9698 | LSB | ss_cold sample 12 | met |
| INL (endpoint fit), all 1,024 taps, with mismatch | at most 1 | 0.487 | LSB | ff_hot sample 30 (0.375 at tt, 0.378 at ss_cold) | met |
| DNL added by tree, buffer and filter over 32 codes | at most 0.1 | 0.00042 | LSB | ss_cold sample 2 (5 samples at each corner) | met |
| INL added by tree, buffer and filter over 32 codes | at most 0.1 | 0.0203 | LSB | ss_cold sample 3 | met |
| Rejection of the 1.8 V rail, 1 Hz to 10 MHz, mid-code | at least 54 | 68.4 | dB | ss_cold (69.8 at tt, 70.1 at ff_hot) | met |
| Rejection, stretch | at least 66 | 68.4 | dB | ss_cold | met (stretch) |
| Output noise, 1 Hz to 10 MHz, mid-code | at most 12 | 6.55 | uV | ff_hot (5.85 at tt, 5.21 at ss_cold) | met |
| Output noise, stretch | at most 8 | 6.55 | uV | ff_hot | met (stretch) |
| Full-scale step settles within 0.5 LSB | at most 2 | 1.599 | ms | ss_cold (1.318 at tt, 1.045 at ff_hot) | met |
| Buffer phase margin | at least 55 | 76.6 | deg | ss_cold (81.1 at tt, 77.1 at ff_hot) | met |
| Output at mid-code 4 ms after the supply ramp | 0.870 to 0.880 | 0.87401 to 0.87455 | V | both ramps, every corner | met |
| Highest output before the first accepted write, above tap[0] | at most 0.5 | -2.06 | LSB | ff_hot, 1 ms ramp (-2.55 at tt, -4.54 at ss_cold, both with the 1 ms ramp) | met at both ramps and every corner |
| Supply current, idle, code 512, clock stopped | at most 60 | 27.43 | uA | tt | met |
| Output error at written codes, typical corner | at most 2.5 | 0.95 | mV | tt | met, on caval |
| Output error at written codes, every corner | at most 2.5 | 1.09 | mV | ss_cold (1.02 at ff_hot) | met, on caval |
| Settling after ten full-scale writes 10 us apart | at most 2 | 1.569 | ms | ss_cold (1.293 at tt, 1.028 at ff_hot) | met |
| Worst INL of the model against the transistors, 32 codes | at most 0.15 | 0.0063 | LSB | ss_cold sample 4 (5 samples at each corner) | met in all 15 runs |
| Model's untrimmed offset at code 0, tt without mismatch (own row) | -2.5 to 2.5 | -0.72 | mV | tt | met, model |
| Failures of the logic bench, and unknown outputs after reset | 0 and 0 | 0 and 0 | | RTL and routed netlist | met |
| Setup and hold slack at the slow and fast corners, 5 % derate | at least 0 | 9.20 and 0.136 | ns | | met |
| Violations left by the router | 0 | 0 | | | met |
| DNL of the drawn string alone, with mismatch (caval_string) | at most 0.5 | 0.0302 | LSB | ss_cold sample 5 (5 samples at each corner) | met |
| Phase margin of the drawn buffer alone (caval_ota) | at least 55 | 60.8 | deg | ff_hot (73.3 at tt, 89.0 at ss_cold) | met |
| Settling of the drawn filter alone (caval_filter) | at most 2 | 1.605 | ms | ss_cold (1.322 at tt, 1.052 at ff_hot) | met |
| Current of the drawn bias alone 1 ms after the ramp (caval_bias) | at least 0.5 | 0.676 | uA | ss_cold, 1 ms ramp (1.018 at tt, 1.501 at ff_hot) | met at both ramps |

In run H all five configurations end SIGNOFF PASS: signoff/caval.toml with every row met and its three planted faults caught, and signoff/caval_string.toml, caval_ota.toml, caval_filter.toml and caval_bias.toml, each with DRC clean in Magic and KLayout, LVS matching in netgen, its own row met on the extracted block and its layout fault caught. The pending list still holds items of the project's own that no row of signoff covers: the two-core CI time (cost) and the operating points that need gmin stepping (convergence).

The trim (commit 973b1a1) came after run H, so run H's figures are of the untrimmed design. Its CI run, run K, ran under `taskset -c 4-7` (4 jobs) and was stopped after its 90 taps runs and 10 of its 16 codes runs, to give the machine to run L, the CI run of commit 6a1f975 (8 jobs), which lists the miss below as pending. Run L had not finished when this was written: 48 minutes after its start its taps runs and 14 of its 16 codes runs had finished. In those codes runs the trimmed span met its row in every sample (-0.06 to +0.18 LSB), and the trimmed offset met it at tt (-0.07 to +0.05 LSB) and ff_hot (-0.01 to +0.12 LSB) but not at ss_cold, where two of five samples fell to -0.72 LSB and -0.53 LSB; the row trimmed_offset stands on the pending list. The datasheet (Window-end trim) gives the words, the steps and the drift.

## Commands

You need the tools of the `chip` machine image: ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which the project needs and does not contain. Python 3 with numpy, scipy, pytest and matplotlib is installed by the CI script.

On a fresh machine, `bash .ci/run` installs the packages and runs `make test`, which passes the tests, and `make sim` runs the main job at typical. Only `SIGNOFF PASS` on the last line of a `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which CI prints after the runs.

| Command | What it does |
|---|---|
| `make` | Builds every netlist from xschem, draws the four drawn blocks in Magic, and runs caval_ctrl through the OpenROAD flow into build/ |
| `make layout` | Draws caval_string, caval_ota, caval_filter and caval_bias from their scripts under layout/ into build/layout/ |
| `make flow` | The OpenROAD flow alone, and the routed netlist as SPICE |
| `make test` | What CI runs: the unit tests, then `signoff run` whole on signoff/caval.toml and on the four blocks' configurations, then the open items of signoff/pending |
| `make jobs` | Prints the job count that `make test` gives signoff: the cores that nproc reports (which follows taskset), but no more than one job for each 4 GB of memory, because a whole-DAC run peaks at 3.7 GB; `SIGNOFF_JOBS=N` sets it |
| `make sim` | The quick look: every bench once at tt without mismatch, then their table |
| `make model` | Runs outside CI: the codes bench at the three corners with mismatch samples 1 and 2, then the model's page (Error and noise model) from its runs |
| `make layout-plot` | Redraws doc/img/caval_string.png, caval_ota.png, caval_filter.png and caval_bias.png from the GDS with KLayout |
| `make plots RUN=build/signoff/caval` | Redraws the datasheet's curves under doc/img/ from the run folder of a `signoff run` or `signoff sim` |
| `make smoke` | Runs outside CI: one operating point and two writes of caval at tt, to check that the top simulates |
| `make dips` | Runs outside CI: caval at code 1023 through a 100 us supply dip to 1.2 V, 0.9 V, 0.6 V and 0 V at the three corners (Supply dips, in the datasheet) |
| `make diagnostics` | Runs outside CI: the rail coupling at tt, the tree path from the selected tap to the tree output at codes 0, 512 and 1023, the tree output against vsw at code 0, and the power-up release of the bias and rail at ramps of 1 us, 1 ms and 20 ms, at the three corners |
| `make crossings` | Runs outside CI: each block's shortest bench at five crossings of the specification's ranges, recorded in Crossings |

## Blocks

Leaf cells are xschem schematics under xschem/, each size with its reason beside the device. The tree and the core are xschem schematics with vectored instances, and caval_dac is hand-written SPICE. `make` writes every netlist into build/. The drawn leaves carry no wire capacitors in their schematics; their extraction gives them.

| Cell | View | Ports | Content |
|---|---|---|---|
| caval_ladder | xschem leaf | vref, lo, hi, vss, gate_lo[6:0], gate_hi[6:0] | res_high_po segments 2.85 um x 3.1 um, the unit's length, 1,549 below the string and 417 above; the trim network, in which each bit shunts its own portion of segments through a string of segments and a switch (NMOS at the vss end for the bottom word, PMOS from vref for the top); the tree's leakage returned by junction replicas on hi and lo |
| caval_string | xschem leaf, drawn | tap[1024:0], vss | 1,024 res_high_po units, 5.73 um x 3.1 um, each its own instance, drawn by layout/caval_string.tcl |
| caval_mux2 | xschem leaf | a0, a1, y, s, sb, nwell, pwell, vss | two transmission gates, nfet_01v8_lvt in a deep n-well and pfet_01v8, 3 um / 0.15 um |
| caval_tree | xschem bus level | in[1023:0], y, s[9:0], sb[9:0], nwell, pwell, vss | 1,023 caval_mux2 in ten levels, bit 0 at the leaves |
| caval_core | xschem bus level | vref, vss, s[9:0], sb[9:0], y, gate_lo[6:0], gate_hi[6:0] | ladder, string and tree, with the tree's p-well on tap[0] and its n-well on tap[1024] |
| caval_codebuf | xschem leaf | d, s, sb, vsw, vss | two inverters on vsw, hvt PMOS 2 um / 0.35 um so that their leakage does not droop vsw |
| caval_rail | xschem leaf | vdd, vsw, vss | 9.6 MOhm res_high_po into a 500 pF MOS reservoir, with a diode that charges vsw at power-up |
| caval_ota | xschem leaf, drawn | inp, inn, out, ibias, hold, ready, vdd, vss | two-stage Miller OTA, nfet_01v8_lvt input pair 80 um / 2 um, held off with its output at vss while hold is high; drawn by layout/caval_ota.tcl |
| caval_bias | xschem leaf, drawn | ibias, ready, hold, vsw, vref, vdd, vss | beta multiplier with start-up, 1 uA out; ready latches once the current is established, vref is present and vsw has passed vref, and until then an hvt PMOS bypasses the rail filter and hold keeps the buffer off; drawn by layout/caval_bias.tcl |
| caval_filter | xschem leaf, drawn | in, out, vss | Rf 770 kOhm res_high_po, Cf 200 pF cap_mim_m3_1; drawn by layout/caval_filter.tcl |
| caval_dac | SPICE top | vdd, vss, vref, code0..code9, trim_lo0..trim_lo6, trim_hi0..trim_hi6, ready, out | rail, code buffers, trim buffers, core, bias, OTA, filter |
| caval_ctrl | SystemVerilog, routed | clk, rst_n, ready, we, addr[1:0], data[9:0], code[9:0], trim_lo[6:0], trim_hi[6:0], ready_sync | code register (address 0) and trim words (addresses 1 and 2) loaded on clk while we is high, held at 0, 62 and 49 while ready_sync is low; ready through a two-flop synchroniser cleared while rst_n or ready is low |
| caval | SPICE top | vdd, vss, vref, clk, rst_n, we, addr0, addr1, data0..data9, ready_sync, out | caval_ctrl as routed, and caval_dac |

caval_ctrl (rtl/caval_ctrl.sv) goes through the stock OpenROAD flow on sky130hd as part of the build (`make flow`, flow/run.sh), with a 25 ns clock, the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate. The routed netlist has 101 cells with devices (26 flops, of which the 8 that hold the trim words' ones at reset are dfstp_1 set flops, 24 enable muxes, a clock tree of three clkbuf_8, 40 hold buffers and port buffers) on a 60 um x 60 um die. flow/netlist_to_spice.py writes it as build/caval_ctrl.spice with each routed net's extracted capacitance as its wire load, and the benches simulate the kit's cells from their own layouts, extracted by signoff (`parasitics = "c"`), because the kit's cell SPICE has no junction areas. spice/caval.spice joins it to caval_dac.

## Benches

Each bench is a plain ngspice deck under benches/ that prints its figures as `name = number`. Every whole-DAC bench includes benches/include/dac.sp, which drives the code pins through 1 kOhm and loads the output with the regulator's pin (20 pF and 1 GOhm). The function and startup benches include benches/include/caval.sp instead, which drives caval's logic inputs through 1 kOhm with 1 ns edges and runs the clock only in bursts around each write. One vdd source feeds every vdd pin. Each bench checks that the bias is up, or for taps that the rail is up and the tree passes the held tap, before it measures. The window ends and the tree's upper five levels carry start values for the operating point in their own cells. The rail, the bias and the buffer carry theirs in the benches' includes (benches/include/start_*.sp), on nets that their layouts label, because an extracted netlist keeps no .nodeset. Each code bit has its own source, and the transient benches start at code 1023 (the function bench with the flops of caval_ctrl held at one in its operating point), which leaves gmin stepping only in the operating points that the pending list names under convergence. The taps, psrr, noise, loop and string benches solve their operating points to a reltol of 1e-6 and the codes bench to 1e-7. The transient benches use 1e-5 (settle, rewrite) or 1e-4 (function, startup) with steps of at most 20 us (50 us in the tail of settle), which resolves their bands of 0.5 LSB and 2.5 mV (5 us in the 1 ms ramp of startup).

The CPU time is the sum of each run's duration in run H (one ngspice thread a run), from its run folders.

| Bench | Circuit | Analysis | Figures | Runs | CPU time |
|---|---|---|---|---|---|
| taps | caval_core with its code buffers and rail, code 512 held | op, all 1,025 taps written out, extractor as post script | dnl_lsb, min_step_lsb, inl_lsb, tap0_v, tap1024_v | 30 samples at each of 3 corners | 59.0 min (30 s to 73 s a run) |
| codes | block decks of the string (with every cell that precedes it in caval_dac), two tree cells, the buffer and its noise, then caval_dac at 32 codes and its trim (benches/codes.py) | op and .noise of the blocks, the model, and one dc sweep of the whole DAC, whose taps and output give the added linearity and the transistor side of the model; then, in the same run, the trim search at 27 C and 1.8 V and the readback of codes 0 and 1023 at the corner | dnl_added_lsb, inl_added_lsb, inl_agreement_lsb, offset_mv and gain_error_pct (the model's, untrimmed), the model's and the transistors' INL, the largest difference of the 32 taps from the model's, the tub's estimated leakage, noise; trim_lo, trim_hi, trimmed_offset_lsb, trimmed_span_lsb, the steps of both words, the model's own words and trim_agreement_lsb | 5 samples at each of 3 corners, and once at tt without mismatch | 89.0 min (3.2 to 8.5 min a run) |
| psrr | caval_dac, code 512 | ac from vdd, 1 Hz to 10 MHz, 20 points a decade | psrr_db | 3 corners | 1.7 min |
| noise | caval_dac, code 512 | .noise at the output, 1 Hz to 10 MHz, 5 points a decade | vn_uv, density_1hz_nv | 3 corners | 7.0 min (2.2 to 2.4 min a run) |
| settle | caval_dac | tran, all bits from 1023 to 0 and back | settle_ms | 3 corners | 4.6 min |
| loop | the blocks of caval_dac, Tian probe at the buffer's inverting input | ac at codes 0, 512 and 1023, 10 Hz to 100 MHz, worst margin | pm_deg | 3 corners | 6.8 min |
| startup | caval, vref present from t = 0, every flop of caval_ctrl at one | tran from rest, vdd ramp of 1 us and of 1 ms, clock bursts 100 us and 750 us after the ramp (a write of 512 on the first, which must be ignored), and a write of 512 1.5 ms after the ramp, which fails unless ready_sync read high before it | vout_v, ready_us, early_out_lsb | 2 ramps at each of 3 corners | 34.6 min (4.2 to 8.9 min a run) |
| current | caval_dac, code 512 | tran of 200 us, average of the last 100 us | idd_ua, iref_ua | tt | 0.8 min |
| function | caval | tran, codes 1023, 0 and 512 written through caval_ctrl in bursts of two clock periods, read 2.4 ms after each write | error_mv | 3 corners | 15.5 min (4.3 to 6.2 min a run) |
| rewrite | caval_dac | tran, ten full-scale writes 10 us apart from code 1023, settling after the last | settle_ms, vsw_droop_mv | 3 corners | 21.0 min (6.5 to 7.8 min a run) |
| logic | caval_ctrl in Icarus, RTL and the routed netlist with the kit's functional cell models (benches/logic.py) | self-checking bench against a reference model, and a reset test | failures, reset_unknowns | 1 | about 1 s |
| flow | the routed caval_ctrl, timed by OpenROAD at the flow's slow and fast corners with the 5 % derate (benches/flow.py) | reads the router's report and times the routed database with its extracted parasitics | setup_slack_ns, hold_slack_ns, route_violations | 1 | about 1 s (the flow itself runs in the build) |
| string | caval_string extracted, between caval_ladder's ends (signoff/caval_string.toml) | op, all 1,025 taps written out, extractor as post script | dnl_lsb | 5 samples at each of 3 corners | 1.0 min (3 s to 6 s a run); DRC, LVS and extraction about 45 s |
| ota_loop | caval_ota extracted as a unity-gain buffer fed 1 uA, loaded by kit res_high_po and cap_mim_m3_1 devices of the filter's sizes and the pin, Tian probe at the inverting input (signoff/caval_ota.toml) | ac at inputs of 0.75 V, 0.875 V and 1.0 V, 100 Hz to 1 GHz, worst margin | pm_deg | 3 corners | about 1 s a run; DRC, LVS and extraction about 10 s |
| filter_step | caval_filter extracted, driven by an ideal 250 mV step through the pin load (signoff/caval_filter.toml) | tran, up and down, settling to 0.5 LSB | settle_ms | 3 corners | under 10 s in all; DRC, LVS and extraction about 65 s |
| bias_start | caval_bias extracted from rest, ibias into a diode-connected copy of the buffer's M0, vsw on the rail (signoff/caval_bias.toml) | tran through a supply ramp of 1 us and of 1 ms, fails unless ready has risen | ibias_ua | 2 ramps at each of 3 corners | 0.4 min (2 s to 5 s a run); DRC, LVS and extraction about 6 s |

Eight planted faults, each a patch under tests/faults/ that signoff applies to a copy, show that the checks catch a designer's slip. In signoff/caval.toml, the buffer's zero resistor drawn a tenth of its length must fail the phase margin; the fixed part of the ladder's top drawn in string units (550 segments instead of 275) must fail the row model_offset, because it moves the window to about 0.67 V to 0.90 V and the model's untrimmed offset at code 0 with it, while every other untrimmed row of the codes bench compares with the same run's taps and cancels the shift; the code register cleared ahead of the synchroniser must fail the logic bench; and the top trim word left out of the reset must fail the reset test (logic_reset). In each drawn block's configuration one broken connection must fail LVS: a tap label moved in the string, the zero resistor's head on the wrong trunk of the buffer, one column of Cf left off out, and one unit of the bias's 1 : 4 pair strapped to vss.

In run H, signoff/caval.toml took 240.0 CPU-minutes in its benches (37 minutes of wall time for its rows) and 4.9 minutes of wall time in its three planted faults (the zero resistor fault reruns the loop bench at three corners, the ladder fault one codes run at tt, the logic fault the logic bench). The four block configurations took about 4 minutes together. Run H took 46 minutes in all, build and unit tests included, with 7 jobs on 8 cores. The CPU-time history of the benches, with run G and run T of the version before the blocks were drawn, is in the note CPU time of the benches.

## Sign-off cost

A drawn block's extraction adds its parasitic capacitors to every whole-DAC run. The diagnostic bench cost (benches/diagnostics/cost.sp: caval_dac at code 512, an operating point and 200 us of transient, then ngspice's `rusage all`) was run with `signoff sim benches/diagnostics/diagnostics.toml cost --corner tt` in the working tree of commit 6ace296, with the buffer, the filter and the bias drawn, and in a clone of commit fd47e6a, the last commit before the blocks were drawn, with the string alone drawn, each on a core of its own and both started at the same moment, twice with the cores swapped, while another CI run used six other cores.

| Whole-DAC run at tt | fd47e6a, first and second run | 6ace296, first and second run |
|---|---|---|
| Subcircuit and parameter expansion (set-up), s | 31.1, 26.5 | 27.3, 25.0 |
| Netlist parsing, s | 18.8, 15.4 | 15.7, 14.1 |
| Analysis (operating point and transient), s | 28.8, 28.7 | 29.3, 35.4 |
| Total elapsed, s | 60.5, 55.9 | 57.5, 61.1 |
| Circuit equations | 28,111 | 28,751 |
| Lines of the expanded deck | 744,576 | 765,188 |
| Peak program size | 2,617 MB | 2,668 MB |

The drawn blocks add 640 equations (2.3 %) and 51 MB (1.9 %) to a whole-DAC run. Their set-up and analysis times lie within the spread of two runs of the same deck on this machine, so no added time can be read from them.

Run P measured the two-core CI as CI runs it, with no SIGNOFF_JOBS set: `taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run` in a fresh clone of commit b5e854c beside the shared lock, and the same command under `taskset -c 2,3` in a fresh clone of the parent commit fd47e6a, started 20 s later so that the two apt-get steps did not meet on the package lock, with nothing else running. The parent's `make test` runs a fixed 7 jobs; this commit's runs 2 (`make jobs`). Because the parent's seven whole-DAC runs and this commit's two hold about 24 GB together, a 16 GB swap file was added for the pair; no swap was in use at any of the readings taken during the run. Neither run could finish in the session, and both were stopped 78 minutes after their start. As far as both got:

| | fd47e6a (parent), 7 jobs on 2 cores | b5e854c, 2 jobs on 2 cores |
|---|---|---|
| Build and unit tests, until the first bench run | 1.8 min | 1.9 min |
| taps, 90 runs, finished at | 58.3 min (257 s a run) | 29.3 min (36 s a run) |
| codes, 16 runs | 0 of 7 started runs finished by 78 min | 15 finished by 72.9 min (334 s a run) |
| psrr, noise, settle | not started | psrr 3 of 3 by 71.1 min, noise 3 of 3 by 77.6 min, settle 1 of 3 by 78.0 min |

On the same taps bench, whose circuit the drawn blocks do not enter, this commit finished in half the parent's time, because seven jobs on two cores stretched each taps run to 257 s against 36 s with two, a factor of 7 where sharing the cores alone would give 3.5. The drawn blocks themselves add 2.3 % of equations to a whole-DAC run (above). Neither run reached its end, so the two-core time of the whole CI is not measured, and the 100-minute two-core target of the pending list stays open. Scaled from run H's 240 CPU-minutes of benches at two jobs, this commit would take about 130 minutes on two cores, faults, blocks and build included, of this machine as it ran that day (taps took 36 s a run here against 39 s in run H), an estimate, not a measurement.

Run Q paired the two-core CI of the trim's commit 973b1a1 (`taskset -c 0,1`) with its parent 50c36ea (`taskset -c 2,3`), each in a fresh clone with no SIGNOFF_JOBS set and 2 jobs, started 25 s apart, while run K used the other four cores. Both were stopped after 38.6 minutes, because run K's codes runs had slowed to about 24 minutes each under the load and would have neared signoff's 30-minute limit. By then the parent had finished all 90 taps runs and started its codes runs, and this commit had finished 68: its taps runs took 56.7 s against 41.7 s (medians), 36 % longer. ngspice's `rusage all` on one taps run of each (tt sample 1 of each clone, run one after the other on the cores that run K left free) traces it to the set-up: subcircuit and parameter expansion 36.8 s against 26.2 s and parsing 24.0 s against 15.4 s, with 31,385 circuit equations against 27,817 and the operating point's own time nearly equal (11.7 s against 10.1 s). The trim's shunt strings are 1,570 more res_high_po segments, each a kit subcircuit of four elements, and every whole-DAC run pays for them. Strings of fewer, narrower pieces with the segment's share of contact head would track over temperature as well with about half the pieces; that was not tried. The whole two-core time is not measured, and the cost row stays on the pending list.

## Layout

Each drawn block has one short Magic Tcl script under layout/, with the placement that its matching needs, its straps and its metal rules, run by `make layout`. Each is DRC-clean in Magic and KLayout and matches its schematic in netgen (run H). The sizes are the bounding boxes that the scripts print.

| Block | Script | Size | What the placement holds |
|---|---|---|---|
| caval_string | layout/caval_string.tcl | 213 um x 373 um | 1,024 units in a 32 x 32 array inside a ring of dummies on vss; the chain runs up column 0, down column 31, up column 1 and so on, so a linear gradient along either axis adds no first-order bow; the 31 jumps between columns drawn with the same resistance (Wiring of the drawn string) |
| caval_filter | layout/caval_filter.tcl | 143.5 um x 857.0 um | Rf as four 834 um segments of 1.41 um poly in a serpentine on a vss guard ring; Cf as 108 MIM units of 30 um x 30 um, bottom plates on vss |
| caval_ota | layout/caval_ota.tcl | 119.5 um x 103.7 um | input pair as ABBA ABBA ABBA ABBA fingers between dummies in one guard ring (its placement written for the model); PMOS mirror M3 M4 M4 M3; M0, tail and output sink from one 4 um / 4 um finger; Miller and bias-filter capacitors on MIM over the devices, the zero resistor beside them |
| caval_bias | layout/caval_bias.tcl | 111.7 um x 36.9 um | 1 : 4 pair as five equal units between dummies, PMOS mirror as three equal units, the degeneration resistor as one serpentine of ten segments, start-up, comparator and latch beside them, the bypass PMOS at the vsw edge |

Every net that carries a start value is labelled in the layout. The notes Drawn post-filter, Drawn buffer and Layout of the bias give each block's placement, ports and the failures met while drawing it.

![caval_string: poly units (red), metal1 straps (blue), metal3 tracks (teal) and metal4 risers (brown)](doc/img/caval_string.png)

![caval_filter: Rf's four segments and the 108 MIM units of Cf](doc/img/caval_filter.png)

![caval_ota: metal3 trunks, finger rows, and the two MIM capacitors](doc/img/caval_ota.png)

![caval_bias: degeneration resistor, beta multiplier and start-up below, comparator and latch above](doc/img/caval_bias.png)

## Design review

The findings of the reviews of the plan, of the tree-well change and of the drawn blocks (G1 to G7), their fixes and the runs that cover them are kept in the Design review document (doc/). Each block's shortest bench at the crossings of the ranges is recorded in Crossings. Design failures met during the work are kept as short notes under doc/notes/, and the CPU-time history of the benches in the note CPU time of the benches.
