# CPU time of the benches

The whole sign-off must fit in 150 CPU-minutes with no run over 10 minutes. Every whole-DAC run spends about 40 s building the kit's models before it solves anything, so the benches were cut where they solve: operating points that needed gmin or source stepping, operating points solved twice, and time steps and frequency grids finer than the figures need. Each deck was run before and after the change on the same schematic at tt and at ss_cold, and a figure may move by less than 1 % of its value. The one exception, the added DNL at tt, sits at the solver's noise and is discussed under codes.

The seconds are per ngspice run, from its run folder (run.sp written to run.log written), without mismatch (`signoff sim ... --samples 0 -j 1`). They were measured on a shared 8-core machine whose load changed during the work, so two runs of the same deck can differ by a factor of 1.5. The folders are build/signoff/BENCH-old-CORNER for the deck before and build/signoff/BENCH-new-CORNER for the deck after.

## Operating points

Three findings apply to every whole-DAC bench.

- From the shared nodesets alone, codes 0, 63 and 64 needed dynamic gmin stepping at tt (about 660 Newton iterations against 20 to 50), and at reltol 1e-5 code 0 needed source stepping after both kinds of gmin stepping had failed. The loop bench, which had only the vsw nodeset, needed gmin stepping in all nine of its operating points. Nodesets of the tree output, the buffer output and the filter output at mid-window (0.875 V) remove this at tt. They are now held in caval_dac itself, and the loop bench sets the same three under its own node names.
- Every analysis after the first in a run costs about 5 s before its first iteration, whatever its size, so 32 separate `op` commands pay it 31 times.
- A transient solves its own operating point. Where a bench ran an `op` before the transient only to check the bias, the check now reads the transient's first point, which is the same operating point.

On the previous circuits, every whole-DAC operating point at ss_cold needed dynamic gmin stepping. Code 512 took 1,173 iterations there with or without the new nodesets, and raising itl1 to 400 only added 300 failed iterations before the same gmin stepping (build/signoff/diagA-ss and diagB-ss). The weak tree switches at ss_cold were the cause, which the change of the tree's wells addressed (see the note on them).

The source stepping at tt also left the rewrite bench's transient drifting before its first write, which is described in its own note.

## codes

The 32 operating points are now one `dc` sweep of a position source, whose B sources turn the position into the ten code bits, so the analysis setup is paid once. In the HSPICE mode that signoff's start-up file sets, each sweep point is solved afresh from the nodesets like a separate `op`, so no point depends on the one before. At every point the bench checks the bits against the code as well as the bias.

Starting up to 125 mV from the solution, Newton stopped up to 1.7 uV short of the converged output at reltol 1e-6 (code 1023, codes-new-tt). The bench therefore solves to reltol 1e-7 and vntol 1e-7. Its outputs then agree with a run at reltol 1e-8 and vntol 1e-8 within 0.16 uV, and the outputs before the change agree with that run within 0.14 uV. Outputs before and after differ by at most 0.19 uV, taps by at most 0.005 uV.

| Run at tt | s a run | dnl_added_lsb | inl_added_lsb | offset_mv | gain_error_pct |
|---|---|---|---|---|---|
| before, 32 op at reltol 1e-6 (codes-old-tt) | 315 | 9.65e-05 | 0.0050418 | -0.50439 | -0.078181 |
| after, sweep at 1e-7 (codes-new2-tt) | 160 | 6.49e-04 | 0.0051052 | -0.50446 | -0.078169 |
| sweep at 1e-8 (codes-tol8-tt) | 174 | 2.09e-05 | 0.0051052 | -0.50446 | -0.078169 |

The added INL moves by 1.3 %, which is 0.015 uV, and the offset and gain error by less than 0.02 %. The added DNL at tt is 5 to 160 nV in all three runs. That is the solver's noise, which no run resolves to 1 %, and it is a thousandth of the 0.1 LSB limit.

At ss_cold the sweep was not compared before and after, because the previous circuits needed gmin stepping at every point there and a run took about 30 minutes. On the present circuits the ss_cold runs of the sweep take over 10 minutes on a loaded machine, because code 0 still needs gmin stepping there.

