# Noise analysis aborted on its operating point

The noise bench stopped with "Too many iterations without convergence" and printed no figure, although the `op` before it had converged.

Cause: the whole DAC converged only through dynamic gmin stepping, and with the Sparse solver (KLU cannot run `.noise`) the operating point that `.noise` computes for itself did not converge from zero. The input source also had no ac value, which `.noise` needs.

Fix: nodesets near the solution for vsw, the beta multiplier and the buffer (now held in the cells caval_rail, caval_bias and caval_ota), so the operating point converges by plain Newton iteration, and the noise bench gives vref an ac value of 1.
