# Drawn input pair: placement and gradient offset

import numpy as np

from .runs import RunError, number
from .wiring import read_lines

DEVICES = ("M1", "M2")
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# The pair runs in weak inversion, where a finger's current goes as exp(-Vt / (n Ut)). The
# slope factor of the kit's lvt NMOS there is taken as 1.4; it enters the second-order term only.
SLOPE_FACTOR = 1.4


def read_placement(path):
    """Gate centre (x, y in um) of every finger of M1 and M2 from the layout script's placement file."""
    fingers = {device: [] for device in DEVICES}
    for line_number, fields in read_lines(path):
        where = f"{path}:{line_number}"
        if len(fields) != 4:
            raise RunError(f"{where}: {len(fields)} fields, expected 4")
        if fields[1] not in fingers:
            raise RunError(f"{where}: device '{fields[1]}' is neither M1 nor M2")
        fingers[fields[1]].append((number(fields[2], where), number(fields[3], where)))
    first, second = (np.array(fingers[device]) for device in DEVICES)
    if len(first) == 0 or len(first) != len(second):
        raise RunError(f"{path}: {len(first)} fingers of M1 against {len(second)} of M2")
    sites = np.round(np.vstack((first, second)), 3)
    if len({tuple(site) for site in sites}) != len(sites):
        raise RunError(f"{path}: two fingers share a site")
    return first, second


def side_by_side(first, second):
    """The same fingers in one row at the drawn finger pitch, M1's all to the left of M2's."""
    xs = np.unique(np.round(np.concatenate((first[:, 0], second[:, 0])), 3))
    pitch = np.diff(xs).min() if len(xs) > 1 else 1.0
    count = len(first)
    x = np.arange(2 * count) * pitch
    row = np.column_stack((x, np.zeros(2 * count)))
    return row[:count], row[count:]


def effective_threshold(shift, temperature):
    """Threshold of parallel fingers in weak inversion, from each finger's threshold shift."""
    thermal = SLOPE_FACTOR * BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    return -thermal * np.log(np.mean(np.exp(-np.asarray(shift) / thermal)))


def offset(first, second, gradient, angle=0.0, temperature=27.0):
    """Input offset (V) that a linear threshold gradient (V per um, at angle radians) adds to the pair."""
    direction = np.array([np.cos(angle), np.sin(angle)])
    centre = np.vstack((first, second)).mean(axis=0)
    shift_first = gradient * (first - centre) @ direction
    shift_second = gradient * (second - centre) @ direction
    return effective_threshold(shift_first, temperature) - effective_threshold(shift_second, temperature)


def worst_offset(first, second, gradient, temperature=27.0, angles=360):
    """Largest offset over gradient directions, and its angle."""
    sweep = np.linspace(0.0, np.pi, angles, endpoint=False)
    offsets = np.array([offset(first, second, gradient, angle, temperature) for angle in sweep])
    worst = np.argmax(np.abs(offsets))
    return offsets[worst], sweep[worst]
