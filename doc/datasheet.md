# Caval datasheet

Caval is a 10-bit voltage DAC on SKY130 for the reference pin of a SiPM bias regulator. Its output spans 0.750 V to 1.000 V in steps of 244.14 uV and drives the pin (20 pF in parallel with 1 GOhm) through a passive RC post-filter, which removes the buffer's and the string's wideband noise and the supply ripple that the buffer passes. The regulator multiplies the reference by 30 to 50, so one LSB moves the SiPM overvoltage by 7.3 mV to 12.2 mV. Caval runs from the 1.8 V rail that it shares with the front-end's readout logic, takes a 1.2 V reference from the board, and is written by the front-end's logic on its 40 MHz clock.

## Block diagram

```
vref 1.2 V -- ladder top -- tap[1024] 1.000 V
                             |  string, 1,024 res_high_po units
                           tap[0]    0.750 V -- ladder bottom -- vss

tap[1023:0] --> tree 1024:1 --> OTA (unity gain) --> Rf 770k --+--> out --> regulator pin
                  ^ s[9:0], sb[9:0]     ^ ibias                Cf 200p
clk, we, data --> caval_ctrl --> code buffers    bias --> ready  |
rst_n        ready_sync <--      ^ vsw                          vss
vdd 1.8 V --> caval_rail --> vsw (code buffers)
```

caval_ctrl holds the code in a ten-bit register. The code buffers drive a binary tree of transmission gates that picks one tap of the string, and a two-stage Miller OTA buffers the tap at unity gain. The post-filter's corner lies near 1 kHz, as low as the 2 ms settling time allows. The code buffers run from vsw, a branch of the rail filtered to a corner of 33 Hz, so that the tree's gates do not couple the logic's ripple into the string.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | analog and logic supply, shared with the readout logic |
| vss | ground | 0 V | |
| vref | input | 1.2 V | reference for the window ladder, about 1 uA |
| clk | input | CMOS, vdd | front-end clock, 25 ns period; it needs to run only around writes |
| rst_n | input | CMOS, vdd | asynchronous reset, active low; clears the code and ready_sync |
| we | input | CMOS, vdd | write enable, sampled on the rising edge of clk |
| data0 to data9 | input | CMOS, vdd | code, data0 the least significant bit, sampled with we |
| ready_sync | output | CMOS, vdd | high once the bias is up and synchronised to clk; writes are accepted only while it is high |
| out | output | 0.750 V to 1.000 V | reference for the regulator's pin, 20 pF in parallel with 1 GOhm |

## Register interface

| Register | Bits | Reset | Access | Function |
|---|---|---|---|---|
| code | 10 | 0 | write only, by we and data on the rising edge of clk | output V(tap[0]) + code x LSB |

