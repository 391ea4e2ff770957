# Trimmed offset at ss_cold with mismatch

In run L, words found at 27 C and 1.8 V left code 0 between 0.30 LSB and 0.72 LSB low at -40 C and 1.62 V in the five ss_cold samples, two of them past the row's 0.5 LSB (-0.72 and -0.53), while the same corner without mismatch gave -0.13 LSB and every tt sample stayed within 0.07 LSB.

Cause: not traced. The drift from 27 C to -40 C differs from sample to sample (-0.24 LSB to -0.76 LSB), so the buffer's mismatch offset, which changes with temperature, is the likely part; the divider that Rf forms with the pin's 1 GOhm adds about -0.2 LSB at every sample.

Fix: none yet. The row trimmed_offset stands on the pending list with its worst figure.