## settle

The maximum step went from 2 us to 20 us, and the separate operating point was dropped. The last point outside the band is read on a 1 us grid, interpolated linearly between the solver's points, where before it was read on the solver's own points, at most 2 us apart.

| Corner | s a run before | s a run after | settle_ms before | settle_ms after | Change |
|---|---|---|---|---|---|
| tt | 690 | 163 | 1.26894 | 1.27 | +0.08 % |
| ss_cold | 544 | 194 | 1.54844 | 1.548 | -0.03 % |

## rewrite

The same changes as in settle. The ten writes take steps of nanoseconds whatever the limit, and they set the run time. Steps of 2 us and of 20 us give the same droop at tt, 88.5966 mV and 88.5967 mV (rprobe2-tt and rprobe20-tt).

| Corner | s a run before | s a run after | settle_ms before | settle_ms after | vsw_droop_mv before | vsw_droop_mv after |
|---|---|---|---|---|---|---|
| tt | 754 | 539 | 1.23511 | 1.238 | 91.8038 | 88.5967 |
| ss_cold | 744 | 572 | 1.51703 | 1.516 | 75.5072 | 75.5071 |

The settling time moves by 0.2 % at tt and by 0.07 % at ss_cold. At ss_cold the droop does not move. At tt it moves by 3.5 %, because the run before drifted from its source-stepped operating point (see the note on the rail droop). The run after at ss_cold is rewrite-new-ss3.

## loop

The nine operating points (three explicit and two in each pair of ac analyses) start from nodesets as in the whole-DAC benches, and the grid went from 20 points a decade up to 1 GHz to 10 points a decade up to 100 MHz. The crossing lies near 3 MHz at tt and between 1.3 and 1.9 MHz at ss_cold.

| Corner | s a run before | s a run after | pm_deg before | pm_deg after | Change |
|---|---|---|---|---|---|
| tt | 311 | 117 | 67.0505 | 67.0471 | -0.005 % |
| ss_cold | 466 | 468 | 73.4166 | 73.4286 | +0.016 % |

## noise

10 points a decade instead of 20, from 1 Hz to 10 MHz as before, and the shared nodesets. density_1hz_nv is the first point of the grid and did not move at either corner.

| Corner | s a run before | s a run after | vn_uv before | vn_uv after | Change |
|---|---|---|---|---|---|
| tt | 456 | 262 | 6.02639 | 6.02242 | -0.07 % |
| ss_cold | 567 | 778 | 7.75972 | 7.75396 | -0.07 % |

The ss_cold run after the change ran on a heavily loaded machine. Its two operating points are the same gmin-stepped solutions as before, on the Sparse solver that .noise needs, and its grid has half the points.

## function

The maximum step went from 5 us to 20 us, and the separate operating point was dropped. Each output is read 2.4 ms after its write, when the output has settled.

| Corner | s a run before | s a run after | error_mv before | error_mv after | Change |
|---|---|---|---|---|---|
| tt | 234 | 85 | 0.69162 | 0.69122 | -0.06 % |
| ss_cold | 271 | 169 | 1.5831 | 1.5831 | 0 |

## startup

The fast ramp (1 us) runs with 20 us steps instead of 5 us. The slow ramp (1 ms) keeps 5 us steps, because with 20 us steps ready_us moved from 617.45 us to 604.855 us (-2.0 %) at ss_cold, while vout_v stayed at 0.873781 V. The bench has no separate operating point.

| Corner, ramp | s a run before | s a run after | vout_v before | vout_v after | ready_us before | ready_us after |
|---|---|---|---|---|---|---|
| tt, 1 us | 190 | 131 | 0.87444 | 0.87444 | 1.12999 | 1.12999 |
| tt, 1 ms | 220 | 202 | 0.87444 | 0.87444 | 500.003 | 500.003 |
| ss_cold, 1 us | 199 | 156 | 0.87378 | 0.87378 | 1.42662 | 1.42662 |
| ss_cold, 1 ms | 213 | unchanged | 0.873781 | unchanged | 617.45 | unchanged |

