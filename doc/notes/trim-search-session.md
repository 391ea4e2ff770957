# Trim search through ngspice's shared library

The first codes bench with the trim held the whole DAC in ngspice's shared library from Python, so that benches/codes.py could run the search itself between operating points. At tt its 32-code sweep took 778 s of CPU and the process held 3.7 GB, where the same sweep in batch ngspice had taken about 360 s and 2.6 GB (run H). Seven such runs would not fit in the machine's 23 GB.

Cause: not traced. On a small deck (the string block run) the shared library took 26 % more CPU than batch ngspice.

Fix: the codes deck runs in batch ngspice and holds the search in its own control section (benches/model/dac.sp), the same steps as caval_model/trim.py: three probes, then up to two Newton steps from the best trial, each rounded to the neighbour that the measured steps predict best. It writes every trial to trim.txt, and benches/codes.py replays the Python search against that file and fails unless the deck measured exactly the words that the search asks for, in the same order, and read back the words it chose.
