# Crossings

Each block's shortest bench was run once at five crossings of the specification's ranges, outside CI, with `make crossings SIGNOFF_JOBS=5` on the circuits and benches of commit 13c3f94 (schematic with the extracted string, no mismatch; the startup bench with the 1 us ramp). The crossings pair the process and temperature ends with the other supply end, and the transistors with the other res and cap corner.

| Crossing | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 80 C | low |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 80 C | high |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ss_hot_low | ss | 1.62 V | 80 C | high |

## Results

| Block, bench, figure | Limit | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high | ss_cold_high | ss_hot_low |
|---|---|---|---|---|---|---|
| String and tree, taps, DNL (LSB) | at most 0.5 | 0.00088 | 0.00014 | 0.0012 | 0.00019 | 0.0012 |
| String and tree, taps, INL (LSB) | at most 1 | 0.133 | 0.014 | 0.177 | 0.019 | 0.175 |
| String and tree, taps, smallest step (LSB) | at least 0 | 0.9997 | 0.9999 | 0.9996 | 0.9999 | 0.9996 |
| String and tree, taps, tap[0] (V) | | 0.75056 | 0.74951 | 0.75075 | 0.74957 | 0.75015 |
| String and tree, taps, tap[1024] (V) | | 0.99965 | 0.99993 | 0.99960 | 0.99992 | 0.99976 |
| Buffer, loop, phase margin (deg) | at least 55 | 61.6 | 67.9 | 73.4 | 85.1 | 77.1 |
| Bias, startup, output 4 ms after the ramp (V) | 0.870 to 0.880 | 0.87459 | 0.87421 | 0.87445 | 0.87405 | 0.87423 |
| Bias, startup, ready (us) | | 0.98 | 0.77 | 0.79 | 0.75 | 0.80 |
| Rail, psrr (dB) | at least 54, stretch 66 | 70.4 | 70.2 | 69.5 | 69.6 | 70.8 |
| Filter, noise (uV) | at most 12 | 6.72 | 5.76 | 6.14 | 5.19 | 6.23 |
| Whole DAC, function (mV) | at most 2.5 | 0.93 | 0.92 | 1.21 | 1.02 | 1.03 |

Every block works and every row holds at every crossing, and the rail's rejection meets the 66 dB stretch row at every crossing. The worst function error, 1.21 mV at ff_hot_passives_high, is where the tree's junction leakage raises tap[0] most (0.75 mV) and the filter divider is largest. The INL without mismatch grows to 0.18 LSB at the hot crossings, which is the bow of that leakage, against 0.019 LSB when cold.

## Operating points

Every run converged without gmin stepping except the loop run at ss_cold_passives_low, where the three operating points at code 0 needed dynamic gmin stepping. Codes 512 and 1023 converged directly there. The run completed and its margin at code 0 (73.6 deg) is not the worst, so no figure was lost. The startup runs start from rest, so ready rises earlier in the 1 us ramp than it did from a solved operating point (0.75 us to 0.98 us against 1.03 us to 1.38 us).

## Power-up at the slowest ramp

With the power-up hold and caval_bias from its schematic, the buffer is released once vsw has passed vref, whatever the ramp, and vsw only rises after that. A ramp much slower than the rail's 4.8 ms time constant is therefore the worst case, because the buffer then starts with vsw and the supply closest to the release level, at about 1.2 V (Release level of the power-up hold). The startup bench was run once at ss_cold and ff_hot with a 10 ms ramp, twice the rail's time constant, outside CI (`signoff sim signoff/caval.toml startup --corner ss_cold,ff_hot --at ramp_us=10000 --samples 0`, commit 0a130de, schematic with the extracted string and the extracted kit cells).

| Corner | ready (ms) | Highest output before the write, above tap[0] (LSB) | Output 4 ms after the ramp (V) |
|---|---|---|---|
| ss_cold | 7.81 | -2.14 | 0.87407 |
| ff_hot | 6.11 | -1.35 | 0.87465 |

Both meet the power-on row (at most 0.5 LSB) and the startup row. ready rises at vdd near 1.27 V at ss_cold and 1.21 V at ff_hot, and the output then climbs to code 0 from below. Both runs start from rest. With the drawn bias, the 10 ms ramp at ff_hot fails, because ready latches before the bias is up (Release level of the power-up hold).
