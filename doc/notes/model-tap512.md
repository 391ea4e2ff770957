# Tap 512 of the string block run against the whole DAC

The model bench holds tap 512 of its string block run to tap 512 of its whole-DAC run within 1 uV, which shows that both runs drew the same units. The first comparison at tt (seed 1) differed by 40.8 uV, and every tap between tap 0 and tap 1024 moved smoothly from +111 uV to -29 uV.

Cause: the tree loads the string. Every tap reaches the diffusions of the cells that it joins through conducting switches, and their junctions (with the simulator's minimum conductance of 1 pS each at tt) carry about 0.5 nA from the n-well on tap 1024 through the taps to the p-well on tap 0. The block deck has no tree, because the tree's 4,092 MOSFETs set the cost of a whole-DAC run. At ff_hot the same currents move the taps by up to 0.5 mV and add about 0.1 LSB to the INL of a sample.

Fix: the model adds the tree's loading to the block run's taps. The tree block run measures one cell's currents from its signal terminals and its wells at 65 tap voltages across the window, each tap draws them in proportion to the diffusion pairs that it reaches for the code (one of its own, three for each tree node below the top and two for the top), and the string's transfer resistances turn the currents into tap voltages. The bench gates on the loaded difference and prints both (tap512_block_difference_uv, tap512_difference_uv).

## What is left

In the model bench's runs on commit 6957745 (build/signoff/model-tt, model-ss and model-ff, samples 1 and 2) the loaded difference was +0.58 uV and -0.80 uV at tt, -0.90 uV and 0.00 uV at ss_cold, and -0.51 uV and -0.44 uV at ff_hot, against 39 uV to 154 uV for the block run alone. At tt it ran smooth from tap 0 to tap 1024 and was the same at every code. A deck of the ladder, the string and the tree alone gives the same taps as the whole DAC within 0.01 uV, and its ladder segments match the block run's to a part in 10^10, so the units are the same draws and the remainder lies between the tree and the model. The same deck solved with Sparse in place of KLU gives taps 1.4 uV to 2.4 uV away from KLU's (seed 2), with abstol at 1e-12 or 1e-15 alike, and at reltol 1e-10 with vntol 1e-12 the operating point no longer converges. The whole-DAC taps therefore carry about 1 uV to 3 uV of solver error, which is as large as the bench's tolerance, so the check sits at the simulator's floor and a seed can fail it by solver error alone. A draw that differs between the two runs moves tap 512 by tens of microvolts, which the check still sees.

## Guard over the 32 taps

In CI run E the ss_cold run of mismatch sample 3 stopped on this check at 3.25 uV, and a stopped run gives no figure at all, so the added DNL and INL of that sample were lost with the agreement. Tap 512 alone is also a weak test, because a draw that differs moves it by about 41 uV rms and would stay under a bound of 10 uV about one time in five.

Fix: the model now sits inside the codes bench, and the guard takes the largest difference over the 32 taps of the whole DAC's sweep against the model's taps at the same codes (the string block run loaded by the model's tree). Its bound is 10 uV, three times the 3.25 uV of that sample. A draw of the 1,024 units that differs at 0.74 % moves the 32 taps by a median worst of 56 uV, and none of 20,000 such draws stayed under 10 uV. A trip prints an error line and withholds inl_agreement_lsb alone, so the row model_agreement fails for lack of its figure and the command still exits 0 with every other figure.
