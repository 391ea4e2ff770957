# Caval datasheet

Caval is a 10-bit voltage DAC on SKY130 for the reference pin of a SiPM bias regulator. Its output spans 0.750 V to 1.000 V in steps of 244.14 uV and drives the pin (20 pF in parallel with 1 GOhm) through a passive RC post-filter, which removes the buffer's and the string's wideband noise and the supply ripple that the buffer passes. The regulator multiplies the reference by 30 to 50, so one LSB moves the SiPM overvoltage by 7.3 mV to 12.2 mV. Caval runs from the 1.8 V rail that it shares with the front-end's readout logic, takes a 1.2 V reference from the board, and is written by the front-end's logic on its 40 MHz clock.

## Block diagram

```
vref 1.2 V -- ladder top (trim_hi) -- tap[1024] 1.000 V
                                        |  string, 1,024 res_high_po units
                                      tap[0]    0.750 V -- ladder bottom (trim_lo) -- vss

tap[1023:0] --> tree 1024:1 --> OTA (unity gain) --> Rf 770k --+--> out --> regulator pin
                  ^ s[9:0], sb[9:0]     ^ ibias                Cf 200p
clk, we, addr,
data --> caval_ctrl --> code and trim buffers  bias --> ready  |
rst_n        ready_sync <--      ^ vsw                          vss
vdd 1.8 V --> caval_rail --> vsw (code buffers)
```

caval_ctrl holds the code in a ten-bit register and the two trim words of the window's ends in seven-bit registers. The code buffers drive a binary tree of transmission gates that picks one tap of the string, and a two-stage Miller OTA buffers the tap at unity gain. The post-filter's corner lies near 1 kHz, as low as the 2 ms settling time allows. The code buffers run from vsw, a branch of the rail filtered to a corner of 33 Hz, so that the tree's gates do not couple the logic's ripple into the string.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | analog and logic supply, shared with the readout logic |
| vss | ground | 0 V | |
| vref | input | 1.2 V | reference for the window ladder, about 1 uA |
| clk | input | CMOS, vdd | front-end clock, 25 ns period; it must be stopped between writes to meet the 60 uA supply current at typical, and a clock that runs continuously exceeds it |
| rst_n | input | CMOS, vdd | asynchronous reset, active low; clears the code and ready_sync |
| we | input | CMOS, vdd | write enable, sampled on the rising edge of clk |
| addr0, addr1 | input | CMOS, vdd | register address, sampled with we: 0 code, 1 trim_lo, 2 trim_hi, 3 none |
| data0 to data9 | input | CMOS, vdd | code or trim word, data0 the least significant bit, sampled with we |
| ready_sync | output | CMOS, vdd | high once the bias is up and synchronised to clk; writes are accepted only while it is high |
| out | output | 0.750 V to 1.000 V | reference for the regulator's pin, 20 pF in parallel with 1 GOhm |

## Register interface

| Register | Address | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| code | 0 | 10 | 0 | write only, by we and data on the rising edge of clk | output V(tap[0]) + code x LSB |
| trim_lo | 1 | 7, data0 to data6 | 62 | write only, as code | bottom of the window: one count raises code 0 by 0.15 LSB and code 1023 by 0.07 LSB |
| trim_hi | 2 | 7, data0 to data6 | 49 | write only, as code | top of the window: one count raises code 0 by 0.18 LSB and code 1023 by 0.24 LSB |

