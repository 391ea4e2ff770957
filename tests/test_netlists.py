# Netlist wiring tests

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def lines(path):
    """Words of each line of a netlist, with continuations joined."""
    if not path.exists():
        pytest.fail(f"{path} is missing; run make first")
    return [line.split() for line in re.sub(r"\n\+", " ", path.read_text()).splitlines() if line.split()]


def instances(path, cell):
    """Instance lines of a subcircuit netlist that call the cell."""
    return [words for words in lines(path) if words[-1] == cell]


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


def netlist(cell):
    return ROOT / "spice/caval_dac.spice" if cell == "caval_dac" else BUILD / f"{cell}.spice"


def nodesets(cell):
    return [node for words in lines(netlist(cell)) if words[0] == ".nodeset"
            for node in re.findall(r"v\(([^)]+)\)", " ".join(words))]


def ports(cell):
    for words in lines(netlist(cell)):
        if words[:2] == [".subckt", cell]:
            return words[2:]
    pytest.fail(f"no subcircuit {cell}")


def include_nodesets(name):
    """Start values of a bench include, as node to value."""
    text = (ROOT / "benches/include" / name).read_text()
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(l for l in text.splitlines() if l.startswith(".nodeset"))))


def test_drawn_cells_carry_no_start_values():
    for cell in ["caval_bias", "caval_ota", "caval_filter", "caval_rail"]:
        assert not nodesets(cell), f"{cell} holds start values, which its extraction would lose"


def test_start_values_agree_across_the_bench_includes():
    dac = include_nodesets("start_dac.sp")
    caval = include_nodesets("start_caval.sp")
    blocks = include_nodesets("start_blocks.sp")
    rail = include_nodesets("start_rail.sp")
    print(f"start values: {len(dac)} in caval_dac, {len(blocks)} of the blocks, {len(rail)} of the rail")
    assert caval == {f"xcaval.{node}": value for node, value in dac.items()}
    assert {f"xdac.{node}": value for node, value in blocks.items()} | {"xdac.vsw": rail["vsw"]} == dac


def test_runs_from_rest_clear_every_start_value():
    # instance path of each cell below caval_dac in the caval benches, and the cell of each level
    paths = {"caval_dac": [], "caval_core": ["xcore"], "caval_tree": ["xcore", "xtree"]}
    levels = {(): "caval_dac", ("xcore",): "caval_core"}
    holding = {path.stem for path in BUILD.glob("caval_*.spice") if nodesets(path.stem)}
    assert holding <= set(paths), f"start values in {sorted(holding - set(paths))}"

    # follow each start value up through the ports to the net that holds it
    def net(path, cell, node):
        names = ports(cell)
        if node not in names:
            return ".".join(["xcaval", "xdac", *path, node])
        if not path:
            return node
        parent = levels[tuple(path[:-1])]
        line = next(words for words in lines(netlist(parent)) if words[0] == path[-1])
        return net(path[:-1], parent, line[1 + names.index(node)])

    expected = {net(path, cell, node) for cell, path in paths.items() for node in nodesets(cell)}
    expected |= set(include_nodesets("start_caval.sp"))

    # every cell's start values and every start value of the bench include, and only those, are cleared
    rest = (ROOT / "benches/include/rest.sp").read_text()
    cleared = dict(re.findall(r"v\(([^)]+)\)=(\S+)", rest))
    print(f"rest: {len(cleared)} nodes cleared of {len(expected)} start values")
    assert len(expected) > 60
    assert set(cleared) == expected
    assert set(cleared.values()) == {"0"}
