# CPU time of the model bench

The model bench was meant to take at most 3 minutes a run. It takes 7 to 15 minutes.

| Corner | Block runs, s | Whole DAC at 32 codes, s | Run, s (header written to last file) | Run folders |
|---|---|---|---|---|
| tt | 5.7, 5.5 | 489, 479 | 498, 488 | build/signoff/model-tt |
| ss_cold | 6.1, 5.3 | 885, 797 | 917, 831 | build/signoff/model-ss |
| ff_hot | 5.0, 5.3 | 405, 404 | 430, 429 | build/signoff/model-ff |

The runs are `signoff sim signoff/caval.toml model --corner CORNER --samples 2 -j 2` on commit 6957745, two at a time on the shared 8-core machine. At ss_cold, code 0 of sample 1 needed dynamic gmin stepping, as in the codes bench.

Cause: the block decks take 5 s to 6 s together, and the whole DAC at the 32 codes takes the rest, as in the codes bench. Its log (`rusage all`, seed 1 at tt) gives 48 s of model building and 383 s of analysis, of which 369 s load the devices: 786 Newton iterations at 0.47 s each, about 25 for each code. In the HSPICE compatibility mode that signoff's start-up file sets, each point of the dc sweep starts afresh from the nodesets and the junctions' initial voltages.

Tried: the sweep in ngspice's own mode, which starts each point from the one before. The same deck had not finished after 12 minutes, against 7 minutes in HSPICE mode, and it was stopped. The code pattern is no linear function of the sweep, so the predictor's first guess at each point is poor.

What remains: the transistor side of the model is the 32-code sweep, so a model run costs a codes run, and the row's 9 runs (3 samples at 3 corners) come to about 90 CPU-minutes at these rates, with the three ss_cold runs over 10 minutes each. A faster sweep for the codes bench would speed the model bench in the same way.

Fix: the model now runs inside the codes bench, whose one sweep of the whole DAC serves the added linearity and the model alike, so the model costs its block runs and no sweep of its own. In run C the block runs took 8.1 s at tt and 8.5 s and 7.2 s at ss_cold (samples 1 and 2), against 470 s, 776 s and 713 s for the sweep. The tt run took 500 CPU-seconds in all.
