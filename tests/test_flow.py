# Flow bench tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def reports(folder, slow="flow_timing_a.rpt", fast="flow_timing_b.rpt", log="flow_route_clean.log",
            drc="empty.txt", routes="flow_routes_clean.rpt"):
    """A report folder as the bench leaves it, made from the named cases."""
    names = {"timing_slow.rpt": slow, "timing_fast.rpt": fast, "5_2_route.log": log,
             "5_route_drc.rpt": drc, "routes.rpt": routes}
    for target, case in names.items():
        if case is not None:
            shutil.copy(CASES / case, folder / target)
    return folder


def test_known_answer(tmp_path):
    result = flow.figures(reports(tmp_path))
    assert result == {"setup_slack_ns": 9.2001, "hold_slack_ns": 0.1359, "route_violations": 0}


def test_worst_of_both_orders(tmp_path):
    # slow worse in setup and fast worse in hold, then the other way round
    for slow, fast in (("flow_timing_a.rpt", "flow_timing_b.rpt"), ("flow_timing_b.rpt", "flow_timing_a.rpt")):
        folder = tmp_path / slow.removesuffix(".rpt")
        folder.mkdir()
        result = flow.figures(reports(folder, slow=slow, fast=fast))
        assert result["setup_slack_ns"] == 9.2001
        assert result["hold_slack_ns"] == 0.1359


def test_negative_slack_keeps_its_sign(tmp_path):
    for slow, fast in (("flow_timing_negative.rpt", "flow_timing_a.rpt"),
                       ("flow_timing_a.rpt", "flow_timing_negative.rpt")):
        folder = tmp_path / slow.removesuffix(".rpt")
        folder.mkdir()
        result = flow.figures(reports(folder, slow=slow, fast=fast))
        assert result["setup_slack_ns"] == -0.4210
        assert result["hold_slack_ns"] == -0.0375


def test_violations_add_unrouted_nets(tmp_path):
    result = flow.figures(reports(tmp_path, log="flow_route.log", drc="flow_drc_2.rpt",
                                  routes="flow_routes_unrouted.rpt"))
    assert result["route_violations"] == 3


@pytest.mark.parametrize("case", [
    {"slow": "flow_timing_garbled.rpt"},
    {"fast": "flow_timing_no_setup.rpt"},
    {"slow": "flow_timing_infinite.rpt"},
    {"fast": "flow_timing_unconstrained.rpt"},
    {"slow": "flow_timing_unclocked.rpt"},
    {"fast": "flow_timing_unannotated.rpt"},
    {"slow": "empty.txt"},
    {"fast": "garbage.bin"},
    {"log": "flow_route_unfinished.log"},
    {"log": "flow_route.log"},
    {"log": "flow_route_clean.log", "drc": "flow_drc_2.rpt"},
    {"log": "flow_route.log", "drc": "flow_drc_garbled.rpt"},
    {"routes": "flow_routes_garbled.rpt"},
    {"routes": "empty.txt"},
    {"slow": None},
    {"fast": None},
    {"log": None},
    {"drc": None},
    {"routes": None},
], ids=lambda case: "-".join(f"{key}={value}" for key, value in case.items()))
def test_missing_or_garbled_input_fails(tmp_path, case):
    with pytest.raises(flow.FlowError) as error:
        flow.figures(reports(tmp_path, **case))
    print(error.value)


def test_liberty_of_each_corner():
    libraries = flow.corner_libraries((ROOT / "flow" / "config.mk").read_text())
    assert libraries == {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
    with pytest.raises(flow.FlowError):
        flow.corner_libraries("export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib\n")


def test_constraints_derate_five_percent():
    sdc = (ROOT / "flow" / "caval_ctrl.sdc").read_text().splitlines()
    assert "set_timing_derate -early 0.95" in sdc
    assert "set_timing_derate -late 1.05" in sdc


def test_routed_flow_gives_every_figure(tmp_path):
    if not (ROOT / "build" / "flow" / "caval_ctrl.v").exists():
        pytest.fail("build/flow is missing; run make flow first")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "benches/flow.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    assert names == ["setup_slack_ns", "hold_slack_ns", "route_violations"]