A register is written on a rising edge of clk while we is high, addr selects it and ready_sync is high; address 3 writes nothing, and a trim write ignores data7 to data9. The front-end launches we, addr and data on the same clock; they must arrive within 5 ns of the rising edge that launches them (the flow's input delay), so they are stable for the following edge. All three registers return to their reset words asynchronously while ready_sync is low, and ready_sync is cleared asynchronously while rst_n is low or while the bias's ready is low. After ready rises, ready_sync rises on the second rising edge of clk, and a write on either of those two edges is ignored.

The clock can stop between writes. A burst of two periods is enough for a write once ready_sync is high, and the first burst after power-up or reset needs three (two to raise ready_sync, one to write). The output settles within 0.5 LSB 2 ms after a full-scale write at every corner.

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 80 | C |
| Reference vref | | 1.200 | | V |
| Load at out | | 20 pF in parallel with 1 GOhm | | |
| Clock period | 25 | | | ns |

## Characteristics

Every figure below is from run H, the CI run (`bash .ci/run`) of commit b5e854c, at the three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 80 C, resistors and capacitors low), with vref at 1.2 V. Transistor figures are simulated with caval_string, caval_ota (the buffer), caval_filter and caval_bias extracted from their layouts (capacitance only), the kit cells of caval_ctrl extracted from theirs, and the rail, the code buffers, the ladder and the tree from their schematics. The From column says "extracted" where the block that sets the figure is drawn, and "mixed" where the figure is the whole DAC's, with drawn and schematic blocks together. Where a row takes mismatch samples, the worst sample is given. The model's figures come from the codes bench of the same run, and the logic's from Icarus and the OpenROAD flow.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit | From |
|---|---|---|---|---|---|---|
| DNL, all 1,024 taps, 30 samples | at most 0.5 | 0.0299 | 0.0302 | 0.0297 | LSB | extracted string |
| Smallest step between taps, 30 samples | at least 0 | 0.970 | 0.970 | 0.970 | LSB | extracted string |
| INL, endpoint fit, all 1,024 taps, 30 samples | at most 1 | 0.375 | 0.378 | 0.487 | LSB | extracted string |
| DNL added over 32 codes, 5 samples | at most 0.1 | 0.00003 | 0.00042 | 0.00003 | LSB | mixed |
| INL added over 32 codes, 5 samples | at most 0.1 | 0.0087 | 0.0203 | 0.0080 | LSB | mixed |
| Rejection of the 1.8 V rail, 1 Hz to 10 MHz, code 512 | at least 54 (66 stretch) | 69.8 | 68.4 | 70.1 | dB | mixed |
| Output noise, 1 Hz to 10 MHz, code 512, from .noise | at most 12 (8 stretch) | 5.85 | 5.21 | 6.55 | uV rms | mixed |
| Full-scale settling to 0.5 LSB | at most 2 | 1.318 | 1.599 | 1.045 | ms | mixed |
| Settling after ten full-scale writes 10 us apart | at most 2 | 1.293 | 1.569 | 1.028 | ms | mixed |
| Buffer phase margin, worst of codes 0, 512, 1023 | at least 55 | 81.1 | 76.6 | 77.1 | deg | mixed |
| Output 4 ms after a supply ramp of 1 us and of 1 ms, code 512 | 0.870 to 0.880 | 0.8742 | 0.8740 | 0.8745 | V | mixed |
| Highest output before the first write, above tap[0], worse ramp | at most 0.5 | -2.55 | -4.54 | -2.06 | LSB | mixed |
| Supply current, idle, code 512, clock stopped | at most 60 | 27.43 | | | uA | mixed |
| Output error at written codes 1023, 0 and 512 | at most 2.5 | 0.95 | 1.09 | 1.02 | mV | mixed |
| Model's worst INL at the 32 codes against the transistors, 5 samples | at most 0.15 | 0.0022 | 0.0063 | 0.0019 | LSB | model |
| Model's untrimmed offset at code 0, no mismatch | -2.5 to 2.5 | -0.72 | | | mV | model |
| Logic bench failures, RTL and routed netlist | 0 | 0 | | | | Icarus |
| Unknown outputs after reset | 0 | 0 | | | | Icarus |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 9.20 | | | ns | OpenROAD |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.136 | | | ns | OpenROAD |
| Violations left by the router | 0 | 0 | | | | OpenROAD |
| DNL of the drawn string alone, 5 samples | at most 0.5 | 0.0300 | 0.0302 | 0.0299 | LSB | extracted string |
| Phase margin of the drawn buffer alone, fed 1 uA | at least 55 | 73.3 | 89.0 | 60.8 | deg | extracted buffer |
| Settling of the drawn filter alone, 250 mV step | at most 2 | 1.322 | 1.605 | 1.052 | ms | extracted filter |
| Current of the drawn bias alone 1 ms after the ramp, worse ramp | at least 0.5 | 1.018 | 0.676 | 1.501 | uA | extracted bias |

Every row of the table is met. The last four rows come from the drawn blocks' own configurations in the same run.

