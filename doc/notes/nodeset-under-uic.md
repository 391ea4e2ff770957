# Start values in runs from rest

The startup bench is meant to start from rest, with every node at zero and only vref present, and it runs its transient with `uic` for that reason. With caval in the bench, the output stood at 0.875 V in the first nanosecond of a 1 us supply ramp, and the highest output before the first accepted write reached 0.997 V at tt.

Cause: under `uic`, ngspice takes every `.nodeset` as the node's start value. The start values that the cells carry for their operating points (the rail's vsw at vdd, the bias, the buffer's first stage and mirror, the window ends, the tree's upper levels, and the tree, buffer and filter outputs at 0.875 V) therefore put the DAC near its operating point while the supply was still at zero. A one-line deck (an RC with a `.nodeset`) shows the same, and a `.ic` of the same node overrides it.

Fix: benches/include/rest.sp sets a `.ic` of zero on every node that holds a start value, and the startup bench includes it before the flops' start values. A unit test follows each start value through the ports to its net in the caval benches and checks that rest.sp clears it and nothing else.

Effect (schematic, single runs with the accepted write 1.5 ms after the ramp): with the 1 us ramp, ready now rises at 1.13 us at tt (build/signoff/top-startup3) and 1.43 us at ss_cold (top-startup4), after the ramp has ended, where the earlier runs gave 0.79 us and 0.83 us. The output 4 ms after the ramp is 0.8743 V at tt and 0.8741 V at ss_cold, as before. The highest output before the accepted write is 4.3 LSB below tap[0] at ss_cold with the 1 us ramp and 1.5 LSB below it at ff_hot with the 1 ms ramp (top-startup4f), where the output is still settling toward code 0 from below.
