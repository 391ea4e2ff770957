# Error and noise model

This page is written by caval_model/report.py, which `make model` runs after the codes bench. Every figure on it comes from the model, the Python package caval_model, whose parameters come from the block runs of the codes bench. Run H is the CI run (`bash .ci/run`) in a fresh clone of commit b5e854c, with an empty HOME, 7 jobs on 8 cores; its codes bench at tt, ss_cold and ff_hot with mismatch samples 1 to 5 is in build/signoff/caval of that clone. The block runs hold caval_string, caval_ota, caval_filter and caval_bias extracted from their layouts and the schematics of every other cell. Where a table gives one sample, its parameters are those of sample 1 of the codes bench at that corner (folder named in the last column).

The model follows the datasheet's transfer function. The string's taps come from the unit values and the ladder's ends. The tree draws its junction currents from every tap, in proportion to the diffusions that each tap reaches through conducting switches, and feeds them from its n-well on tap 1024 to its p-well on tap 0. The selected tap passes the tree's path resistance, the buffer adds its measured offset and gain, and R_f divides against the pin's 1 GOhm. The tub's leakage from the deep n-well on tap 1024 into the p-well on tap 0 is added as an estimate (below). Noise densities of the string's Thevenin resistance, the tree path and the buffer pass the filter, and R_f adds its own kT/C on the filter and pin capacitance.

## Parameters from the block runs

| Corner | Unit, Ohm | Unit sigma, % | Thevenin at 512, kOhm | Path at 512, kOhm | Tree's n-well current, nA | Tap shift by the tree, worst, uV | Tub leakage, estimate, nA | Buffer offset, mV | R_f, kOhm | C on the pin, pF | Buffer white, nV/rtHz | Buffer flicker at 1 Hz, nV/rtHz | Noise block run at the pin, run and model, uV | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 248.4 | 0.718 | 241 | 7.6 | 0.523 | 110 | 0.00012 | -0.272 | 770 | 225.9 | 19.9 | 1159 | 5.36, 5.30 | build/signoff/caval/spec/codes/tt_sample_1 |
| ss_cold | 275.4 | 0.724 | 267 | 67.4 | 0.516 | 120 | 3.4e-10 | -0.399 | 845 | 249.9 | 19.7 | 1150 | 4.75, 4.70 | build/signoff/caval/spec/codes/ss_cold_sample_1 |
| ff_hot | 218.4 | 0.717 | 212 | 4.8 | 2.616 | 502 | 0.098 | -0.194 | 681 | 203.1 | 18.6 | 1196 | 5.98, 5.89 | build/signoff/caval/spec/codes/ff_hot_sample_1 |

The tree's n-well current is what its junctions draw from tap 1024 at code 512 and return to tap 0 through the taps. At 27 C and below it is set by the simulator's minimum junction conductance (1 pS), which the whole-DAC runs hold as well, and at ff_hot by the junctions themselves. The noise block run drives the buffer from a noiseless source, and the model of the same circuit (the buffer's fitted densities through the filter, and R_f's own noise) is set beside it.

The tub's leakage is an estimate, not simulated. The kit's pw2dn diode model breaks current balance in ngspice, so the whole-DAC runs hold the tub as capacitors only. The model takes the diode's saturation currents and temperature law from the kit's card over an estimated tub of 9,207 um2 and 6,138 um of edge (9 um2 and 6 um in each of the 1,023 cells, as caval_mux2 carries its capacitors), reverse biased by the window. The current bypasses the string, so it moves the window's ends and bows no tap. It is added to the offset and gain below, and left out where the model is compared with the transistors.

## Model against the transistors

The codes bench prints these figures in each run. The transistors' INL is that of the whole DAC's output at the 32 codes of its sweep, the model's that of its own output at the same codes, both with the endpoint fit over those codes. The tree's loading is what the model adds to the string block run's taps. The model's taps, so loaded, are compared with the whole DAC's at the 32 codes, and the bench withholds the difference of INL where one lies more than 10 uV away, because the string block run then drew other units. The row model_agreement holds the difference to 0.15 LSB.

