# Resistor string and window ladder

import numpy as np

UNITS = 1024


def levels(units, bottom, top, reference):
    """Tap voltages 0..1024 of the chain vss, bottom, units 0..1023, top, reference.

    V(k) = I (R_bottom + sum of r_i for i < k), with I = V_ref / (R_bottom + sum r_i + R_top)
    """
    units = np.asarray(units, dtype=float)
    current = reference / (bottom + units.sum() + top)
    return current * below(units, bottom)


def below(units, bottom):
    """Resistance from each tap down to vss."""
    return bottom + np.concatenate(([0.0], np.cumsum(units)))


def above(units, top):
    """Resistance from each tap up to the reference."""
    return top + np.concatenate((np.cumsum(units[::-1])[::-1], [0.0]))


def units_from_taps(taps, current):
    """Unit resistances from the tap voltages and the ladder current."""
    return np.diff(taps) / current


def ends_from_taps(taps, reference, current):
    """Ladder resistances below tap 0 and above tap 1024."""
    return taps[0] / current, (reference - taps[-1]) / current


def thevenin(units, bottom, top):
    """Resistance seen into each tap, with the reference as ground: R_below R_above / R_total."""
    lower, upper = below(units, bottom), above(units, top)
    return lower * upper / (lower + upper)


def transfer(units, bottom, top):
    """Voltage at tap j per ampere drawn from tap k, negated: R_below(min) R_above(max) / R_total."""
    lower, upper = below(units, bottom), above(units, top)
    total = lower[0] + upper[0]
    index = np.arange(lower.size)
    first = np.minimum.outer(index, index)
    last = np.maximum.outer(index, index)
    return lower[first] * upper[last] / total


def loaded_levels(units, bottom, top, reference, drawn):
    """Tap voltages with the currents drawn from taps 0..1024 (negative where a tap is fed)."""
    return levels(units, bottom, top, reference) - transfer(units, bottom, top) @ drawn
