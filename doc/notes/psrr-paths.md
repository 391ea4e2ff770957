# Supply rejection by path

Ripple on the 1.8 V rail reaches the output pin through four blocks. The rail filter (caval_rail) passes it to vsw, and vsw drives the code buffers, whose high gate lines couple into the selected path through the tree's switches. The OTA and the bias cell take vdd directly. The psrr bench ties the high code bit to the rail, so the code pin is a fourth path.

The diagnostic benches/diagnostics/psrr_paths.sp writes out the blocks of caval_dac with one supply source for each path, all at the same dc, and runs the ac analysis once with all four sources in phase and once for each source alone. It prints the worst gain to the pin and the frequency of the peak for each run, and each path's gain and phase at the frequency where the total peaks. The total equals the psrr bench's figure, because linearity makes four sources in phase the same as one. You run it with:

```
signoff sim benches/diagnostics/diagnostics.toml psrr_paths --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/psrr_paths
```

The diagnostic simulates every block from its schematic. The psrr bench, run through signoff/caval.toml, takes caval_string from its extracted layout. Both gave the same totals to 0.03 dB.

## Paths before the change

Run build/signoff/psrr_paths on commit 1b64aee (schematic). Gains are in dB from the rail to the pin, with the frequency of each peak.

| Path | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rail filter, vsw and the gate lines | −62.75 at 316 Hz | −63.13 at 282 Hz | −62.71 at 355 Hz |
| OTA vdd | −70.19 at 8.9 kHz | −69.30 at 7.9 kHz | −70.52 at 11.2 kHz |
| Bias vdd | −103.5 at 2.5 kHz | −102.5 at 2.2 kHz | −103.3 at 3.2 kHz |
| Code pin | −148.6 at 6.3 kHz | −148.3 at 5.0 kHz | −148.4 at 7.1 kHz |
| All in phase | −62.15 at 316 Hz | −62.29 at 282 Hz | −62.22 at 355 Hz |

The rail path sets the worst frequency at every corner. Where the total peaks, the rail path is within 7.5 deg of the total's phase and the OTA path is 16 to 19 dB lower. The rail path is flat between the rail filter's corner (3.2 MOhm with 500 pF, near 100 Hz) and the post-filter's corner (0.94 kHz), because the capacitive coupling into the tree rises with frequency as fast as the rail filter falls. Its peak sits near the geometric mean of the two corners, and its level is 2π f_rail C R, where C R is the coupling capacitance times the transfer resistance to the tap (about 1.2 us here). The OTA path shows the f_c/GBW plateau that the architecture expects.

The psrr bench gave 62.155 dB at tt, 62.295 dB at ss_cold and 62.216 dB at ff_hot in the same worktree (run build/signoff/psrr_base, schematic with the extracted string), against 54 dB for the locked row and 66 dB for the stretch row.

## Attempt 1: rail filter corner three times lower

Each of the eight res_high_po segments of caval_rail was lengthened from 430 um to 1,290 um, so the filter is 9.6 MOhm into the same 500 pF and its corner falls to about 33 Hz. The number of segments is kept, so every mismatch draw of the blocks that follow in the netlist is unchanged. The segments need about 0.018 mm² and fit under the filter capacitor beside the reservoir.

Every figure in this table comes from signoff/caval.toml, which takes caval_string from its extracted layout and every other block from its schematic. The rows other than psrr were not rerun on the unchanged rail in this worktree.

