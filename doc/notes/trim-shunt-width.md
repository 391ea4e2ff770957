# Trim shunts in narrow poly

The first trim network shunted each portion of the ladder through res_high_po_0p35 strings of a few hundred um. On the ladder and string alone (schematic, the headers of run H at tt, ss_cold sample 1 and ff_hot sample 1), each bit's step came out 2 % to 3 % larger at ss_cold and 3 % smaller at ff_hot than at tt. At the reset words the network already shunts about 46 string units, so the ends would have moved by about 1 unit (0.4 LSB at code 0) between corners at a fixed word, against the 0.1 LSB that the trim may add.

Cause: a bit's step is P^2 / (P + Rx). The 2.85 um segments of P carry about 24 % of their resistance in their contact heads, which have no temperature coefficient in the kit's model, and a long 0.35 um string carries almost none. The narrow string also follows the poly width corner about eight times as strongly as a 2.85 um segment.

Fix: every shunt string is made of the ladder's own segment, 2.85 um x 3.1 um, so P and Rx share out heads and bodies alike. The switches' resistance was then the only spread left, and wider switches (NMOS 4 um, PMOS 16 um and 40 um) bring it under 0.07 LSB across the corners (trim_switches in make diagnostics).
