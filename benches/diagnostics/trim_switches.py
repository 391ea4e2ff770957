#!/usr/bin/env python3
# Trim switch error

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from caval_model import trim  # noqa: E402
from caval_model.dac import LSB  # noqa: E402
from caval_model.runs import RunError, read_table  # noqa: E402

REFERENCE = (trim.TOP, 0)
STRING_UNITS = 1024


def ideal_ends(table):
    """Window ends that ideal switches would give, scaled from the first row, at which no switch is on."""
    words, low, high = table[:, :2].astype(int), table[:, 2], table[:, 3]
    if tuple(words[0]) != REFERENCE:
        raise RunError(f"the first row holds words {tuple(words[0])}, not {REFERENCE}")
    current = (high[0] - low[0]) / STRING_UNITS
    bottom, top = trim.sections(REFERENCE)
    segment = low[0] / current / bottom
    reference = high[0] + current * top * segment
    ends = []
    for pair in words:
        bottom, top = np.array(trim.sections(tuple(pair))) * segment
        total = bottom + STRING_UNITS + top
        ends.append((reference * bottom / total, reference * (bottom + STRING_UNITS) / total))
    return np.array(ends)


def figures(table):
    """Each end's shift from the switches' resistance, in LSB, at every pair of words."""
    error = (table[:, 2:4] - ideal_ends(table)) / LSB
    results = {}
    for (bottom, top), (low, high) in zip(table[1:, :2].astype(int), error[1:]):
        results[f"code0_lsb_{bottom}_{top}"] = low
        results[f"code1023_lsb_{bottom}_{top}"] = high
    results["worst_lsb"] = np.abs(error[1:]).max()
    return results


def main():
    try:
        if len(sys.argv) == 2:
            path = Path(sys.argv[1])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "trim_switches.txt"
        else:
            raise RunError("SIGNOFF_DIR is not set and no file is named")
        table = read_table(path, 4)
        if len(table) < 2:
            raise RunError(f"{path}: {len(table)} rows, expected the reference and more")
        results = figures(table)
    except RunError as error:
        print(f"trim_switches: error: {error}", file=sys.stderr)
        return 1
    print(f"trim_switches: read {len(table)} pairs of words from {path}", file=sys.stderr)

    # print figures
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
