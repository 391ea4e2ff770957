# Netlist wiring tests

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def instances(path, cell):
    """Instance lines of a subcircuit netlist that call the cell, with continuations joined."""
    if not path.exists():
        pytest.fail(f"{path} is missing; run make first")
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split() for line in text.splitlines() if line.split() and line.split()[-1] == cell]


def test_every_tree_cell_reaches_both_wells():
    cells = instances(BUILD / "caval_tree.spice", "caval_mux2")
    print(f"tree: {len(cells)} caval_mux2")
    assert len(cells) == 1023
    for words in cells:
        assert words[-4:-1] == ["nwell", "pwell", "vss"], words[0]


def test_core_ties_the_wells_to_the_window_ends():
    trees = instances(BUILD / "caval_core.spice", "caval_tree")
    assert len(trees) == 1
    assert trees[0][-4:-1] == ["tap_1024_", "tap_0_", "vss"]
