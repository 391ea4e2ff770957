# Output above code 0 during a slow ramp at ss_cold

With the 1 ms supply ramp at ss_cold, the output passes tap[0] by 17 mV (0.7667 V, 70 LSB) at the end of the ramp, while caval_ctrl holds code 0, and falls back to tap[0] within about 0.7 ms. The power-on row is unmet there. The other five startup runs (both ramps at tt and ff_hot, and the 1 us ramp at ss_cold) stay below tap[0].

Cause: vsw lags the supply through the ramp. The rail filter's 9.6 MOhm charges the 500 pF reservoir with a time constant of 4.8 ms, and its start-up diode holds vsw about 0.7 V below vdd when cold. At 0.9 ms, with vdd at 1.46 V, vsw is at 0.75 V. The code buffers then cannot raise the select lines, so every PMOS of the tree conducts and no NMOS does, and the tree output sits at 0.97 V, near the top of the window. The bias starts at 0.65 ms and the buffer follows its input to 0.97 V, which charges the post-filter above tap[0] before vsw reaches about 0.9 V at 1.0 ms and the tree selects tap[0]. The diagnostic run is build/signoff/diag-powerup (the startup bench at ss_cold, ramp_us = 1000, with the buffer, the tree output, vsw, ready and the bias gate written out).

| Time, ms | vdd, V | vsw, V | Tree output, V | Buffer, V | out, V |
|---|---|---|---|---|---|
| 0.60 | 0.98 | 0.36 | 0.973 | 0.268 | 0.089 |
| 0.80 | 1.30 | 0.61 | 0.973 | 0.919 | 0.499 |
| 0.95 | 1.54 | 0.82 | 0.940 | 0.940 | 0.740 |
| 1.00 | 1.62 | 0.89 | 0.768 | 0.768 | 0.767 |
| 1.20 | 1.62 | 0.98 | 0.751 | 0.751 | 0.758 |

Fix: caval_bias holds the buffer off, with its output at vss, and bypasses the rail's 9.6 MOhm with an hvt PMOS until ready rises. ready now latches once the bias core runs, vref is present and vsw has passed vref, so the buffer starts only when the tree passes the selected tap, and vsw follows the supply through the ramp. The release level is given in Release level of the power-up hold. The same startup run at ss_cold with the 1 ms ramp (`signoff sim signoff/caval.toml startup --corner ss_cold --at ramp_us=1000 --samples 0`, commit 0a130de) now gives a highest output of 3.78 LSB below tap[0] before the write, and 0.87408 V 4 ms after the ramp.
