# Drawn string: placement, jumps and gradients

import numpy as np

from .runs import RunError, number

COLUMNS = 32
ROWS = 32
PITCH_X = 6.21
PITCH_Y = 7.78

# sheet and via resistances of the Magic technology file, nominal and high
SHEET = {"nominal": 0.047, "high": 0.056}
VIA = {"nominal": {"via1": 4.5, "via2": 3.41, "via3": 3.41}, "high": {"via1": 15.0, "via2": 8.0, "via3": 8.0}}
JUMP_FIELDS = ["pass", "tap", "side", "from_column", "to_column", "pitches", "track_width_um", "neck_width_um",
               "squares_each_riser", "squares_track", "total_squares", "via1", "via2", "via3"]


def read_lines(path):
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RunError(f"cannot read {path}: not text") from None
    numbered = [(number_, line.split()) for number_, line in enumerate(lines, 1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise RunError(f"{path} is empty")
    return numbered


def read_placement(path):
    """Row and column of units 0..1023 from the layout script's placement file."""
    placement = np.full((ROWS * COLUMNS, 2), -1)
    for line_number, fields in read_lines(path):
        where = f"{path}:{line_number}"
        if len(fields) != 3:
            raise RunError(f"{where}: {len(fields)} fields, expected 3")
        unit, row, column = (int(number(field, where)) for field in fields)
        if not 0 <= unit < ROWS * COLUMNS or not 0 <= row < ROWS or not 0 <= column < COLUMNS:
            raise RunError(f"{where}: unit {unit} at row {row}, column {column} is outside the array")
        if placement[unit, 0] >= 0:
            raise RunError(f"{where}: unit {unit} is placed twice")
        placement[unit] = row, column
    missing = np.flatnonzero(placement[:, 0] < 0)
    if missing.size:
        raise RunError(f"{path}: {missing.size} units missing, first {missing[0]}")
    if len({tuple(site) for site in placement}) != ROWS * COLUMNS:
        raise RunError(f"{path}: two units share a site")
    return placement


def read_jumps(path):
    """Tap, squares and via cuts of each jump from the layout script's jump report."""
    jumps = []
    for line_number, fields in read_lines(path):
        where = f"{path}:{line_number}"
        if len(fields) != len(JUMP_FIELDS):
            raise RunError(f"{where}: {len(fields)} fields, expected {len(JUMP_FIELDS)}")
        values = dict(zip(JUMP_FIELDS, fields))
        jump = {name: number(values[name], where) for name in ("tap", "total_squares", "via1", "via2", "via3")}
        if jump["tap"] % COLUMNS or not 0 < jump["tap"] < ROWS * COLUMNS:
            raise RunError(f"{where}: tap {jump['tap']:g} is not a column end")
        jumps.append(jump)
    taps = [jump["tap"] for jump in jumps]
    if sorted(taps) != [COLUMNS * k for k in range(1, COLUMNS)]:
        raise RunError(f"{path}: {len(set(taps))} jumps, expected one at each of the {COLUMNS - 1} column ends")
    return sorted(jumps, key=lambda jump: jump["tap"])


def jump_resistance(jump, corner="nominal"):
    """Metal squares times the sheet resistance, and the via arrays at both ends.

    The report counts cuts for both ends together. via3 stands twice in each end, in the stack
    and under the pad, so its cuts are split evenly between the two.
    """
    via = VIA[corner]
    ends = 2 * (via["via1"] / (jump["via1"] / 2) + via["via2"] / (jump["via2"] / 2))
    ends += 4 * via["via3"] / (jump["via3"] / 4)
    return jump["total_squares"] * SHEET[corner] + ends


def chain(unit, jumps, corner="nominal", extra=0.0):
    """Unit resistances along the chain with each jump in the step that ends at its tap."""
    units = np.full(ROWS * COLUMNS, float(unit))
    extra = np.broadcast_to(extra, (len(jumps),))
    for jump, added in zip(jumps, extra):
        units[int(jump["tap"]) - 1] += jump_resistance(jump, corner) + added
    return units


def serpentine():
    """Columns in order, running up and down in turn."""
    unit = np.arange(ROWS * COLUMNS)
    column, step = unit // ROWS, unit % ROWS
    return np.column_stack((np.where(column % 2 == 0, step, ROWS - 1 - step), column))


def gradient(placement, unit, slope_x, slope_y):
    """Unit resistances under a linear gradient (fraction per um) about the array's centre."""
    x = (placement[:, 1] - (COLUMNS - 1) / 2) * PITCH_X
    y = (placement[:, 0] - (ROWS - 1) / 2) * PITCH_Y
    return unit * (1 + slope_x * x + slope_y * y)


def interleaved():
    """The layout script's order: columns 0, 31, 1, 30 ... 16, up and down in turn."""
    unit = np.arange(ROWS * COLUMNS)
    rounds, step = unit // ROWS, unit % ROWS
    even = rounds % 2 == 0
    row = np.where(even, step, ROWS - 1 - step)
    column = np.where(even, rounds // 2, COLUMNS - 1 - rounds // 2)
    return np.column_stack((row, column))
