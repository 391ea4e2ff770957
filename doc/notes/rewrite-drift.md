# Rail droop read 3 mV deep at tt

The rewrite bench gave a vsw droop of 91.8 mV at tt. With the same circuit and a transient that starts from a directly converged operating point, the droop is 88.6 mV.

Cause: at tt and reltol 1e-5, the operating point at code 0 converged only through source stepping, after dynamic and true gmin stepping had failed. The transient that started from it was not at rest. vsw fell by 1.1 mV in the 50 us before the first write and by 29 mV over the whole run, although the node voltages of the starting point agree with the converged ones to six digits. The deepest droop after the tenth write then held 3.2 mV of drift.

Fix: the whole-DAC benches hold the tree output, the buffer output and the filter output at mid-window by nodesets (now held in caval_dac), so the operating point at code 0 converges without stepping. vsw then stays at 1.787013 V until the first write, and each write takes 8.4 mV from it. The runs are build/signoff/roldprobe-tt (before) and build/signoff/rprobe2-tt (after), both with 2 us steps.