| Corner | Sample | Model INL, LSB | Transistor INL, LSB | Difference, LSB | String alone, LSB | Tree's loading on the taps, worst, uV | Taps against the whole DAC, worst, uV | Run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.1152 | 0.1149 | 0.0004 | 0.1370 | 110.1 | 0.80 | build/signoff/caval/spec/codes/tt_sample_1 |
| tt | 2 | 0.2407 | 0.2418 | 0.0011 | 0.2286 | 110.1 | 0.90 | build/signoff/caval/spec/codes/tt_sample_2 |
| tt | 3 | 0.1504 | 0.1518 | 0.0014 | 0.1331 | 110.1 | 0.46 | build/signoff/caval/spec/codes/tt_sample_3 |
| tt | 4 | 0.1498 | 0.1520 | 0.0022 | 0.1573 | 110.0 | 0.39 | build/signoff/caval/spec/codes/tt_sample_4 |
| tt | 5 | 0.1347 | 0.1326 | 0.0021 | 0.1131 | 110.1 | 0.52 | build/signoff/caval/spec/codes/tt_sample_5 |
| ss_cold | 1 | 0.1092 | 0.1083 | 0.0008 | 0.1379 | 120.4 | 1.05 | build/signoff/caval/spec/codes/ss_cold_sample_1 |
| ss_cold | 2 | 0.2337 | 0.2355 | 0.0019 | 0.2303 | 120.4 | 0.58 | build/signoff/caval/spec/codes/ss_cold_sample_2 |
| ss_cold | 3 | 0.1547 | 0.1593 | 0.0047 | 0.1334 | 120.4 | 4.27 | build/signoff/caval/spec/codes/ss_cold_sample_3 |
| ss_cold | 4 | 0.1443 | 0.1506 | 0.0063 | 0.1588 | 120.3 | 1.21 | build/signoff/caval/spec/codes/ss_cold_sample_4 |
| ss_cold | 5 | 0.1410 | 0.1357 | 0.0053 | 0.1136 | 120.4 | 2.24 | build/signoff/caval/spec/codes/ss_cold_sample_5 |
| ff_hot | 1 | 0.2263 | 0.2259 | 0.0005 | 0.1369 | 502.0 | 0.81 | build/signoff/caval/spec/codes/ff_hot_sample_1 |
| ff_hot | 2 | 0.3476 | 0.3481 | 0.0006 | 0.2282 | 501.9 | 0.71 | build/signoff/caval/spec/codes/ff_hot_sample_2 |
| ff_hot | 3 | 0.1422 | 0.1408 | 0.0014 | 0.1331 | 502.0 | 0.71 | build/signoff/caval/spec/codes/ff_hot_sample_3 |
| ff_hot | 4 | 0.2709 | 0.2726 | 0.0017 | 0.1570 | 501.6 | 0.78 | build/signoff/caval/spec/codes/ff_hot_sample_4 |
| ff_hot | 5 | 0.1926 | 0.1946 | 0.0019 | 0.1130 | 501.8 | 0.82 | build/signoff/caval/spec/codes/ff_hot_sample_5 |

## Linearity yield

Each corner's unit sigma, measured over the 1,023 units of its block run, draws 10,000 strings (generator seed 1) with the drawn string's 31 jumps (nominal wiring) in each. The taps are read as the taps bench reads them, against the specification's limits of 0.5 LSB of DNL and 1 LSB of INL, and a string passes if it also rises at every step.

| Corner | Unit sigma, % | Strings passing | DNL, worst, LSB | INL, median, LSB | INL, 99.9 %, LSB | INL, worst, LSB | Run folder |
|---|---|---|---|---|---|---|---|
| tt | 0.718 | 10,000 of 10,000 | 0.043 | 0.187 | 0.460 | 0.520 | build/signoff/caval/spec/codes/tt_sample_1 |
| ss_cold | 0.724 | 10,000 of 10,000 | 0.043 | 0.188 | 0.463 | 0.524 | build/signoff/caval/spec/codes/ss_cold_sample_1 |
| ff_hot | 0.717 | 10,000 of 10,000 | 0.045 | 0.186 | 0.459 | 0.519 | build/signoff/caval/spec/codes/ff_hot_sample_1 |

