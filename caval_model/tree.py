# Selector tree leakage and path

import numpy as np

LEVELS = 10
TAPS = 2**LEVELS
PAIRS_PER_CELL = 4


def joined_levels(code):
    """Levels through which each tap reaches the tree over conducting switches.

    A tap stays joined up to the first level whose select bit it does not share with the code.
    """
    differ = np.arange(TAPS) ^ int(code)
    joined = np.zeros(TAPS, dtype=int)
    for level in range(1, LEVELS + 1):
        joined += (differ & (2**level - 1)) == 0
    return joined


def junction_pairs(code):
    """NMOS and PMOS diffusion pairs on each tap for a code.

    Every tap carries its own leaf input. Each tree node below the top adds two pairs of its
    cell's output and one of its parent's input, and the top node adds its cell's two pairs.
    """
    joined = joined_levels(code)
    return 1 + 3 * np.minimum(joined, LEVELS - 1) + 2 * (joined == LEVELS)


def leakage_drawn(code, taps, signal, nwell, pwell):
    """Currents drawn from taps 0..1024 by the tree's junctions.

    signal, nwell and pwell give a cell's current against tap voltage: drawn from its signal
    terminals, supplied by its n-well (tap 1024) and absorbed by its p-well (tap 0).
    """
    pairs = junction_pairs(code) / PAIRS_PER_CELL
    voltage = np.asarray(taps)[:TAPS]
    drawn = np.zeros(TAPS + 1)
    drawn[:TAPS] = pairs * signal(voltage)
    drawn[TAPS] += np.sum(pairs * nwell(voltage))
    drawn[0] -= np.sum(pairs * pwell(voltage))
    return drawn


def path_drop(path_resistance, input_current, pair_current):
    """Voltage from the selected tap down to the tree output.

    Each level's switch holds a tenth of the path resistance and carries the buffer's input
    current and the leakage of the nodes at its level and above: three pairs on each node up
    to level nine and two on the top node.
    """
    node_pairs = [3] * (LEVELS - 1) + [2]
    carried = sum(level * pairs for level, pairs in enumerate(node_pairs, 1))
    return path_resistance * (input_current + pair_current * carried / LEVELS)