The buffer and the filter add an offset of -1.40 mV to +1.00 mV to the selected tap over the five mismatch samples at each corner and the run at tt without mismatch (the buffer's input pair), and a gain error of -0.065 % to -0.103 % (mostly the filter's divider against the pin's 1 GOhm), as the codes bench of run H measures them between the output and its own taps. The reference draws 0.98 uA from vref at tt.

## Curves

The curves come from run H (`make plots RUN=build/signoff/caval` in its clone draws them from its run folder). They are simulated with caval_string, the buffer, the filter and the bias extracted from their layouts, the rail, the code buffers, the ladder and the tree from their schematics, and the routed caval_ctrl with the kit cells extracted.

![DNL and INL against code for the sample with the worst INL](img/linearity.png)

![output noise density at code 512 at each corner](img/noise.png)

![rejection of the 1.8 V rail at code 512 at each corner](img/psrr.png)

![full-scale steps at each corner, code 1023 to 0 and back](img/step.png)

## Power-up

The code register holds code 0, the lowest SiPM bias, from the moment the supply rises, whatever state its flops wake in. Until ready rises, caval_bias holds the buffer off with its output at vss and bypasses the rail filter, so that vsw, the code buffers' supply, follows vdd. ready latches high once the bias current is established, vref is present and vsw has passed vref in supply ramps of 1 ms or faster. At ff and 80 C in slower ramps it can latch at a supply well below 1 V, before the bias current is established. ready falls again only if the bias or vref is lost. While ready is low it clears the synchroniser and, through ready_sync, the register. The output therefore stays at vss until vsw is up and the tree passes tap[0], then climbs through the post-filter to V(tap[0]) from below, and stays below V(tap[0]) until the first accepted write for supply ramps of 1 us to 1 ms at every corner. At ff and 80 C in slower ramps the output rises above V(tap[0]) before the first write and settles to it from above. rst_n is not needed at power-up, and it can clear the code at any time.

ready rises once vsw passes about 1.2 V. In a fast ramp that is 6 us to 27 us after the ramp, while the bypass charges the rail's reservoir. In a slow ramp it is when vdd itself passes 1.2 V to 1.5 V (release diagnostic on commit 0a130de, schematic, Release level of the power-up hold), except at ff and 80 C in ramps slower than 1 ms, where ready can rise long before vsw reaches vref, as above. In the 1 ms ramp the output rises to about 0.1 V at ff_hot and 0.04 V at tt while the supply is near 0.6 V, before the hold's switches conduct, and returns to vss, far below tap[0]. vref must be present before or with vdd. A reference that comes up later keeps the buffer held until it passes about one transistor threshold.

A host should power up as follows:

1. Ramp vdd with vref present (ramps of 1 us and 1 ms meet this at every corner; at ff and 80 C ramps of 2 ms and slower fail it, as above).
2. Run the clock in bursts of two periods until ready_sync reads high. ready rises 4.9 us to 26 us after the start of a 1 us ramp (run H: 4.9 us at ff_hot, 9.9 us at tt, 26.2 us at ss_cold), and 0.66 ms to 0.90 ms into a 1 ms ramp, once vsw passes vref.
3. Write the code with a burst of two periods, we high for the second edge.
4. Allow 2 ms for the output to settle before the regulator's output is used.

![power-up: vdd and out at each corner, code 512 written 1.5 ms after the ramp](img/powerup.png)

### Supply dips

A dip of vdd below its operating range either leaves the code in place or clears it, and ready_sync tells the host which. In every dip simulated, the code changed only when ready fell, and then ready_sync fell with it and the register went to code 0. The runs are `make dips` and the same deck at 0.45 V and 0.3 V (benches/diagnostics/dip.sp on commit 6ace296, outside CI), with the bias, the buffer, the filter and the string extracted: caval at code 1023 with the flops of caval_ctrl at one and no clock, vdd falling in 10 us to the level given, held there 100 us and rising in 10 us, vref steady.

| Dip to | tt (1.8 V) | ss_cold (1.62 V) | ff_hot (1.98 V) |
|---|---|---|---|
| 1.2 V | code kept, out falls 242 LSB | code kept, 240 LSB | code kept, 329 LSB |
| 0.9 V | code kept, 754 LSB | code kept, 789 LSB | code kept, 868 LSB |
| 0.6 V | code kept, 1,232 LSB | code kept, 1,049 LSB | code kept, 1,273 LSB |
| 0.45 V | code kept, 1,222 LSB | ready falls, code 0 | code kept, 1,378 LSB |
| 0.3 V | ready falls, code 0 | ready falls, code 0 | ready falls, code 0 |
| 0 V | ready falls, code 0 | ready falls, code 0 | ready falls, code 0 |

Where the code is kept, ready and ready_sync stay high, the buffer keeps running from the dipped supply as far as it can, and the output falls by the amount given and returns to within 0.5 LSB of its final value 0.87 ms to 1.59 ms after the supply is back; 2.9 ms after the dip it stands within 0.26 LSB of its level before the dip (the remainder was not traced; vsw's slow recharge through the rail filter is the likely part). Where ready falls, the power-up sequence runs again: the buffer is held, the register holds code 0 once ready_sync is low, and the output settles at V(tap[0]) after ready rises again.

A host that keeps the code across a brown-out therefore watches ready_sync: if it has read low at any time since the last write, it waits for ready_sync to read high and writes both trim words and the code again, as at power-up. ready_sync is cleared at once while ready is low and rises again only on the second clock edge after ready has risen, so with the clock stopped between writes it stays low until the host's next burst; with a running clock, a host should sample it on every clock in its own logic, because how long it stays low after the shortest dip that clears the code was not measured. If ready_sync stayed high, the code is intact, and the output is within 0.5 LSB again 1.6 ms after the supply is back in range. Dips shorter or longer than 100 us, and slower edges, were not simulated.

## Offset and gain error

Untrimmed, offset and gain error come from the window ladder (V(tap[0]) and V(tap[1024]) move with the resistor corner and temperature), the buffer's offset, and the divider that Rf (770 kOhm) forms with the pin's 1 GOhm, which lowers the output by about 0.08 %. Two ways remove them. The window ends can be trimmed once at wafer test (below), after which the output meets 0.750 V at code 0 and 1,023 steps to code 1023 within 0.5 LSB from 27 C to 80 C, and within 0.72 LSB at -40 C in the samples run (below). Or the system calibrates offset and gain through the regulator's current monitor below the SiPM's breakdown, which measures the whole chain, DAC and regulator together. After either, what the DAC adds to the SiPM's overvoltage is its INL, its noise and, after a calibration, its drift between calibrations, which the error budget below gives.

## Window-end trim

Two trim words set the window's ends. trim_lo shunts portions of the ladder's bottom section at the vss end and trim_hi portions of its top section from vref; each bit shunts its own portion through a string of the ladder's own segments and a switch, so the bits add exactly, the steps follow the ladder over process and temperature, and the switches' resistance enters scaled down by 25 to 196 times. Both words rise with the ends. At the reset words (62 and 49) the ladder is the untrimmed 3 : 1 : 0.8. The ladder also returns the tree's junction leakage, which would otherwise narrow the window by about 2 LSB at ff and 80 C, with replicas of the tree's junctions on tap[0] and tap[1024].

| Word | Reset | Range from reset | Step at code 0 | Step at code 1023 | Range at code 0 |
|---|---|---|---|---|---|
| trim_lo | 62 | -62 to +65 counts | +0.148 to +0.151 LSB a count | +0.066 to +0.067 LSB a count | -9.2 to +9.7 LSB |
| trim_hi | 49 | -49 to +78 counts | +0.177 to +0.180 LSB a count | +0.236 to +0.240 LSB a count | -8.7 to +13.9 LSB |

The steps are the means over the 32-count probes of the codes bench in run K. Each bit's step also carries the mismatch of its portion and string, which was not measured bit by bit; the search uses the steps measured on each die, and a single step was not checked against 0.25 LSB with mismatch.

To trim a die at test, at 27 C and 1.8 V with vref at 1.2 V:

1. Reset the part, or write trim_lo = 62 and trim_hi = 49, and measure the output at codes 0 and 1023 with the regulator's pin load.
2. Write trim_lo = 94 and measure both codes, then trim_lo = 62 and trim_hi = 81 and measure them again. The three pairs give the four steps: how far each code moves for one count of each word.
3. Solve the two offsets (code 0 from 0.750 V, and code 1023 less code 0 from 1023 x 244.14 uV) for both words together, starting from the best pair measured, and round each word down and up; keep the pair that the steps predict best. Write it, measure, and repeat the step once from the best pair measured.
4. Store the best pair in the system's nonvolatile memory. Both registers return to their reset words whenever ready_sync falls, so the host writes them after every power-up, reset and brown-out, before the first code.

The codes bench runs exactly this search in every codes run, on the transistors at the corner's process and mismatch sample, and then reads codes 0 and 1023 with the words it found at the corner's own temperature and supply. The rows trimmed_offset and trimmed_span hold both within 0.5 LSB; the offset misses it at ss_cold with mismatch (below).

| Corner | Words found, trim_lo | trim_hi | Untrimmed at 27 C: offset, span | Trimmed at the corner: offset | span | Drift from 27 C: offset, span |
|---|---|---|---|---|---|---|
| tt, 5 samples (run L) | 87 to 96 | 64 to 78 | -10.38 to -6.45, +1.01 to +1.18 | -0.07 to +0.05 | -0.06 to +0.04 | 0.00, 0.00 |
| ss_cold, 5 samples (run L) | 105 to 113 | 62 to 76 | -12.40 to -8.67, +2.60 to +2.77 | -0.72 to -0.30 | +0.02 to +0.11 | -0.76 to -0.24, +0.05 to +0.06 |
| ff_hot, 4 samples (run L) | 69 to 79 | 66 to 81 | -8.31 to -4.20, -0.53 to -0.35 | -0.01 to +0.12 | +0.08 to +0.18 | +0.01 to +0.16, +0.13 to +0.14 |
| tt, no mismatch (run W) | 84 | 62 | -5.55, +0.99 | +0.07 | -0.08 | 0.00, 0.00 |
| ss_cold, no mismatch (run W) | 100 | 58 | -7.25, +2.58 | -0.13 | +0.00 | -0.17, +0.05 |
| ff_hot, no mismatch (run W) | 67 | 66 | -3.85, -0.54 | -0.03 | +0.17 | -0.00, +0.13 |

Figures are in LSB from the codes bench, with the ladder and the tree from their schematics and the string, the buffer, the filter and the bias extracted. Run L is the CI run of commit 6a1f975 (8 jobs), whose figures here are those of the codes runs that had finished 48 minutes after its start (5 samples at tt and ss_cold, 4 at ff_hot); run W is one codes run at each corner without mismatch in the working tree of commit 973b1a1, the same circuit. At ss_cold two of the five samples miss the 0.5 LSB of the row trimmed_offset (-0.72 LSB and -0.53 LSB), which stands on the pending list: their offset falls by 0.24 LSB to 0.76 LSB from 27 C to -40 C, a spread from sample to sample around the 0.17 LSB of the corner without mismatch, which points at the buffer's mismatch offset; it was not traced. The untrimmed figures include about -1 mV from ngspice's gmin across the leakage replicas' junctions (note: Trimmed window at ff_hot), which a real junction does not carry at 27 C; the trim removes it with the rest.

## Error budget at the SiPM

The regulator multiplies every error and the noise of the reference by its gain. The table gives the model's figures from the codes bench of run H (Error and noise model, at each corner with mismatch sample 1, its parameters from the block runs of that run, in which the string, the buffer, the filter and the bias are extracted). The untrimmed error is the worst distance from 0.750 V + code x 244.14 uV over all 1,024 codes, and the calibrated error is what remains once offset and gain are calibrated, the worst INL over all codes. Both hold the tub's estimated leakage and the string's drawn jumps. The noise is integrated from 1 Hz to 10 MHz at mid-code.

| Corner | At out: untrimmed, calibrated, noise | At the SiPM, gain 30: untrimmed, calibrated, noise | At the SiPM, gain 50: untrimmed, calibrated, noise |
|---|---|---|---|
| tt | 1.240 mV, 31 uV, 5.83 uV | 37 mV, 0.92 mV, 175 uV | 62 mV, 1.53 mV, 291 uV |
| ss_cold | 1.616 mV, 29 uV, 5.21 uV | 48 mV, 0.87 mV, 156 uV | 81 mV, 1.45 mV, 261 uV |
| ff_hot | 1.247 mV, 58 uV, 6.51 uV | 37 mV, 1.73 mV, 195 uV | 62 mV, 2.89 mV, 325 uV |

A die trimmed at test instead keeps the worse of its trimmed ends, plus the INL between them. The table sets the trimmed ends of run L (worst over its samples, above) beside the untrimmed and calibrated figures of run H, with run H's model INL over all codes added to the worse trimmed end as a bound (a trimmed line is furthest from the ideal at code 0 or code 1023).

| Corner | At out: untrimmed, trimmed, calibrated | At the SiPM, gain 30: untrimmed, trimmed, calibrated | At the SiPM, gain 50: untrimmed, trimmed, calibrated |
|---|---|---|---|
| tt | 1.240 mV, 0.063 mV, 31 uV | 37 mV, 1.9 mV, 0.92 mV | 62 mV, 3.2 mV, 1.53 mV |
| ss_cold | 1.616 mV, 0.206 mV, 29 uV | 48 mV, 6.2 mV, 0.87 mV | 81 mV, 10.3 mV, 1.45 mV |
| ff_hot | 1.247 mV, 0.130 mV, 58 uV | 37 mV, 3.9 mV, 1.73 mV | 62 mV, 6.5 mV, 2.89 mV |

After calibration the DAC moves the overvoltage by at most 2.9 mV at a gain of 50, a quarter of one LSB step there (12.2 mV), and its noise adds at most 0.33 mV rms. The untrimmed error is set by sample 1's buffer offset (the buffer's own draw in its block run) and the window's ends. At ff_hot the tree's junction leakage, fed from tap[1024] into tap[0], moves the taps by up to 0.5 mV and narrows the window, which the calibration removes. The leakage of the tree's p-well into its deep n-well, between the same two taps, is an estimate from the kit's junction parameters (about 0.1 nA at 80 C and far less at 27 C and below), not simulated, because the kit's diode model for that junction does not conserve current in ngspice; the model adds it to the window's ends, where it moves the output at code 0 by 14 uV and the span by -0.007 % at ff_hot (codes bench of run H, sample 1), and by far less at the other corners.

The model takes its yield from the unit spread measured in each block run of run H: 10,000 strings drawn at each corner all meet the DNL, INL and monotonicity limits, with a worst INL of 0.52 LSB.

![model: share of 10,000 strings whose worst INL exceeds a value, from the unit spread of the named run](img/yield.png)

## Layout

Four analog blocks are drawn in Magic, each by its own script under layout/, and each is DRC-clean in Magic and KLayout and matches its schematic in netgen (signoff/caval_string.toml, caval_ota.toml, caval_filter.toml and caval_bias.toml). The sizes are the cells' bounding boxes as the scripts print them. The rail, the code buffers, the ladder and the tree are not drawn and are simulated from their schematics; caval_ctrl is routed by the stock OpenROAD flow on a 60 um x 60 um block.

| Block | Size | Area | What the layout holds |
|---|---|---|---|
| caval_string | 213 um x 373 um | 0.079 mm² | 1,024 res_high_po units of 5.73 um x 3.1 um in a 32 x 32 array inside a ring of dummy units on vss; the chain runs up column 0, down column 31, up column 1 and so on |
| caval_filter | 143.5 um x 857.0 um | 0.123 mm² | Rf as four 834 um segments of 1.41 um poly in a serpentine in a guard ring on vss; Cf as 108 MIM units of 30 um x 30 um, bottom plates on vss, top plates on out |
| caval_ota | 119.5 um x 103.7 um | 0.012 mm² | input pair as sixteen 10 um fingers in ABBA order between dummies in one guard ring; PMOS mirror as M3 M4 M4 M3; M0, the tail and the output sink from one 4 um / 4 um finger; Miller and bias-filter capacitors on MIM over the devices |
| caval_bias | 111.7 um x 36.9 um | 0.004 mm² | 1 : 4 NMOS pair as five equal units (MN2 MN2 MN1 MN2 MN2) and the PMOS mirror as three equal units, each between dummies; RB as ten 24 um segments of 0.69 um poly; the bypass PMOS at the vsw edge |

In the string a gradient of 1 % per mm across the columns gives 0.031 LSB of INL, against 0.254 LSB for a plain serpentine (model, run H), and the 31 jumps between columns, drawn with the same resistance on met3 and met4, add at most 0.018 LSB of DNL and INL. In the buffer a linear threshold gradient across the drawn input pair adds no offset to first order, because both halves share one centroid, 1.5e-4 uV at tt in the model, against 18.3 uV for the same pair drawn side by side at 1 mV/mm (model, run H, Gradient offset of the drawn input pair).

![caval_string: poly units (red), metal1 straps (blue), metal3 tracks (teal) and metal4 risers (brown)](img/caval_string.png)

![caval_filter: Rf's four segments (left) and the 108 MIM units of Cf](img/caval_filter.png)

![caval_ota: metal3 trunks (left), finger rows, and the two MIM capacitors over RF and M7](img/caval_ota.png)

![caval_bias: RB (left), the beta multiplier and start-up (lower band), comparator and latch (upper band), the start-up capacitor (right)](img/caval_bias.png)