## Gradients and wiring of the drawn string

The placement is read from the layout script's output (build/layout/caval_string.placement) and the jumps from its report (build/layout/caval_string.jumps), both written by `make layout`. A linear gradient of 1 % per mm is laid across the array's centre, with the pitches of 6.21 um and 7.78 um.

| Gradient, 1 %/mm | Drawn (columns 0, 31, 1, 30 ...), INL, LSB | Plain serpentine (columns in order), INL, LSB |
|---|---|---|
| along x (across columns) | 0.0308 | 0.2539 |
| along y (along columns) | 0.0111 | 0.0111 |

| Wiring | Jump, Ohm | Unit, Ohm | DNL, LSB | INL, LSB |
|---|---|---|---|---|
| nominal sheet and vias | 2.49 | 243 | 0.0099 | 0.0096 |
| high sheet and vias | 3.68 | 200 | 0.0178 | 0.0173 |

The extraction used in sign-off holds capacitance only, so the whole-DAC runs and the codes bench leave the jumps out. The yield above adds them.

## Gradient offset of the drawn input pair

The pair's placement is read from the OTA's layout script output (build/layout/caval_ota.placement), one gate centre a finger. A linear gradient of threshold of 1 mV/mm is laid across the pair in the direction that gives the largest offset, and each device's threshold is that of its fingers in parallel in weak inversion. The same fingers side by side in one row, M1's all left of M2's, are the comparison.

| Corner | Temperature, C | Drawn, common centroid, uV | Side by side, uV |
|---|---|---|---|
| tt | 27 | 1.45e-04 | 18.32 |
| ss_cold | -40 | 1.86e-04 | 18.32 |
| ff_hot | 80 | 1.23e-04 | 18.32 |

## Offset, gain and the error at the SiPM

Offset is the output at code 0 less 0.750 V, and gain error the output's span from code 0 to 1023 against 1023 x 244.14 uV, both untrimmed and with the R_f divider on the pin. The error after calibration is the worst INL over all 1,024 codes in volts, which is what remains once the regulator's current monitor has trimmed offset and gain. At the SiPM every error and the noise are multiplied by the regulator's gain. The string's taps hold the drawn jumps at nominal sheet resistance and the tub's estimated leakage. The buffer's mismatch in the block run is not the whole DAC's, because the tree precedes the buffer in caval_dac and the buffer's block deck leaves the tree out, so the offset of each sample is the buffer's own draw.

| Corner | Offset, mV | Gain error, % | INL, all codes, LSB | Worst error, untrimmed, mV | After calibration, mV | Noise, 1 Hz to 10 MHz, uV | At the SiPM, gain 30: untrimmed, calibrated, noise | At the SiPM, gain 50: untrimmed, calibrated, noise | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | -1.139 | -0.0349 | 0.125 | 1.240 | 0.0305 | 5.83 | 37 mV, 0.92 mV, 175 uV | 62 mV, 1.53 mV, 291 uV | build/signoff/caval/spec/codes/tt_sample_1 |
| ss_cold | -1.616 | 0.1044 | 0.119 | 1.616 | 0.0290 | 5.21 | 48 mV, 0.87 mV, 156 uV | 81 mV, 1.45 mV, 261 uV | build/signoff/caval/spec/codes/ss_cold_sample_1 |
| ff_hot | -0.296 | -0.3806 | 0.238 | 1.247 | 0.0578 | 6.51 | 37 mV, 1.73 mV, 195 uV | 62 mV, 2.89 mV, 325 uV | build/signoff/caval/spec/codes/ff_hot_sample_1 |

The noise is read at mid-code from the densities of the string's Thevenin resistance and the tree path (thermal), the bias and buffer (white and flicker, fitted to the noise block run up to 10 kHz), and R_f with the pin's resistance on the filter and pin capacitance.
