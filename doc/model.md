# Error and noise model

This page is written by caval_model/report.py, which `make model` runs after the model bench. Every figure on it comes from the model, the Python package caval_model, whose parameters come from the block runs of the model bench. Its runs are M-tt, M-ss and M-ff, each `signoff sim signoff/caval.toml model --corner CORNER --samples 2 -j 2 --out build/signoff/model-CORNER` with mismatch samples 1 and 2, on the block decks and the whole-DAC deck of commit 6957745; `make model` itself, which runs the same bench at the three corners into one folder, was not run. The block runs hold the extracted caval_string and the schematics of every other cell. Where a table gives one sample, its parameters are those of sample 1 of the model bench at that corner (folder named in the last column).

The model follows the datasheet's transfer function. The string's taps come from the unit values and the ladder's ends. The tree draws its junction currents from every tap, in proportion to the diffusions that each tap reaches through conducting switches, and feeds them from its n-well on tap 1024 to its p-well on tap 0. The selected tap passes the tree's path resistance, the buffer adds its measured offset and gain, and R_f divides against the pin's 1 GOhm. Noise densities of the string's Thevenin resistance, the tree path and the buffer pass the filter, and R_f adds its own kT/C on the filter and pin capacitance.

## Parameters from the block runs

| Corner | Unit, Ohm | Unit sigma, % | Thevenin at 512, kOhm | Path at 512, kOhm | Tree's n-well current, nA | Tap shift by the tree, worst, uV | Buffer offset, mV | R_f, kOhm | C on the pin, pF | Buffer white, nV/rtHz | Buffer flicker at 1 Hz, nV/rtHz | Noise block run at the pin, run and model, uV | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 248.4 | 0.718 | 241 | 7.6 | 0.523 | 110 | 1.005 | 769 | 216.8 | 21.1 | 1169 | 5.46, 5.40 | build/signoff/model-tt/spec/model/tt_sample_1 |
| ss_cold | 275.4 | 0.724 | 267 | 67.4 | 0.516 | 120 | 1.185 | 844 | 240.8 | 20.3 | 1160 | 4.82, 4.78 | build/signoff/model-ss/spec/model/ss_cold_sample_1 |
| ff_hot | 218.4 | 0.717 | 212 | 4.8 | 2.616 | 502 | 0.918 | 681 | 194.1 | 20.7 | 1205 | 6.09, 6.02 | build/signoff/model-ff/spec/model/ff_hot_sample_1 |

The tree's n-well current is what its junctions draw from tap 1024 at code 512 and return to tap 0 through the taps. At 27 C and below it is set by the simulator's minimum junction conductance (1 pS), which the whole-DAC runs hold as well, and at ff_hot by the junctions themselves. The noise block run drives the buffer from a noiseless source, and the model of the same circuit (the buffer's fitted densities through the filter, and R_f's own noise) is set beside it.

The tub's leakage from the tree's deep n-well on tap 1024 into its p-well on tap 0 is an estimate, not simulated, because the kit's pw2dn diode model does not conserve current in ngspice and the whole-DAC runs hold the tub as capacitors only. The model takes it from the kit's junction parameters over an estimated tub (about 0.1 nA at 80 C). It moves the window's ends and bows no tap. The tables on this page come from run M, before the estimate was added, and `make model` adds it to the offset and gain.

## Model against the transistors

The model bench prints these figures in each run. The transistors' INL is that of the whole DAC's output at the 32 codes of the codes bench, the model's that of its own output at the same codes, both with the endpoint fit over those codes. Tap 512 compares the string block run, loaded by the model's tree, with the whole DAC at code 512. The row model_agreement holds the difference to 0.15 LSB.

