# Tree leaves on the old well nets

After the tree's wells moved onto the window's ends, the first netlist of caval_tree still gave the 512 leaf cells the old labels vsw and vss. The new cell has one more port, so each leaf's n-well landed on a local net that reached nothing, and its p-well on vss. The operating point needed gmin stepping even at tt, and gmin and source stepping both failed at tt without the cells' junction models.

Cause: the labels were rewritten level by level with a pattern that matched only positive x coordinates, and the leaf level is drawn at x = -120.

Fix: the leaf level is relabelled like the other nine, and tests/test_netlists.py checks that all 1,023 cells reach nwell, pwell and vss and that caval_core ties the wells to tap[1024] and tap[0].