The runs after are startup-new2-tt and startup-new-ss (its fast ramp). The slow ramp at ss_cold runs the deck before the change.

## psrr and current

psrr keeps its grid, because its figure is the worst point of the sweep. Both benches take the shared nodesets, and current drops its separate operating point, since it checks the bias over the whole transient.

| Bench, corner | s a run before | s a run after | Figure before | Figure after |
|---|---|---|---|---|
| psrr, tt | 55 | 51 | 61.2502 dB | 61.2501 dB |
| psrr, ss_cold | 116 | 139 | 58.643 dB | 58.643 dB |
| current, tt | 60 | 61 | 25.2781 uA | 25.2783 uA |

## Merging rewrite into settle

A run of rewrite costs about 540 s at tt after the change, nearly all of it in the ten writes, and a run of settle about 160 s. As the second half of settle, the writes would make one run of about 650 s at tt on this machine, over the 10 minutes, so the two benches stay separate.

## Model building

The time before the first iteration was profiled on the taps deck at tt (`perf record` on `ngspice -b` with signoff's start-up file, schematic with the extracted string). More than half of the samples fall in string comparisons inside ngspice's set-up. The time grows faster than the number of kit instances that carry their own model card, which is every MOSFET and every res_high_po. Repeats of the same deck on this machine differed by up to 1.5 times, so each variant was run beside the full deck.

| Deck at tt | Expansion s |
|---|---|
| taps deck as signed off (4,100 MOSFETs, 1,156 string units, 1,946 ladder segments) | 37 to 58 |
| without the ladder | 28 to 35 |
| without the string | 34 to 41 |
| without ladder and string | 23 |
| without the tree | 2.7 |
| 4,000 kit MOSFETs alone, top level (2,000 n and 2,000 p) | 14 to 17 |

Numeric junction areas in place of the schematic's expressions, the tree and the core flattened into the deck, and the tree placed before the resistors each moved the time by less than the scatter between repeats. The ladder's 1,946 segments of the unit's length (Design review, case C3) cost about 20 s of every whole-DAC run. Fewer segments would need narrower ones, whose width bias does not follow the string's over the res corners, or longer ones, which lose the head-to-body ratio that case C3 restored, so the ladder stays.

## Two-core levers

CI must finish on two cores in at most 100 minutes. The benches below were timed where their CPU goes, from each ngspice run's log and its CPU seconds read from /proc at every new log line. Each pair of decks, before and after, ran side by side as the two jobs of one `signoff sim ... -j 2 --samples 0` at one corner, so that both saw the same load. The machine carried five to seven other ngspice runs at the time, so the seconds are higher than on an idle two-core machine, but the two decks of a pair are comparable. The folders are build/signoff/cost-BENCH-CORNER, with the deck before under spec/BENCH_old. The noise runs before and after ran as separate pairs (cost-noise-old and cost-noise-new), with tt and ss_cold side by side. Every run is on the schematic, except function, whose standard cells exist only as extracted layouts, so its runs use the drawn string too.

### Where the time goes

A whole-DAC run spends about 55 s on this load before its first analysis. Every analysis after that pays about 11 s before its first iteration and 10 s to 15 s for its operating point with KLU, while an ac sweep of 71 points adds only about 2 s. On the Sparse solver that .noise needs, the operating point takes about 150 s to 200 s, and the 71 noise points about 55 s. A transient's time is set by the steps around the writes and the clock bursts more than by its step limit.

### noise

The separate `op` solved the whole DAC on the Sparse solver before the noise analysis solved it again. The checks now read the noise analysis's own operating point, which `.options keepopinfo` keeps as a plot (op1), and the grid went from 10 to 5 points a decade, still from 1 Hz to 10 MHz. The bias and output checks print the same values as before, and density_1hz_nv, the first point of the grid, does not move.

| Corner | s a run before | s a run after | vn_uv before | vn_uv after | Change |
|---|---|---|---|---|---|
| tt | 465 | 241 | 5.96901 | 5.95336 | -0.26 % |
| ss_cold | 470 | 244 | 5.29391 | 5.28068 | -0.25 % |

About 200 s of the saving is the dropped operating point and about 27 s the coarser grid.

### loop

Each code ran an `op` for the checks and then two ac analyses, each of which solves its own operating point, so nine operating points and nine analysis set-ups in all. The checks now read the first ac analysis's operating point (keepopinfo), which leaves six. The grid stays at 10 points a decade from 10 Hz to 100 MHz, because its 71 points cost about 2 s an analysis. Every crossing, margin and check line is the same to the printed digit.

| Corner | s a run before | s a run after | pm_deg before | pm_deg after |
|---|---|---|---|---|
| tt | 257 | 194 | 73.6418 | 73.6418 |
| ss_cold | 291 | 205 | 72.5484 | 72.5484 |

The planted Miller capacitor fault reruns this bench at three corners, so it saves there too.

### psrr

As in loop, the checks read the ac analysis's own operating point (keepopinfo) in place of a separate `op`. The grid stays at 20 points a decade, because the figure is the worst point of the sweep. The figure and the check lines are the same to the printed digit.

| Corner | s a run before | s a run after | psrr_db before | psrr_db after |
|---|---|---|---|---|
| tt | 87 | 65 | 70.4193 | 70.4193 |
| ss_cold | 93 | 68 | 69.5038 | 69.5038 |

### function

The step limit between the bursts went from 20 us to 50 us. At tt the error moved from 0.86152 mV to 0.86032 mV (-0.14 %), but the run fell only from 521 s to 499 s, of which about 115 s is set-up and 45 s the operating point. The steps around the three bursts set the transient's time, so the change was not kept, and it was not run at ss_cold.

### settle

The step limit in the filter's tail went from 20 us to 50 us. The run takes about 145 fewer time points (725 to 579 at tt, 769 to 623 at ss_cold), and both directions settle 5 us to 6 us earlier on the 1 us grid.

| Corner | s a run before | s a run after | settle_ms before | settle_ms after | Change |
|---|---|---|---|---|---|
| tt | 180 | 166 | 1.27 | 1.264 | -0.47 % |
| ss_cold | 187 | 173 | 1.547 | 1.541 | -0.39 % |

About 60 s of each run is set-up and the operating point, so the transient itself fell by about 15 %.

### rewrite and current

The same 50 us step limit in the tail of rewrite, and a 10 us limit in the 200 us transient of current, were written but not run before and after at both corners, so neither was kept. Rewrite's time is in its ten writes (see rewrite above), where the limit does not bind, and current runs once in CI.

### startup

The slow ramp's step limit went from 5 us to 20 us, the fast ramp's value (startup bench with the power-up hold, 1 ms ramp, schematic, commit 01c90c4 against the same deck with the one limit changed). vout_v moved by under 0.001 % at both corners, but early_out_lsb moved from -3.7845 to -3.7256 LSB at ss_cold (1.6 %), and at tt ready rose at 500 us instead of 763 us, because the coarse steps let the comparator's output read high in the moment the bias core started. The race it showed was mended in the circuit (Release level of the power-up hold). With the mend, the same 20 us limit at tt gave ready at 763.7 us and early_out_lsb -2.1565 against -2.1594 with 5 us (0.13 %), but it was not run again at ss_cold, so the limit stays at 5 us.

### Seconds a run after the changes

These are the runs after each kept change, at two jobs on the loaded machine described above. On an idle two-core machine they are lower by the same factor as the rest of CI.

| Bench | s a run at tt | s a run at ss_cold | Runs in CI |
|---|---|---|---|
| noise | 241 | 244 | 3 |
| loop | 194 | 205 | 3, and 3 in the Miller capacitor fault |
| settle | 166 | 173 | 3 |
| psrr | 65 | 68 | 3 |
| function (unchanged) | 521 | not run | 3 |

Rewrite and current were not timed here.

## Run G and run T (commit ae55dc6 and 0639c47, before the buffer, filter and bias were drawn)

This section held the README's account of the CI time of the version before the drawn blocks; it moved here when the README became a user guide.

The CPU times of run G are the sum of each run's duration (one ngspice thread a run), from its run folders. signoff/caval.toml took 394.8 CPU-minutes in its benches (61 minutes of wall time for its rows): taps 102.2, codes 141.0, startup 56.9, rewrite 33.0, function 23.8, noise 13.2, loop 11.0, settle 9.2, psrr 3.4, current 1.1. Its three planted faults took 16.4 CPU-minutes (the Miller capacitor fault reruns the loop bench at three corners, 9.0 minutes; the ladder fault one codes run at tt, 7.4; the logic fault the logic bench, 1 s), signoff/caval_string.toml 1.6 CPU-minutes in its string runs and about 2 minutes of DRC, LVS and extraction, and the flow in the build about 1.3, so the whole sign-off came to about 414 CPU-minutes. Run G took 72.7 minutes in all (4,364 s), with 7 jobs on 8 cores.

Run T, `.ci/run` under `taskset -c 0,1` with two jobs, took 17 minutes for 38 of the 90 taps runs, 56 s a run once the first runs were past, against 30 s a run in the two-core measurement of commit 5f914ba, so the machine ran about 1.9 times slower that day, and the run would have outlasted the session. It was stopped there. An estimate, not a measurement, scaled run G's bench CPU time by the ratio of seven jobs to two on that machine (taps 75 s against 56 s a run) and by the ratio of wall time to bench CPU time of the 5f914ba measurement (104 minutes for 194 CPU-minutes). It gave about 170 minutes on two cores of that machine as it ran that day, and about 90 minutes, faults and build included, on the machine of the 5f914ba measurement. The levers named then were the window ladder's 1,946 segments (about 20 s of set-up in every whole-DAC run), fewer Newton iterations a code in the codes sweep (unproven), and the startup bench's 5 us steps in the 1 ms ramp.

## Run H (commit b5e854c, buffer, filter and bias drawn)

Run H is `bash .ci/run` in a fresh clone with an empty HOME, 7 jobs on 8 cores, with nothing else running. Its CPU times are the sums of each run's duration from its run folders (the README's Benches table): taps 59.0, codes 89.0, startup 34.6, rewrite 21.0, function 15.5, noise 7.0, loop 6.8, settle 4.6, psrr 1.7, current 0.8, so 240.0 CPU-minutes of caval.toml's benches, against 394.8 in run G. The two runs were on different days, and machines differ by up to three times from one day to the next, so the two totals are not a measurement of any change. The planted faults of caval.toml took 294 s of wall time, and run H took 46 minutes in all.

