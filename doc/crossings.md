# Crossings

Each block's shortest bench was run once at five crossings of the specification's ranges, outside CI, with `make crossings SIGNOFF_JOBS=3` on the circuits and benches of commit cfcda34 (schematic with the extracted string, no mismatch; the startup bench with the 1 us ramp). The crossings pair the process and temperature ends with the other supply end, and the transistors with the other res and cap corner.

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
| Buffer, loop, phase margin (deg) | at least 55 | 61.6 | 67.9 | 73.5 | 85.1 | 77.2 |
| Bias, startup, output 4 ms after the ramp (V) | 0.870 to 0.880 | 0.87462 | 0.87424 | 0.87451 | 0.87412 | 0.87429 |
| Bias, startup, ready (us) | | 1.12 | 1.38 | 1.03 | 1.17 | 1.21 |
| Rail, psrr (dB) | at least 54 | 62.5 | 62.3 | 62.3 | 61.3 | 62.9 |
| Filter, noise (uV) | at most 12 | 6.72 | 5.76 | 6.14 | 5.20 | 6.24 |
| Whole DAC, function (mV) | at most 2.5 | 0.92 | 0.92 | 1.20 | 1.02 | 1.03 |

Every block works and every row holds at every crossing. The worst function error, 1.20 mV at ff_hot_passives_high, is where the tree's junction leakage raises tap[0] most (0.75 mV) and the filter divider is largest. The INL without mismatch grows to 0.18 LSB at the hot crossings, which is the bow of that leakage, against 0.019 LSB when cold.

## Operating points

The taps, psrr and noise runs converged without gmin stepping at every crossing, and so did the loop runs except at ss_cold_passives_low, where its operating points needed dynamic gmin stepping. The function runs needed dynamic gmin stepping for their first operating point (code 0) at every crossing, as they do at the three corners of the sign-off, and the startup runs needed it at their zero-supply start at the two cold crossings. Each completed, so no figure was lost, but these cases stay open under the design review's row on the tree at ss_cold.