| Corner | Sample | Model INL, LSB | Transistor INL, LSB | Difference, LSB | String alone, LSB | Tap 512, block alone, uV | Tap 512 with the model's tree, uV | Run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.1183 | 0.1157 | 0.0026 | 0.1370 | 40.80 | 0.579 | build/signoff/model-tt/spec/model/tt_sample_1 |
| tt | 2 | 0.2439 | 0.2411 | 0.0028 | 0.2286 | 39.42 | -0.799 | build/signoff/model-tt/spec/model/tt_sample_2 |
| ss_cold | 1 | 0.1150 | 0.1102 | 0.0048 | 0.1379 | 43.24 | -0.905 | build/signoff/model-ss/spec/model/ss_cold_sample_1 |
| ss_cold | 2 | 0.2531 | 0.2399 | 0.0132 | 0.2303 | 44.14 | -0.000 | build/signoff/model-ss/spec/model/ss_cold_sample_2 |
| ff_hot | 1 | 0.2298 | 0.2272 | 0.0025 | 0.1369 | 154.35 | -0.510 | build/signoff/model-ff/spec/model/ff_hot_sample_1 |
| ff_hot | 2 | 0.3497 | 0.3476 | 0.0021 | 0.2282 | 154.44 | -0.439 | build/signoff/model-ff/spec/model/ff_hot_sample_2 |

## Linearity yield

Each corner's unit sigma, measured over the 1,023 units of its block run, draws 10,000 strings (generator seed 1) with the drawn string's 31 jumps (nominal wiring) in each. The taps are read as the taps bench reads them, against the specification's limits of 0.5 LSB of DNL and 1 LSB of INL, and a string passes if it also rises at every step.

| Corner | Unit sigma, % | Strings passing | DNL, worst, LSB | INL, median, LSB | INL, 99.9 %, LSB | INL, worst, LSB | Run folder |
|---|---|---|---|---|---|---|---|
| tt | 0.718 | 10,000 of 10,000 | 0.043 | 0.187 | 0.460 | 0.520 | build/signoff/model-tt/spec/model/tt_sample_1 |
| ss_cold | 0.724 | 10,000 of 10,000 | 0.043 | 0.188 | 0.463 | 0.524 | build/signoff/model-ss/spec/model/ss_cold_sample_1 |
| ff_hot | 0.717 | 10,000 of 10,000 | 0.045 | 0.186 | 0.459 | 0.519 | build/signoff/model-ff/spec/model/ff_hot_sample_1 |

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

The extraction used in sign-off holds capacitance only, so the whole-DAC runs and the model bench leave the jumps out. The yield above adds them.

## Offset, gain and the error at the SiPM

Offset is the output at code 0 less 0.750 V, and gain error the output's span from code 0 to 1023 against 1023 x 244.14 uV, both untrimmed and with the R_f divider on the pin. The error after calibration is the worst INL over all 1,024 codes in volts, which is what remains once the regulator's current monitor has trimmed offset and gain. At the SiPM every error and the noise are multiplied by the regulator's gain. The string's taps hold the drawn jumps at nominal sheet resistance. The buffer's mismatch in the block run is not the whole DAC's, because the tree precedes the buffer in caval_dac and the buffer's block deck leaves the tree out, so the offset of each sample is the buffer's own draw.

| Corner | Offset, mV | Gain error, % | INL, all codes, LSB | Worst error, untrimmed, mV | After calibration, mV | Noise, 1 Hz to 10 MHz, uV | At the SiPM, gain 30: untrimmed, calibrated, noise | At the SiPM, gain 50: untrimmed, calibrated, noise | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.146 | -0.0416 | 0.128 | 0.161 | 0.0313 | 5.94 | 5 mV, 0.94 mV, 178 uV | 8 mV, 1.56 mV, 297 uV | build/signoff/model-tt/spec/model/tt_sample_1 |
| ss_cold | -0.022 | 0.0973 | 0.125 | 0.222 | 0.0305 | 5.30 | 7 mV, 0.91 mV, 159 uV | 11 mV, 1.52 mV, 265 uV | build/signoff/model-ss/spec/model/ss_cold_sample_1 |
| ff_hot | 0.809 | -0.3792 | 0.241 | 0.809 | 0.0587 | 6.65 | 24 mV, 1.76 mV, 199 uV | 40 mV, 2.93 mV, 332 uV | build/signoff/model-ff/spec/model/ff_hot_sample_1 |

The noise is read at mid-code from the densities of the string's Thevenin resistance and the tree path (thermal), the bias and buffer (white and flicker, fitted to the noise block run up to 10 kHz), and R_f with the pin's resistance on the filter and pin capacitance.
