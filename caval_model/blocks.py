# Parameters from the block runs

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import buffer, postfilter, string
from .runs import RunError, read_table

TAPS = np.arange(1025)
TREE_POINTS = 65
BUFFER_POINTS = 17
FILTER_HZ = 100.0
NOISE_POINTS = 71


@dataclass
class Parameters:
    """What the model takes from the block runs of one corner and seed."""
    run: str
    temperature: float
    taps: np.ndarray
    reference: float
    current: float
    tree: np.ndarray
    transfer: np.ndarray
    filter_ratio: complex
    noise: np.ndarray

    @property
    def units(self):
        return string.units_from_taps(self.taps, self.current)

    @property
    def ends(self):
        return string.ends_from_taps(self.taps, self.reference, self.current)

    @property
    def window(self):
        return self.taps[0], self.taps[-1]

    def leakage(self, column):
        """A cell's current against tap voltage, by the tree run's column name."""
        index = ["voltage", "signal", "nwell", "pwell", "top", "bottom", "path"].index(column)
        return lambda voltage: np.interp(voltage, self.tree[:, 0], self.tree[:, index])

    @property
    def buffer_coefficients(self):
        return buffer.fit_transfer(self.transfer[:, 0], self.transfer[:, 1])

    def input_current(self, voltage):
        return np.interp(voltage, self.transfer[:, 0], self.transfer[:, 3])

    @property
    def filter_resistance(self):
        return float(np.mean(postfilter.resistance_from_divider(self.transfer[:, 1], self.transfer[:, 2])))

    @property
    def capacitance(self):
        return postfilter.capacitance_from_response(self.filter_ratio, FILTER_HZ, self.filter_resistance)


def check_sweep(table, path, low, high, points):
    expected = np.linspace(low, high, points)
    if len(table) != points:
        raise RunError(f"{path}: {len(table)} rows, expected {points}")
    if np.abs(table[:, 0] - expected).max() > 1e-6:
        raise RunError(f"{path}: the swept voltages do not run from tap 0 ({low:.6g} V) to tap 1024 ({high:.6g} V)")


def read_string(folder):
    """Taps 0..1024, the reference and the ladder current of the string block run."""
    folder = Path(folder)
    taps = read_table(folder / "string.txt", 2, TAPS)[:, 1]
    ladder = read_table(folder / "ladder.txt", 2, [0, 1])[:, 1]
    reference, current = ladder
    if not current > 0:
        raise RunError(f"{folder / 'ladder.txt'}: ladder current {current:.6g} A is not positive")
    if not 0 < taps[0] < taps[-1] < reference:
        raise RunError(f"{folder / 'string.txt'}: taps 0 and 1024 ({taps[0]:.6g} V, {taps[-1]:.6g} V) "
                       f"are not inside 0 to {reference:.6g} V")
    return taps, reference, current


def read(folder, temperature):
    """Every block run's parameters from one run folder."""
    folder = Path(folder)
    taps, reference, current = read_string(folder)
    low, high = taps[0], taps[-1]

    # tree: voltage, signal, n-well, p-well, off input at each end, path resistance
    tree = read_table(folder / "tree.txt", 7)
    check_sweep(tree, folder / "tree.txt", low, high, TREE_POINTS)
    if not (tree[:, 6] > 0).all():
        raise RunError(f"{folder / 'tree.txt'}: a path resistance is not positive")

    # buffer: input, buffer, output, input current
    transfer = read_table(folder / "buffer.txt", 4)
    check_sweep(transfer, folder / "buffer.txt", low, high, BUFFER_POINTS)
    ratio = read_table(folder / "filter.txt", 2, [0, 1])[:, 1]
    if not ratio[0] > 1 or not ratio[1] > 0:
        raise RunError(f"{folder / 'filter.txt'}: V(buffer)/V(out) = {ratio[0]:.6g} + j{ratio[1]:.6g} is no low-pass divider")

    # noise: frequency, buffer density at its input and density at the pin, both frequencies
    noise = read_table(folder / "noise.txt", 4)
    if len(noise) != NOISE_POINTS or not np.allclose(noise[:, 0], np.logspace(0, 7, NOISE_POINTS), rtol=1e-6):
        raise RunError(f"{folder / 'noise.txt'}: expected {NOISE_POINTS} frequencies from 1 Hz to 10 MHz, 10 a decade")
    if not np.array_equal(noise[:, 0], noise[:, 2]) or not (noise[:, [1, 3]] > 0).all():
        raise RunError(f"{folder / 'noise.txt'}: the two spectra do not share their frequencies or a density is not positive")
    return Parameters(str(folder), temperature, taps, reference, current, tree, transfer, complex(*ratio), noise[:, [0, 1, 3]])