| Row | Corner | Attempt 1 | Before | Limit | Run |
|---|---|---|---|---|---|
| psrr | tt | 70.443 dB | 62.155 dB | 54 dB, stretch 66 dB | build/signoff/psrr_attempt1 |
| psrr | ss_cold | 69.525 dB | 62.295 dB | 54 dB, stretch 66 dB | build/signoff/psrr_attempt1 |
| psrr | ff_hot | 70.758 dB | 62.216 dB | 54 dB, stretch 66 dB | build/signoff/psrr_attempt1 |
| phase_margin | ff_hot | 66.494 deg | not run | 55 deg | build/signoff/attempt1_loop_noise |
| phase_margin | ss_cold | 72.508 deg | not run | 55 deg | build/signoff/attempt1_loop_noise |
| noise | ff_hot | 6.693 uV | not run | 12 uV, stretch 8 uV | build/signoff/attempt1_loop_noise |
| noise | ss_cold | 5.297 uV | not run | 12 uV, stretch 8 uV | build/signoff/attempt1_loop_noise |
| startup | every corner, both ramps | 0.8741 V to 0.87466 V | not run | 0.87 V to 0.88 V | build/signoff/attempt1_startup |
| settling | tt | 1.271 ms | not run | 2 ms | build/signoff/c4_settle |
| settling | ss_cold | 1.547 ms | not run | 2 ms | build/signoff/attempt1_settling |
| settling | ff_hot | 1.007 ms | not run | 2 ms | build/signoff/c4_settle |
| rewrite_settling | tt | 1.218 ms, vsw droop 220.2 mV | not run | 2 ms | build/signoff/c4_rewrite |
| rewrite_settling | ss_cold | 1.498 ms, vsw droop 188.7 mV | not run | 2 ms | build/signoff/attempt1_settling |
| rewrite_settling | ff_hot | 0.953 ms, vsw droop 255.5 mV | not run | 2 ms | build/signoff/c4_rewrite |
| function_tt | tt | 0.856 mV | not run | 2.5 mV | build/signoff/attempt1_function_current |
| function | ff_hot | 0.908 mV | not run | 2.5 mV | build/signoff/attempt1_function |
| function | ss_cold | 1.032 mV | not run | 2.5 mV | build/signoff/c4_function2 |
| supply_current | tt | 25.274 uA | not run | 60 uA | build/signoff/attempt1_function_current |

The first function run at ss_cold (build/signoff/c4_function) read 5.51 mV, because its operating point at code 0 failed both kinds of gmin stepping and the run began from a wrong state. With each code bit on its own source the operating point needed dynamic gmin stepping only, and the row read 1.032 mV (build/signoff/c4_function2). The benches now start at code 1023, as the note "Operating points at code 0" explains.

The diagnostic on the changed rail (run build/signoff/psrr_paths_attempt1, schematic) gives these paths.

| Path | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rail filter, vsw and the gate lines | −71.73 at 178 Hz | −72.03 at 158 Hz | −71.77 at 200 Hz |
| OTA vdd | −70.19 at 8.9 kHz | −69.30 at 7.9 kHz | −70.52 at 11.2 kHz |
| All in phase | −70.42 at 11.2 kHz | −69.50 at 11.2 kHz | −70.76 at 501 Hz |

The rail path fell by 9 dB, as the corner ratio predicts, and its peak moved down to the new geometric mean near 170 Hz. The OTA path now sets the worst frequency at tt and ss_cold. It is on its plateau there: at ss_cold it is −69.30 dB at 7.9 kHz and −69.31 dB at 11.2 kHz, where the total peaks. At ff_hot the two paths are within 1.3 dB of each other, and the total peaks at 501 Hz, where the rail path (−72.2 dB) and the OTA path (−78.7 dB, 57 deg apart) add. The bias and code paths are unchanged.

The price is a slower vsw at power-up. The diode of caval_rail still charges vsw to about vdd − Vt, but the last few hundred millivolts now come through a 4.8 ms time constant. At the end of the startup bench, 4 ms after the ramp, vsw is at 1.316 V at ss_cold (vdd 1.62 V), 1.540 V at tt and 1.758 V at ff_hot. The tree still passes the held tap, because its PMOS switches have their gates at vss, and the output is within 0.9 mV of mid-code at every corner. A droop of vsw after a code change also recovers three times more slowly, but its slope, and so what it couples into the tap, is three times smaller.

Attempt 1 reaches 66 dB at every corner, with 3.5 dB to spare at ss_cold, so it was kept in caval_rail and no further attempt was made. A further gain would need the OTA's plateau lowered, which means a higher GBW against the same post-filter corner.
