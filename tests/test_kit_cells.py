# Kit cells of the routed logic against the configurations

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = ["signoff/caval.toml", "benches/diagnostics/smoke.toml"]


def routed_cells():
    path = ROOT / "build" / "flow" / "caval_ctrl.v"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make flow first")
    return set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", path.read_text(), re.MULTILINE))


@pytest.mark.parametrize("configuration", CONFIGURATIONS)
def test_configuration_lists_exactly_the_routed_cells(configuration):
    entries = tomllib.loads((ROOT / configuration).read_text()).get("cell", [])
    listed = {entry["name"]: entry for entry in entries if entry["name"].startswith("sky130_fd_sc_hd__")}
    used = routed_cells()
    print(f"{configuration}: {len(used)} kit cells routed, {len(listed)} listed")
    assert sorted(used - set(listed)) == [], "routed but not listed"
    assert sorted(set(listed) - used) == [], "listed but not routed"
    for name, entry in listed.items():
        assert entry.get("parasitics") == "c", name
