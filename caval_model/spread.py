# DNL and INL yield from the unit spread

import numpy as np

from .linearity import TOP_CODE

DNL_LIMIT = 0.5
INL_LIMIT = 1.0


def unit_spread(units):
    """Relative sigma of the units that set taps 0..1023."""
    shaping = np.asarray(units, dtype=float)[:TOP_CODE]
    return float(np.std(shaping / shaping.mean(), ddof=1))


def worst_linearity(units):
    """Worst DNL, worst INL and smallest step in LSB of each string, one string a row."""
    units = np.atleast_2d(units)[:, :TOP_CODE]
    taps = np.concatenate((np.zeros((len(units), 1)), np.cumsum(units, axis=1)), axis=1)
    lsb = taps[:, -1:] / TOP_CODE
    inl = taps / lsb - np.arange(TOP_CODE + 1)
    step = units / lsb
    return np.abs(step - 1).max(axis=1), np.abs(inl).max(axis=1), step.min(axis=1)


def linearity_yield(spread, samples=10000, seed=1, pattern=None, chunk=1000):
    """Share of strings within the DNL and INL limits and monotonic, and each string's worst figures.

    Each string draws its units as 1 + spread x N(0, 1) on top of the pattern (relative unit
    values, 1 by default), from a generator of the given seed.
    """
    generator = np.random.default_rng(seed)
    pattern = np.ones(TOP_CODE + 1) if pattern is None else np.asarray(pattern, dtype=float)
    dnl, inl, step = [], [], []
    for start in range(0, samples, chunk):
        count = min(chunk, samples - start)
        units = pattern * (1 + spread * generator.standard_normal((count, pattern.size)))
        worst = worst_linearity(units)
        dnl.append(worst[0])
        inl.append(worst[1])
        step.append(worst[2])
    dnl, inl, step = map(np.concatenate, (dnl, inl, step))
    passing = (dnl <= DNL_LIMIT) & (inl <= INL_LIMIT) & (step > 0)
    return passing.mean(), dnl, inl
