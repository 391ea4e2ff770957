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


def nodesets(text):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    return re.findall(r"v\(([^)]+)\)", " ".join(line for line in lines if line.startswith(".nodeset")))


def ports(text, cell):
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    pytest.fail(f"no subcircuit {cell}")


def test_runs_from_rest_clear_every_start_value():
    # instance path of each cell in the caval benches, and the file that instantiates it
    paths = {"caval_bias": ["xbias"], "caval_core": ["xcore"], "caval_ota": ["xota"], "caval_rail": ["xrail"],
             "caval_tree": ["xcore", "xtree"]}
    parents = {"xbias": ROOT / "spice/caval_dac.spice", "xcore": ROOT / "spice/caval_dac.spice",
               "xota": ROOT / "spice/caval_dac.spice", "xrail": ROOT / "spice/caval_dac.spice",
               "xtree": BUILD / "caval_core.spice"}
    holding = {netlist.stem for netlist in BUILD.glob("caval_*.spice") if nodesets(netlist.read_text())}
    assert holding <= set(paths), f"start values in {sorted(holding - set(paths))}"

    # follow each start value up through the ports to the net that holds it
    def net(path, cell, node):
        text = (BUILD / f"{cell}.spice").read_text() if cell != "caval_dac" else (ROOT / "spice/caval_dac.spice").read_text()
        if not path:
            return ["xcaval", "xdac", node] if node not in ports(text, "caval_dac") else [node]
        names = ports(text, cell)
        if node not in names:
            return ["xcaval", "xdac", *path, node]
        parent = parents[path[-1]]
        line = next(words for words in (l.split() for l in re.sub(r"\n\+", " ", parent.read_text()).splitlines())
                    if words and words[0] == path[-1])
        upper = line[1:1 + len(names)][names.index(node)]
        above = "caval_dac" if parent.name == "caval_dac.spice" else parent.stem
        return net(path[:-1], above, upper)

    expected = set()
    for cell, path in paths.items():
        netlist = BUILD / f"{cell}.spice"
        if not netlist.exists():
            pytest.fail(f"{netlist} is missing; run make first")
        expected |= {".".join(net(path, cell, node)) for node in nodesets(netlist.read_text())}
    expected |= {".".join(net([], "caval_dac", node))
                 for node in nodesets((ROOT / "spice/caval_dac.spice").read_text())}

    # every cell's start values, and only those, are cleared
    rest = (ROOT / "benches/include/rest.sp").read_text()
    cleared = dict(re.findall(r"v\(([^)]+)\)=(\S+)", rest))
    print(f"rest: {len(cleared)} nodes cleared of {len(expected)} start values")
    assert len(expected) > 60
    assert set(cleared) == expected
    assert set(cleared.values()) == {"0"}
