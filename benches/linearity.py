# DAC static linearity

import math
import os
import sys

import numpy as np

TAPS = np.arange(1025)
PAIRS = np.arange(1, 16)
CODES = np.sort(np.concatenate(([0, 1023], 64 * PAIRS - 1, 64 * PAIRS)))


class BadInput(Exception):
    pass


def number(field, where):
    try:
        value = float(field)
    except ValueError:
        value = None
    if value is None or "_" in field:
        raise BadInput(f"{where}: '{field}' is not a number")
    if not math.isfinite(value):
        raise BadInput(f"{where}: '{field}' is not finite")
    return value


def read_table(path, fields, codes, key="code"):
    """Values after the key on each line, in the order of codes."""
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise BadInput(f"cannot read {path}: not text")
    if not "".join(lines).strip():
        raise BadInput(f"{path} is empty")

    # check every line
    wanted = set(int(code) for code in codes)
    seen = {}
    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        parts = line.split()
        if len(parts) != fields:
            raise BadInput(f"{where}: {len(parts)} fields, expected {fields}")
        values = [number(part, where) for part in parts]
        if values[0] != int(values[0]):
            raise BadInput(f"{where}: {key} '{parts[0]}' is not an integer")
        code = int(values[0])
        if code not in wanted:
            raise BadInput(f"{where}: unexpected {key} {code}")
        if code in seen:
            raise BadInput(f"{where}: {key} {code} repeats line {seen[code][0]}")
        seen[code] = (line_number, values[1:])

    # check every code present
    missing = sorted(wanted - set(seen))
    if missing:
        raise BadInput(f"{path}: {len(missing)} {key}s missing, first {missing[0]}")
    return np.array([seen[int(code)][1] for code in codes])


def endpoint_lsb(x, name):
    span = x[1023] - x[0]
    if not span > 0:
        raise BadInput(f"{name} at code 1023 ({x[1023]:.6g} V) is not above code 0 ({x[0]:.6g} V)")
    return span / 1023


def tap_figures(voltage):
    """voltage: taps 0..1024 in code order."""
    lsb = endpoint_lsb(voltage, "tap")
    code = TAPS[:1024]
    step = np.diff(voltage[code]) / lsb
    inl = (voltage[code] - voltage[0]) / lsb - code
    return {
        "dnl_lsb": np.abs(step - 1).max(),
        "min_step_lsb": step.min(),
        "inl_lsb": np.abs(inl).max(),
        "tap0_v": voltage[0],
        "tap1024_v": voltage[1024],
        "lsb_uv": lsb * 1e6,
    }


def code_linearity(values, name):
    """INL at CODES and DNL across the pairs, from values at CODES."""
    x = np.full(1024, np.nan)
    x[CODES] = values
    lsb = endpoint_lsb(x, name)
    inl = (x[CODES] - x[0]) / lsb - CODES
    dnl = (x[64 * PAIRS] - x[64 * PAIRS - 1]) / lsb - 1
    return inl, dnl, x


def added_figures(table):
    """table: tap and output voltage at CODES, in code order."""
    tap_inl, tap_dnl, tap = code_linearity(table[:, 0], "tap")
    out_inl, out_dnl, out = code_linearity(table[:, 1], "output")
    return {
        "dnl_added_lsb": np.abs(out_dnl - tap_dnl).max(),
        "inl_added_lsb": np.abs(out_inl - tap_inl).max(),
        "added_offset_mv": (out[0] - tap[0]) * 1e3,
        "added_gain_error_pct": ((out[1023] - out[0]) / (tap[1023] - tap[0]) - 1) * 100,
    }


def main(name, fields, codes, figures, key):
    """Read $SIGNOFF_DIR/NAME.txt, or the file named by the argument, and print figures."""
    script = os.path.basename(sys.argv[0])
    try:
        if len(sys.argv) > 2:
            raise BadInput(f"usage: {script} [FILE]")
        if len(sys.argv) == 2:
            path = sys.argv[1]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.txt")
        else:
            raise BadInput("SIGNOFF_DIR is not set and no file is named")
        table = read_table(path, fields, codes, key)
        print(f"read {len(table)} {key}s from {path}", file=sys.stderr)
        with np.errstate(all="ignore"):
            results = figures(table)
        if not np.isfinite(list(results.values())).all():
            raise BadInput(f"{path}: values out of range, figures not finite")
    except BadInput as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1

    # print figures
    for figure, value in results.items():
        print(f"{figure} = {value:.9g}")
    return 0