The code is written on a rising edge of clk while we is high and ready_sync is high. The front-end launches we and data on the same clock; they must arrive within 5 ns of the rising edge that launches them (the flow's input delay), so they are stable for the following edge. The register is cleared asynchronously while ready_sync is low, and ready_sync is cleared asynchronously while rst_n is low or while the bias's ready is low. After ready rises, ready_sync rises on the second rising edge of clk, and a write on either of those two edges is ignored.

The clock can stop between writes. A burst of two periods is enough for a write once ready_sync is high, and the first burst after power-up or reset needs three (two to raise ready_sync, one to write). The output settles within 0.5 LSB 2 ms after a full-scale write at every corner.

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 80 | C |
| Reference vref | | 1.200 | | V |
| Load at out | | 20 pF in parallel with 1 GOhm | | |
| Clock period | 25 | | | ns |

## Curves

The curves come from the CI run named under Characteristics (`make plots RUN=...` draws them from its run folder). They are simulated on the schematic of every analog block but caval_string, which is extracted from its layout, and on the routed caval_ctrl with the kit cells extracted.

![DNL and INL against code for the sample with the worst INL](img/linearity.png)

![output noise density at code 512 at each corner](img/noise.png)

![rejection of the 1.8 V rail at code 512 at each corner](img/psrr.png)

![full-scale steps at each corner, code 1023 to 0 and back](img/step.png)

## Power-up

The code register holds code 0, the lowest SiPM bias, from the moment the supply rises, whatever state its flops wake in. caval_bias raises ready once its current is established, and until then ready clears the synchroniser and, through ready_sync, the register. The output climbs from zero through the post-filter to V(tap[0]) within about 1.5 ms of the supply ramp (the rail filter and the post-filter set the pace), and it stays below V(tap[0]) until the first accepted write, except at the slow, cold corner with a 1 ms ramp. There it passes V(tap[0]) by 17 mV (70 LSB) at the end of the ramp while the register holds code 0, and falls back to V(tap[0]) within about 0.7 ms. The power-on row is unmet there. The code buffers' supply (vsw) lags the supply in a slow ramp, so the tree passes a tap near the top of the window until vsw is up, and the buffer carries it into the filter. The cause is known and not yet mended. rst_n is not needed at power-up, and it can clear the code at any time.

A host should power up as follows:

1. Ramp vdd with vref present (any ramp from 1 us to 1 ms is covered).
2. Run the clock for two periods once the supply is up, and wait for ready_sync to rise.
3. Write the code with a burst of two periods, we high for the second edge.
4. Allow 2 ms for the output to settle before the regulator's output is used.

![power-up: vdd and out at each corner, code 512 written 1.5 ms after the ramp](img/powerup.png)

## Offset and gain error

Offset and gain error are reported untrimmed. They come from the window ladder (V(tap[0]) and V(tap[1024]) move with the resistor corner and temperature), the buffer's offset, and the divider that Rf (770 kOhm) forms with the pin's 1 GOhm, which lowers the output by about 0.08 %. The system calibrates both through the regulator's current monitor below the SiPM's breakdown, which measures the whole chain, DAC and regulator together. After that calibration what the DAC adds to the SiPM's overvoltage is its INL, its noise and its drift between calibrations, which the error budget below gives.

## Error budget at the SiPM

The regulator multiplies every error and the noise of the reference by its gain. The table gives the model's figures (Error and noise model, run M: the model bench at each corner with mismatch sample 1, its parameters from the block runs of that run). The untrimmed error is the worst distance from 0.750 V + code x 244.14 uV over all 1,024 codes, and the calibrated error is what remains once offset and gain are calibrated, the worst INL over all codes. The noise is integrated from 1 Hz to 10 MHz at mid-code.

| Corner | At out: untrimmed, calibrated, noise | At the SiPM, gain 30: untrimmed, calibrated, noise | At the SiPM, gain 50: untrimmed, calibrated, noise |
|---|---|---|---|
| tt | 0.161 mV, 31 uV, 5.94 uV | 5 mV, 0.94 mV, 178 uV | 8 mV, 1.56 mV, 297 uV |
| ss_cold | 0.222 mV, 31 uV, 5.30 uV | 7 mV, 0.91 mV, 159 uV | 11 mV, 1.52 mV, 265 uV |
| ff_hot | 0.809 mV, 59 uV, 6.65 uV | 24 mV, 1.76 mV, 199 uV | 40 mV, 2.93 mV, 332 uV |

After calibration the DAC moves the overvoltage by at most 2.9 mV at a gain of 50, a quarter of one LSB step there (12.2 mV), and its noise adds at most 0.33 mV rms. At ff_hot the tree's junction leakage, fed from tap[1024] into tap[0], narrows the window by 0.38 %, which the calibration removes.

The model takes its yield from the unit spread measured in each block run: 10,000 strings drawn at each corner all meet the DNL, INL and monotonicity limits, with a worst INL of 0.52 LSB.

![model: share of 10,000 strings whose worst INL exceeds a value, from the unit spread of the named run](img/yield.png)

## Layout

caval_string is drawn in Magic: 1,024 res_high_po units of 5.73 um x 3.1 um in a 32 x 32 array inside a ring of dummy units on vss, 213 um x 373 um. The chain runs up column 0, down column 31, up column 1 and so on, so that a linear gradient along either axis adds no first-order bow: a gradient of 1 % per mm across the columns gives 0.031 LSB of INL, against 0.254 LSB for a plain serpentine (model, run M). The 31 jumps between columns are drawn with the same resistance on met3 and met4 and add at most 0.018 LSB of DNL and INL. The other analog blocks are simulated from their schematics, and caval_ctrl is routed by the stock OpenROAD flow on a 60 um x 60 um block.

![caval_string: poly units (red), metal1 straps (blue), metal3 tracks (teal) and metal4 risers (brown)](img/caval_string.png)
