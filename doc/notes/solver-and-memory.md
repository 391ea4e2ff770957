# Slow operating points and out-of-memory runs

The first operating point of the whole DAC took 110 s, and a noise run was killed by the kernel while other benches ran beside it.

Cause: the kit's transistor models are subcircuits that hold their bins, so each of the tree's 4,092 devices expands to about 40 model cards. A whole-DAC run then holds about 2.6 GB, and the Sparse solver spends most of its time reordering the 24,000-node matrix.

Fix: the configuration sets `klu`, which solves the same operating point in 14 s; only the noise bench goes back to Sparse. CI ran signoff with seven jobs (`make test`, SIGNOFF_JOBS), which kept seven runs of that size within the machine's 24 GB.

A second failure came later. The CI of commit 0567118 failed, with a printout that shows only its end, and its rerun in a fresh clone on this 8-core machine (7 jobs) ended SIGNOFF FAIL: the kernel killed four ngspice runs for want of memory, and four of the six startup runs gave no value for the rows startup and power_on.

Cause: a whole-DAC run now peaks at 3.7 GB (VmHWM 3,720,644 kB in the startup bench at tt; the kernel's table at each kill listed seven ngspice processes, most of them at 3.7 GB), where run H's codes sweep held 2.6 GB. The trim's shunt strings came in between; the growth was not traced further. The Makefile still allowed one job for each 3 GB, so seven runs asked for about 26 GB of the 24.7 GB.

Fix: `make jobs` allows one job for each 4 GB of MemTotal, six on this machine and still two on two cores, and a unit test holds the job count's runs, at that peak, within MemTotal.