Run H0, the same script on commit 6ace296 under `taskset -c 0-5` (6 jobs) while the cost bench and the dip runs used the other two cores, took 2,938 s for caval.toml's rows. Its planted Miller capacitor fault could not be applied, because the fault patched the buffer's schematic and the change of RZ had moved the patch's context; it would also no longer have been caught, because the whole DAC simulates the buffer from its layout. The fault was moved to the layout script (the zero resistor drawn a tenth of its length).

## Run P: two cores, side by side with the parent (commit b5e854c against fd47e6a)

`.ci/run` in two fresh clones beside the shared lock, this commit under `taskset -c 0,1` and fd47e6a under `taskset -c 2,3`, 20 s apart (the apt-get steps share a lock), with an empty HOME and no SIGNOFF_JOBS, so 2 jobs against the parent's fixed 7, and a 16 GB swap file that no reading found in use. Both were stopped after 78 minutes, when neither had ended. The times below are read from the run folders (first file written to last) against each run's start.

| Bench | fd47e6a, 7 jobs | b5e854c, 2 jobs |
|---|---|---|
| first bench run started | 1.8 min | 1.9 min |
| taps, 90 runs | all finished at 58.3 min, 257 s a run, 385.9 run-minutes | all finished at 29.3 min, 36 s a run, 54.1 run-minutes |
| codes | 7 started from about 58 min, none finished | 15 finished by 72.9 min, 334 s a run |
| psrr | not started | 3 finished by 71.1 min, 47 s a run |
| noise | not started | 3 finished by 77.6 min, 191 s a run |
| settle | not started | 1 of 3 finished by 78.0 min |
