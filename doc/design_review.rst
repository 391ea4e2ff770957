Design review
=============

Before design work the plan was reviewed against the requirements alone, and each
fault was shown by a concrete failing case worked by hand. A second review of the plan
and the specification added cases S1 to S3. After the first circuit, its own results gave
cases C1 to C5, a review of the plan for the remaining work gave D1 to D5, and a review
by reading of the change that moved the tree's wells gave T1 and T2. Once every row was
built, the results of run E gave E1 to E4 and a review of the plan for closing the
specification gave F1 to F4. A review by reading of the power-up change, before it was
built, gave P1 to P5, and the tub's leakage is L1. A review by reading of the plan for
the work beyond the specification gave G1 to G7. Each finding below
gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Results are from the schematic unless a row says extracted, at the run
named in each row. Run A is `signoff run signoff/caval.toml` in a fresh clone of commit
55a928d (5 jobs, on a machine loaded by other simulations). Run C is the CI run
(`bash .ci/run`) in a fresh clone of commit 50d3cfc (7 jobs on 8 cores). Run D is the CI
run of commit c72be1e, stopped after its startup, function and first model runs, and run E
the CI run of commit 73af0cc, which has the same circuits and benches. Run G is the CI run
(`bash .ci/run`) in a fresh clone of commit ae55dc6 with an empty HOME, 7 jobs on 8 cores.
Run T is the same script under `taskset -c 0,1` with two jobs on commit 0639c47, stopped
after 38 of the 90 taps runs. Run H is the CI run (`bash .ci/run`) in a fresh clone of
commit b5e854c with an empty HOME, 7 jobs on 8 cores, with the buffer, the filter and the
bias drawn and extracted; run H0 is the same script on its parent with the drawn blocks,
commit 6ace296, under `taskset -c 0-5` (6 jobs). Run P is the pair of two-core runs in the
README (Sign-off cost). Run K is the CI run (`bash .ci/run`) in a fresh clone of commit
973b1a1, with the trim, under `taskset -c 4-7` with an empty HOME (4 jobs), run L the CI run of commit 6a1f975
(8 jobs, not finished when this was written), run S the
trim_switches diagnostic of `make diagnostics` on the same commit, and run Q the pair of
two-core runs of that commit and its parent in the README, stopped after 38.6 minutes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - R1
     - At tt and code 512, the tree's gates and n-wells (several pF) sit on the 1.8 V
       rail and load the string at about 205 kOhm, so ripple reaches the output at
       about -42 dB from 2 kHz to 70 kHz, against the 54 dB limit.
     - high
     - The code buffers and the tree's n-wells run from vsw, the output of caval_rail.
       The switches are 1 um wide instead of 2 um, which halves the coupled
       capacitance.
     - psrr bench, one vdd source on every vdd pin. The diagnostic run at tt (make diagnostics on commit e671c29, schematic) gives a worst gain from vdd to the tree output of -12.2 dB with vsw joined to vdd and -61.5 dB with vsw filtered, and -47.0 dB against -67.3 dB at 1 kHz. The psrr bench in the CI run (schematic) gives 61.3 dB at tt, 58.6 dB at ss_cold and 62.2 dB at ff_hot, against 54 dB. The 66 dB stretch row is missed.
   * - R2
     - A 0.35 um ladder follows the poly width corner, so tap[0] moves by -5.6 mV
       at ss_cold and code 0 misses the 2.5 mV function limit.
     - medium
     - Ladder segments are res_high_po 2.85 um wide.
     - taps bench prints tap0_v and tap1024_v at every corner. In the CI run (schematic, 30 samples a corner) tap[0] lies from 0.74999 V to 0.75027 V at tt, 0.74889 V to 0.74918 V at ss_cold and 0.75049 V to 0.75077 V at ff_hot. tap[1024] lies from 0.99992 V to 1.00013 V, 1.00006 V to 1.00027 V and 0.99986 V to 1.00007 V. At ss_cold tap[0] is about 1 mV low because the string's contact heads have no temperature coefficient and the ladder's long segments have almost none of them.
   * - R3
     - A start-up bench of bias, buffer and filter alone needs an ideal source for the
       core, and never simulates vref present before vdd with the rail charging.
     - medium
     - The startup bench runs caval_dac with vref at 1.2 V from t = 0 and code 512
       applied through 1 kOhm, at both ramps.
     - startup rows at three corners and both ramps. In the CI run (schematic) the output 4 ms after the ramp is 0.8744 V at tt, 0.8738 V at ss_cold and 0.8748 V at ff_hot for both ramps, against 0.870 V to 0.880 V.
   * - R4
     - A free-running 40 MHz clock makes each function run last hours.
     - high
     - The clock runs only in bursts of two 25 ns periods around each write and is held
       low while the output settles.
     - function bench on caval, through the routed caval_ctrl. Single runs on commit
       9ca72f2 (schematic, kit cells extracted): 0.86 mV at tt and 1.03 mV at ss_cold
       against 2.5 mV, in 487 s and 387 s a run.
   * - R5
     - The register can wake at any code, up to 1023, which raises the SiPM bias by
       up to 12.5 V until the host writes.
     - medium
     - caval_bias gives ready once its current is established. caval_ctrl holds the
       register cleared while its synchronised ready is low, and the synchroniser
       cleared while rst_n or ready is low.
     - The startup bench runs caval from rest with every flop of caval_ctrl set to one
       at t = 0, ignores a write of 512 on the two edges that raise ready_sync, and
       prints the highest output before the accepted write (row power_on, at most
       tap[0] + 0.5 LSB, both ramps, every corner). In run D (schematic, kit cells
       extracted) the register holds code 0 until the accepted write in all six runs,
       and the output stays below tap[0] in five, from -4.3 LSB (ss_cold, 1 us ramp) to
       -1.5 LSB (ff_hot, 1 ms ramp). At ss_cold with the 1 ms ramp it passes tap[0] by
       70 LSB (17 mV) at the end of the ramp and falls back within 0.7 ms, which E1
       mends. The logic bench runs the same sequence in Icarus, on the RTL and
       on the routed netlist. Runs before that commit had started the startup bench
       with the cells' start values in place (Start values in runs from rest), so
       their ready times of 0.72 us to 0.83 us do not stand; from rest ready rises at
       1.13 us at tt and 1.43 us at ss_cold in the 1 us ramp.
   * - R6
     - With no body port the 1,024 string bodies float or go to a global net.
     - low
     - caval_string and caval_ladder have a vss port that takes every body. Every deck
       sets a nodeset on vsw.
     - taps bench. In the CI run of commit 1180e90 26 of 30 samples at ss_cold needed
       gmin stepping. With the tree's wells on the window's ends (C2), all 90 taps runs
       of run A and of run C converged without it. Closed for the taps; see C2 for
       code 0.
   * - R7
     - About 100 core-minutes of simulation miss the 30-minute aim on two cores.
     - medium
     - None to the design. Benches save only what they measure and the number of runs
       is what the rows need.
     - CPU time of each bench in the CI run, listed in the README. The CI check of
       commit 1180e90 took 61 minutes on 8 cores with 7 jobs and about 386
       CPU-minutes. Run C took 78 minutes on 8 cores with 7 jobs and about 455
       CPU-minutes (C1), which would be 190 to 230 minutes on two cores. Open.
   * - S1
     - 100 kOhm with 200 pF puts the rail corner at 8 kHz, not 20 Hz, so the tree path
       improves only to about -43 dB. A larger resistor cannot carry the switching
       charge, and repeated writes droop vsw until the tree stops conducting at
       ss_cold.
     - high
     - The rail is 3.2 MOhm into a 500 pF MOS reservoir (corner near 100 Hz). The
       switches are half as wide as planned, so a full code change draws about half
       the planned charge, which the reservoir holds to a droop of a few tens of
       millivolts.
     - rewrite bench (own row rewrite_settling): ten full-scale writes 10 us apart at
       every corner, printing the vsw droop and the settling after the last write.
       In the CI run (schematic) the output settles in 1.52 ms at ss_cold and 0.98 ms at ff_hot after the last write, with 76 mV and 103 mV of vsw droop. At tt it settles in 1.24 ms with 92 mV of droop. With the 3 um switches of C2 a single run at ss_cold settles in 1.47 ms with 185 mV of droop.
   * - S2
     - The loop bench drove the buffer's input stiffly. In the DAC the input sees
       several hundred kOhm and the input pair's Cgs, which adds a pole and a zero
       near the crossover.
     - high
     - The loop bench drives the buffer through caval_core, its code buffers and
       rail, and takes the worst margin of codes 0, 512 and 1023.
     - loop bench. In the CI run (schematic) the worst margin is 67.1 deg at tt, 73.4 deg at ss_cold and 63.9 deg at ff_hot, against 55 deg.
   * - S3
     - Writes while ready is still low after power-up are lost, caval has no ready
       output, and ready can rise at the clock edge that loads a code.
     - medium
     - caval_ctrl releases its clear through a two-flop synchroniser, and caval brings
       the synchronised ready out as ready_sync. Writes are accepted only while it is
       high.
     - logic bench (Icarus, self-checking against a reference model, on the RTL and the
       routed netlist): 0 failures in 2,399 checks, with 59 writes on the edge at which
       ready_sync rises, all ignored. The startup bench writes 512 on both edges of the
       burst that raises ready_sync, and the register stays at code 0.
   * - C1
     - The CI check of commit 1180e90 used about 386 CPU-minutes and 61 minutes on 8
       cores. On two cores it would take about 190 minutes, over the 120-minute limit,
       before the drawn string, the model, the logic and its flow are added.
     - high
     - Every whole-DAC run spends 40 s to 60 s building the kit's models for its
       4,100 MOSFETs and 3,100 resistors, which no setting changes, so the cuts go
       into what follows. The operating points converge directly at the three
       corners but one (C2), and the benches' time steps, tolerances and frequency
       grids were cut where each figure moved by under 1 %.
     - Run C (CI of commit 50d3cfc in a fresh clone, 7 jobs on 8 cores, nothing else
       running): about 455 CPU-minutes for both configurations and the two faults,
       taps 144.9 for 90 runs and codes 147.8 for 15 (12.3 to 14.8 minutes a run at
       ss_cold); ten runs passed 10 minutes (codes at ss_cold, rewrite, two noise
       runs). A profile of the taps deck shows that model building grows faster
       than the number of instances with their own model card, and that the
       netlist's form does not move it (CPU time of the benches, Model building).
       Three attempts are recorded there and in the README: bench cuts, netlist
       form, operating points without gmin stepping. Open on signoff/pending.
   * - C2
     - At ss_cold the path from tap 512 to the tree output was 2.85 MOhm (130 kOhm at
       code 0, 1.54 MOhm at code 1023), because both switches of every gate saw up to
       0.9 V of body bias, and every whole-DAC operating point needed gmin stepping.
     - medium
     - The tree's NMOS sit in a deep n-well with their p-well on tap[0], and the PMOS
       n-well and the deep n-well are on tap[1024], so no switch sees more than 0.25 V
       of body bias. The switches are 3 um wide. Each block holds start values for
       its own operating point (rail, bias, buffer, window ends and the tree's upper
       five levels).
     - Tree path diagnostic (make diagnostics, schematic): 5.6, 7.6 and 12.4 kOhm at
       codes 0, 512 and 1023 at tt, 11.4, 67.0 and 163 kOhm at ss_cold, 4.2, 4.8 and
       5.5 kOhm at ff_hot, against 100 kOhm at mid-code and 500 kOhm at the ends.
       In run A all 90 taps runs and the 5 codes runs at tt converged without gmin
       stepping, and so did psrr and noise at the three corners. Code 0 still needed
       it: the transient benches hung their bits from one source through 0 V sources,
       which kept code 0 from converging at every corner, and the buffer's tail started
       at its mid-window value, which kept code 0 from converging at ss_cold. Each bit
       now has its own source, the transient benches start at code 1023, the startup
       bench starts from rest, and the buffer's tail has no start value (note
       "Operating points at code 0"). Run V, signoff sim of single benches at the three
       corners on the circuits of this change (schematic with the extracted string),
       converged without gmin stepping in settle, rewrite, function, startup, and in
       codes and loop at ss_cold. At the crossing ss, -40 C, 1.62 V, res and cap low,
       the loop bench's operating points at code 0 still need it (Crossings). In run C
       every operating point converged directly except code 0 of the codes sweep at
       ss_cold in mismatch sample 1, which needed dynamic gmin stepping. Open.
   * - C3
     - tap[0] fell by about 0.9 mV at ss_cold and by 2.3 mV at the crossing ss, -40 C,
       res low (ladder and string alone), because a string unit has 24 % of its
       resistance in contact heads without temperature coefficient or res corner, and
       the long ladder segments had 0.2 %. With the filter divider and the buffer's
       offset, code 0 would miss the 2.5 mV function limit there.
     - medium
     - The ladder is built from res_high_po segments 2.85 um x 3.1 um, the string
       unit's length, 1,536 below the string and 410 above, so heads and bodies share
       out almost as in a unit.
     - taps bench, run A, 30 samples a corner: tap[0] from 0.74940 V to 0.74978 V at
       ss_cold (0.74889 V to 0.74918 V on the first circuit), 0.74969 V to 0.75007 V at
       tt and 0.75039 V to 0.75076 V at ff_hot. The function bench gives 0.92 mV to
       1.21 mV at the five crossings (make crossings on commit 13c3f94).
   * - C4
     - Rejection of the rail was 58.6 dB at ss_cold, under the 66 dB stretch row.
     - low
     - A diagnostic run with one supply source for each path (rail filter and gate
       lines, buffer, bias, code pin) found that the rail path set the worst frequency
       at every corner, flat between the rail filter's corner near 100 Hz and the
       post-filter's near 1 kHz, with the buffer's plateau 7 to 8 dB below it. The rail
       filter is now 9.6 MOhm (eight res_high_po segments of 1,290 um), so its corner
       is near 33 Hz and the buffer's plateau sets the worst frequency at tt and
       ss_cold.
     - Diagnostic on commit 1b64aee (schematic): paths at tt -62.8 dB (rail), -70.2 dB
       (buffer), -103.5 dB (bias), -148.6 dB (code pin). With the 9.6 MOhm filter (note
       "Supply rejection by path", single runs, schematic with the extracted string):
       psrr 70.4, 69.5 and 70.8 dB at tt, ss_cold and ff_hot, with every other row of
       the DAC met at the three corners. Run C: 70.4, 69.5 and 70.8 dB, and every other
       row met. The stretch row is met.
   * - C5
     - make sim ran 30 taps samples and 5 codes samples, 15 minutes on 8 cores, for a
       first look.
     - low
     - make sim runs every bench once at tt without mismatch (--samples 0). The
       statistics stay in make test.
     - make sim.
   * - D1
     - The chain's jumps between columns carry the string current, and capacitance-only
       extraction cannot show them. Jumps of 1 to 31 pitches on met2 would bow the INL
       by about 0.8 LSB.
     - high
     - Every jump is drawn with the same resistance: about 42 squares of met3 and met4
       with identical via arrays. The layout script prints each jump's squares and
       vias.
     - Jump report of make layout: 41.96 to 42.05 squares a jump, 2.49 Ohm nominal and
       3.69 Ohm at the high wiring corner. The wiring adds at most 0.019 LSB of DNL and
       0.025 LSB of INL (Wiring of the drawn string, section DNL and INL of the wiring). One run with
       resistance extraction at tt, outside CI, put every jump within 0.0001 LSB of the
       others. The model that carries the wiring is not built yet.
   * - D2
     - The string's analog configuration needs a locked limits file of its own.
     - medium
     - The locked caval_string limits are copied unchanged and included by the string's
       configuration.
     - The lock check passes in both configurations. The string's row string_dnl stops
       before it simulates, because the locked row gives no reason for a bench without a
       supply, so it is on the pending list. Single runs at the three corners with 5
       samples meet it on the extracted string (worst 0.029 LSB).
   * - D3
     - The same seed does not give the same string in a block deck of the string alone.
     - high
     - The string's block deck (benches/model/string.sp) keeps the rail, the ten code
       buffers and the ladder before the string, in caval_dac's order, with its sources
       and probes after every cell. The model loads its taps with the tree's measured
       junction currents, which move tap 512 by 39 uV to 154 uV.
     - model bench, which fails unless tap 512 of the block run, loaded by the model's
       tree, equals tap 512 of its whole-DAC run within 1 uV. In run E (3 samples at
       each corner, schematic analog blocks, extracted string) the bound holds in eight
       of nine runs (0.0 uV to 0.90 uV), and the model's worst INL at the 32 codes
       agrees with the transistors' within 0.0008 LSB to 0.0132 LSB against 0.15 LSB.
       At ss_cold in sample 3 tap 512 lies 3.25 uV off, so the run stops and the row
       stands on the pending list, while its INL agrees within 0.0016 LSB. A deck of
       ladder, string and tree gives the whole DAC's taps within 0.01 uV, and the same
       deck solved with another matrix solver moves them by 1.4 uV to 2.4 uV, so the
       1 uV bound sits near the solver's own error (Tap 512 of the string block run
       against the whole DAC).
   * - D4
     - The sign-off count left out the string's configuration, the planted faults, the
       model, the logic and the flow.
     - high
     - One table in the README counts every run of both configurations from measured
       seconds, faults included.
     - The README's table of benches. Run E summed to about 450 CPU-minutes against
       180, with ten runs over 10 minutes. Open, on the pending list as cost.
   * - D5
     - The logic would run in the caval top without junction areas or wire loads, and not
       as routed.
     - medium
     - The flow runs in the build, flow/netlist_to_spice.py writes its routed netlist
       with each net's extracted capacitance (132 fF in all) as its wire load, and the
       54 kit cells are simulated from their own layouts, extracted with junction areas
       (`parasitics = "c"`). A unit test holds the configuration's list of kit cells
       equal to the netlist's.
     - function and startup benches on caval with the routed netlist. Single runs on
       commit 9ca72f2 (schematic analog blocks, extracted kit cells): the function rows
       meet 2.5 mV at tt and ss_cold, and the startup and power_on rows hold at the runs
       named under R5.
   * - T1
     - In the first cut of the well change, the leaf level of caval_tree still passed vsw
       and vss to the cells' new well ports, so half the tree kept the old bodies and its
       n-wells floated.
     - high
     - The leaf level passes nwell, pwell and vss like the other nine.
     - tests/test_netlists.py checks that all 1,023 cells reach nwell, pwell and vss and
       that caval_core ties the wells to tap[1024] and tap[0].
   * - T2
     - With the wells on the window's ends, junction leakage of the tree's diffusions
       flows from tap[1024] into tap[0], about 4 nA at 80 C by hand estimate. It raises
       tap[0], lowers tap[1024] and bows the taps.
     - medium
     - None to the design. The function rows carry it in their 2.5 mV, and the model
       must inject the leakage at the taps and the window ends.
     - taps bench, run A: at ff_hot tap[0] lies from 0.75039 V to 0.75076 V and the INL
       with mismatch reaches 0.49 LSB. Without mismatch the INL is 0.13 LSB at ff_hot
       and 0.18 LSB at the hot crossings, against 0.019 LSB when cold. The tub
       junctions are estimated capacitors, so their own leakage (about 1 nA at 80 C) is
       not simulated.
   * - P1
     - In the first plan of the power-up change, ready followed vsw > vref in operation.
       Ten full-scale writes droop vsw by 189 mV at ss_cold, so a longer train of writes
       would reach the trip, clear the register and drop the output to 0 V.
     - high
     - ready is latched. It rises once the bias core runs, vref is present and vsw has
       passed vref, and it falls only when the core or vref is lost.
     - rewrite bench, which now fails if ready falls during its writes. The release
       diagnostic (make diagnostics) shows vsw never below its release level after
       ready rises, at every corner and ramp.
   * - P2
     - A 10 um / 0.15 um pfet_01v8 bypass across the rail's 9.6 MOhm conducts at
       Vds near zero through its off leakage at ff_hot, which would lower the rail
       filter's corner attenuation.
     - high
     - The bypass is a pfet_01v8_hvt of 1 um / 1 um in caval_bias, which still charges
       the 500 pF reservoir in about 25 us at ss_cold.
     - psrr bench at ff_hot on commit 0a130de (schematic): 70.76 dB, against 70.8 dB
       before the change.
   * - P3
     - An NMOS pair with its gates near 1.2 V and a standard PMOS mirror works only
       above a supply of about 1.4 V to 1.6 V, and its output's low level follows the
       pair's tail. In the first cut the comparator read high at a supply of 0.9 V with
       vsw at 0.63 V at tt and 0.39 V at ff_hot.
     - medium
     - The mirror is lvt, and the comparator compares currents: the copy of the vsw
       side charges cmp against a sink of half the tail, so cmp is pulled to vss
       whenever vsw is below vref or the supply is low.
     - Release diagnostic at the three corners with ramps of 1 us, 1 ms and 20 ms:
       ready rises with vsw between 1.19 V and 1.25 V in every run. The note Release
       level of the power-up hold gives each run.
   * - P4
     - A reference that comes up after the bias would make vsw > vref true at once, and
       the bypass would open with vsw low.
     - medium
     - ready also requires vref above about one threshold (refok, an NMOS against a
       weak pull-up), so a late vref keeps the buffer held and the bypass on.
     - By construction. No startup run with a delayed vref was made. The datasheet
       asks for vref before or with vdd.
   * - P5
     - Every deck that instantiates caval_bias or caval_ota needs the new ports, and the
       new devices move later mismatch draws.
     - medium
     - The bypass sits in caval_bias, after the core in caval_dac, so the rail, the
       code buffers, the ladder and the string keep their draws. The loop bench, the
       rejection diagnostic and the model's block decks take the new ports.
     - Every bench in CI on the changed netlist.
   * - E1
     - At ss_cold with the 1 ms ramp, vsw lags the supply, the code buffers cannot hold
       the tree's gates, and the biased buffer carries a tap near the top of the window
       into the filter. The output passes tap[0] by 17 mV (70 LSB) before any write.
     - high
     - caval_bias holds the buffer off with its output at vss, and bypasses the rail
       filter with an hvt PMOS, until ready latches once the bias runs, vref is present
       and vsw has passed vref (P1 to P5). The startup bench clocks in bursts until
       ready_sync reads high, and fails unless it does before the write.
     - startup bench, row power_on, at both ramps and every corner. Run G: 1.60 to
       5.06 LSB below tap[0] in all six runs (was 69.5 LSB above at ss_cold with the 1 ms
       ramp). Runs with a 10 ms ramp at ss_cold and ff_hot outside CI, with the
       schematic bias, give 2.14 and 1.35 LSB below it (Crossings). With the drawn bias
       the 10 ms ramp at ff_hot fails, with ready latching before the bias is up.
   * - E2
     - The model bench swept the whole DAC through the same 32 codes as the codes bench,
       at the same corner and seed, nine more whole-DAC runs.
     - medium
     - The codes bench is one command bench: the block decks, the model, and one sweep of
       the whole DAC, which gives the added DNL and INL and the model's agreement. The
       model bench is gone, and `make model` runs the codes bench.
     - codes bench, rows dnl_added, inl_added and model_agreement with 5 samples at each
       corner. Run G: added DNL at most 0.00033 LSB and added INL at most 0.0103 LSB, and
       the model agrees with the transistors within 0.0001 to 0.0068 LSB in all 15 runs.
   * - E3
     - CI on two cores took 113.5 minutes of CI's 120 (commit 5f914ba).
     - high
     - The model inside the codes sweep (E2), and the bench levers of CPU time of the
       benches, each shown at tt and ss_cold to move its figure by under 1 %.
     - Run T, `.ci/run` in a fresh clone under `taskset -c 0,1` with two jobs, was
       stopped in its taps runs, and run G gives the minutes of each bench with 7 jobs.
       Both are in the README. Open, on the pending list as cost.
   * - E4
     - Operating points that needed gmin stepping: code 0 of the codes sweep at ss_cold
       in sample 1, the function bench at ff_hot, and the model's buffer block deck at
       ss_cold.
     - low
     - The buffer block deck feeds its input through 10 kOhm from mid-window, as the tree
       does (Buffer block run needed gmin stepping at ss_cold). The other two stay, with
       their causes on the pending list under convergence.
     - Logs of run G: every operating point converges directly, code 0 of the codes sweep
       at ss_cold included, except the function bench's at ff_hot.
   * - F1
     - A guard that stops the model's command voids the added-linearity rows of that run
       too, and tap 512 alone misses a wrong draw about one time in five.
     - high
     - The guard takes the largest difference of the 32 taps of the sweep against the
       model's, at 10 uV, three times the solver's worst seen spread. A trip withholds
       inl_agreement_lsb alone and the command exits 0.
     - tests/test_codes_bench.py: the same draw passes, another draw withholds the
       figure, a garbled file fails. In 20,000 draws that differ, none stayed under
       10 uV (Tap 512 of the string block run against the whole DAC). Run G: the
       largest tap difference is 4.27 uV (ss_cold sample 3), and all 15 runs give
       their figure.
   * - F2
     - Halving run E's CPU-minutes for two jobs does not give the two-core time, and the
       Newton lever of the codes sweep is unproven.
     - high
     - The two-core case is measured, not scaled.
     - Run T, stopped in its taps runs (README).
   * - F3
     - A hold released too early fails slow ramps, and one released late stops the
       startup bench's first burst.
     - high
     - The release level comes from a dc run of vsw at ss_cold (Release level of the
       power-up hold): with the supply up, the tree stays within 0.46 LSB of tap[0] at
       code 0 from vsw = 0.95 V up, and the hold releases at vsw of 1.19 V to 1.25 V.
       The startup bench polls in bursts until ready_sync reads high.
     - Release diagnostic at three corners and three ramps, and the startup runs of E1.
       In run G ready rises 4.7 us to 26 us after a 1 us ramp and 0.66 ms to 0.90 ms into
       a 1 ms ramp, before the first burst in every run.
   * - F4
     - After the fold no affordable fault moves a figure of the model.
     - medium
     - A row of the project's own, model_offset (codes.offset_mv within 2.5 mV at tt
       without mismatch), and the ladder fault aimed at it.
     - Run G: model_offset is -0.64 mV, and the ladder fault fails it at -107.8 mV while
       every other codes row holds. The fault costs one codes run (7.4 CPU-minutes).
   * - L1
     - The tree's p-well to deep n-well junctions are simulated as capacitors, so their
       leakage from tap[1024] into tap[0] is in no figure, because the kit's pw2dn model
       does not balance its current in ngspice (one diode between sources at 0.75 V and
       1.0 V at tt draws 0.25 pA from the cathode's source and exactly zero from the
       anode's).
     - low
     - The model carries the tub's leakage as an estimate from the kit's junction
       parameters (js, jsw, xti, eg) over an estimated 9,207 um² and 6,138 um of tub:
       0.12 pA at 27 C and 0.098 nA at 80 C. It moves only the window's ends, by about
       +15 uV and -4 uV at 80 C, and bows nothing. The datasheet says it is an estimate.
     - tests/test_model_tub.py, and the codes bench's tub figures.
   * - G1
     - With a second channel on its own rail and only a second ibias output, ready rises
       at 7.8 ms of a 10 ms ramp at ss_cold while the second rail still lags vdd by about
       0.7 V, so the second tree passes a tap about 220 mV above tap[0] for about 2 ms
       (estimate), 6.6 V to 11 V at the SiPM.
     - high
     - Every rail gets its own bypass and vsw comparator, and ready and every hold wait
       for every vsw.
     - Belongs to the second channel, which is not built. Its test is power-up of both
       channels at ss_cold with ramps of 10 ms and 20 ms as well as CI's.
   * - G2
     - A switch in series with the ladder's top section carries its 1 uA with about 1 V of
       drive, and a 20 um PMOS spreads by about 2.3 kOhm over the corners, 8 LSB at
       tap[1024] (estimate).
     - high
     - Each trim bit shunts its own portion of the ladder through a string of the ladder's
       own segments and a switch, so that a switch's resistance enters scaled by
       (P / (P + Rx))^2: 1/25 for the bottom word's NMOS (4 um, at the vss end), 1/49 and
       1/196 for the top word's PMOS (40 um and 16 um, from vref, in n-wells on vref).
       The shunt strings were first 0.35 um poly, which moved each step by 2 % to 3 %
       between corners (note: Trim shunts in narrow poly).
     - The trim_switches diagnostic (make diagnostics, run S: commit 973b1a1, ladder and
       string alone, schematic, no mismatch) reads both ends at words 0 and 127 of each
       word, at the reset words and at two pairs between, against the ends that ideal
       switches would give. Across tt, ss_cold and ff_hot a fixed pair of words moves by
       at most 0.077 LSB (code 0 at bottom 0 and top 127), against 0.1 LSB; the figures
       hold the leakage replicas' own current, which this bench has no tree to cancel.
   * - G3
     - Trimmed rows that search the words again at each corner cannot see the span's
       drift from 27 C to 80 C, about 3 LSB at code 1023 (estimate).
     - high
     - The codes bench finds the words at 27 C and 1.8 V and reads codes 0 and 1023 at the
       corner's own temperature and supply with the same words, in the same ngspice run.
       The drift was real: the tree's floating nodes pass about 2 nA from tap[1024] into
       tap[0] at ff and 80 C, and words found at 27 C left code 0 1.90 LSB high and the
       span 2.20 LSB short at ff_hot (note: Trimmed window at ff_hot). The ladder now
       returns that current with junction replicas of the tree's devices on hi and lo.
     - Rows trimmed_offset and trimmed_span (project's own, within 0.5 LSB, 5 samples at
       each corner). In the 14 codes runs of run L (CI of commit 6a1f975) that had finished
       when this was written, the trimmed offset lies within -0.07 to +0.05 LSB at tt, -0.01
       to +0.12 LSB at ff_hot and -0.72 to -0.30 LSB at ss_cold, and the span within -0.06 to
       +0.18 LSB; two ss_cold samples miss the offset row, which stands on the pending list
       (note: Trimmed offset at ss_cold with mismatch).
   * - G4
     - With vref fixed each trim section moves both window ends, so a word set from the
       offset alone shrinks the span by up to 8 LSB.
     - medium
     - The two words are solved together: three probes (the reset words and each word 32
       counts up) measure the 2 x 2 steps, and up to two Newton steps from the best trial
       follow, each rounded to the neighbour that the measured steps predict best. The
       ranges (bottom 62 counts down and 65 up at 0.4 unit a count, top 49 down and 78 up
       at 2/7 unit a count) cover the worst offset and span of run H's samples together,
       -18 to +11 units of the bottom and -16 to +6 of the top, with margin.
     - In runs K and L the search ended within 0.07 LSB of both targets at 27 C in every sample,
       after three probes and one or two Newton steps, with the words inside their ranges
       (bottom 69 to 113, top 62 to 81). Unit tests run the search on a synthetic ladder with
       known steps in both orders of its trials, with the steps doubled and with a word's
       sign reversed, against the best of all 16,384 pairs.
   * - G5
     - Two-channel runs hold about 5 GB each, so two among seven single-channel runs pass
       the machine's 23 GB, and their power-up runs add about 57 CPU-minutes at two jobs
       (estimate).
     - high
     - The two-channel rows go in a configuration of their own, run at a job count set from
       its measured peak memory, and each addition is measured for its CI time.
     - Belongs to the second channel, which is not built. Its test is the two-core CI
       with that configuration in it.
   * - G6
     - A Magic extraction keeps no .nodeset, so a drawn bias, buffer or rail loses its start
       values, and without the bias comparator's the ff_hot codes samples once needed gmin
       stepping at every point.
     - medium
     - The start values of caval_bias, caval_ota and caval_rail moved out of the
       schematics into the benches' includes (start_dac, start_caval, start_blocks and
       start_rail), on nets that each layout labels. A unit test holds the three
       hierarchies to the same values, every start value cleared in the runs from rest,
       and no drawn cell's netlist holding one.
     - Covered by the CI logs. In run H0, with the start values as fixed drops from vdd, every
       operating point at ss_cold needed gmin stepping, and ota_loop at every corner (note:
       Start values of the drawn bias and buffer at ss_cold). With the start values following
       the supply (commit f84ca15), run H converged directly in every operating point but
       these: the codes bench's buffer block deck in tt sample 4 and ss_cold sample 3 (all 17
       points), one point of the whole-DAC sweep in ss_cold samples 3 to 5, and the function
       bench at ff_hot, as in run G. Every row was met. The cases stand on the pending list
       under convergence, with the bias's latch nodes, labelled but without start values, as
       the likely cause; that was not tried. The unit tests of the start values pass.
   * - G7
     - The Makefile ran seven signoff jobs whatever the machine, so a two-core machine
       would run seven whole-DAC runs on two cores, stretch each about 3.5 times, and take
       the slowest codes runs past signoff's 30-minute limit.
     - high
     - `make test` takes its job count from the cores that nproc reports (which follows
       taskset) and from memory at 4 GB a whole-DAC run (3 GB until the runs grew to 3.7 GB;
       note Slow operating points and out-of-memory runs), and `make jobs` prints it.
       A unit test holds two cores to two jobs and one core to one.
     - Covered by run P (README, Sign-off cost): the two-core CI of commit b5e854c (2 jobs)
       beside its parent fd47e6a (7 jobs), started together on two cores each and stopped
       after 78 minutes. The taps bench, which the drawn blocks do not enter, finished in
       29.3 minutes against 58.3 (36 s against 257 s a run), and this commit had finished 15
       of its 16 codes runs when the parent had finished none. Neither run reached its end,
       so the 100-minute two-core target stays on the pending list (cost). `make jobs` printed
       7 on this 8-core machine (6 since the 4 GB figure) and 2 under `taskset -c 0,1`.
