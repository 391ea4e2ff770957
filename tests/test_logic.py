# Logic bench tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic.py"
RTL = ROOT / "rtl" / "caval_ctrl.sv"
FAULTS = ROOT / "tests" / "faults"
LIBERTY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
sys.path.insert(0, str(ROOT / "benches"))

from logic import BenchError, figure, wake_netlist  # noqa: E402

FLOPS = """
  sky130_fd_sc_hd__dfrtp_1 _21_ (
    .CLK(clk),
    .D(_02_),
    .Q(code[0]),
    .RESET_B(ready_sync)
  );
  sky130_fd_sc_hd__dfrtp_4 \\ready_meta$_DFF_PN0_  (.CLK(clknet_1_0__leaf_clk), .D(net3), .Q(ready_meta), .RESET_B(sync_clear_n));
  sky130_fd_sc_hd__dfxtp_1 plain (.CLK(clk), .D(d), .Q(q));
  sky130_fd_sc_hd__dfstp_2 \\trim_lo[6]$_DFFE_PN1P_  (.CLK(clk), .D(_07_), .Q(trim_lo[6]), .SET_B(ready_sync));
"""


def bench(tmp_path, *options):
    command = [sys.executable, str(BENCH), "--out", str(tmp_path / "out"), *options]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout


def patched(tmp_path, patch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(FAULTS / patch)],
                   check=True)
    source = tmp_path / "rtl" / "caval_ctrl.sv"
    assert source.read_text() != RTL.read_text()
    return source


def synthesise(source, netlist):
    script = (f"read_slang {source}; synth -top caval_ctrl; dfflibmap -liberty {LIBERTY}; "
              f"abc -liberty {LIBERTY}; opt_clean; write_verilog -noattr {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], check=True)
    return netlist


def test_rtl_passes(tmp_path):
    code, figures, _ = bench(tmp_path, "--rtl-only")
    assert code == 0
    assert figures == {"failures": 0, "reset_unknowns": 0}


def test_unsynchronised_clear_fails(tmp_path):
    source = patched(tmp_path, "code_clear_unsynchronised.patch")
    code, figures, _ = bench(tmp_path, "--rtl-only", "--rtl", str(source))
    assert code == 0
    assert figures["failures"] > 0


def test_synchronous_clear_leaves_unknowns(tmp_path):
    source = patched(tmp_path, "code_clear_synchronous.patch")
    code, figures, _ = bench(tmp_path, "--rtl-only", "--rtl", str(source))
    assert code == 0
    assert figures["reset_unknowns"] > 0
    assert figures["failures"] > 0


def test_trim_word_not_cleared_leaves_unknowns(tmp_path):
    source = patched(tmp_path, "trim_hi_not_cleared.patch")
    code, figures, output = bench(tmp_path, "--rtl-only", "--rtl", str(source))
    assert code == 0
    assert figures["reset_unknowns"] > 0
    assert figures["failures"] > 0
    assert "trim_hi xxxxxxx" in (tmp_path / "out" / "rtl" / "caval_ctrl_reset_tb.log").read_text()


def test_wrong_reset_word_fails_reset_test(tmp_path):
    # a known but wrong reset word leaves no unknown, so the reset test must count it as a failure
    source = tmp_path / "caval_ctrl.sv"
    text = RTL.read_text()
    assert text.count("TRIM_HI_RESET = 7'd49;") == 1
    source.write_text(text.replace("TRIM_HI_RESET = 7'd49;", "TRIM_HI_RESET = 7'd16;"))
    code, figures, output = bench(tmp_path, "--rtl-only", "--rtl", str(source))
    assert code == 0
    assert figures["reset_unknowns"] == 0
    assert re.search(r"^  rtl caval_ctrl_reset_tb: 0 reset unknowns, [1-9]\d* failures$", output, re.M)
    assert figures["failures"] > 0


def test_write_to_address_three_fails(tmp_path):
    # address 3 taken as the top trim word
    source = tmp_path / "caval_ctrl.sv"
    text = RTL.read_text()
    assert text.count("if (addr == ADDR_TRIM_HI)") == 1
    source.write_text(text.replace("if (addr == ADDR_TRIM_HI)", "if (addr[1])"))
    code, figures, _ = bench(tmp_path, "--rtl-only", "--rtl", str(source))
    assert code == 0
    assert figures["reset_unknowns"] == 0
    assert figures["failures"] > 0


def test_netlist_adds_to_rtl(tmp_path):
    clean = synthesise(RTL, tmp_path / "clean.v")
    code, figures, _ = bench(tmp_path, "--netlist", str(clean))
    assert code == 0
    assert figures == {"failures": 0, "reset_unknowns": 0}

    faulty = synthesise(patched(tmp_path, "code_clear_synchronous.patch"), tmp_path / "faulty.v")
    code, figures, output = bench(tmp_path, "--netlist", str(faulty))
    assert code == 0
    assert "rtl caval_ctrl_tb: 0 failures" in output
    assert "rtl caval_ctrl_reset_tb: 0 reset unknowns" in output
    assert figures["failures"] > 0
    assert figures["reset_unknowns"] > 0


def test_missing_rtl_fails(tmp_path):
    code, figures, _ = bench(tmp_path, "--rtl-only", "--rtl", str(tmp_path / "absent.sv"))
    assert code != 0
    assert figures == {}


def test_missing_netlist_fails(tmp_path):
    code, figures, _ = bench(tmp_path, "--netlist", str(tmp_path / "absent.v"))
    assert code != 0
    assert figures == {}


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module caval_ctrl (clk);\n" + FLOPS + "endmodule\n")
    code, figures, _ = bench(tmp_path, "--netlist", str(garbled))
    assert code != 0
    assert figures == {}


def test_wake_covers_every_flop():
    text = wake_netlist(FLOPS)
    assert "force dut._21_.RESET_B = 1'b1;" in text
    assert "force dut.\\ready_meta$_DFF_PN0_ .CLK = 1'b1;" in text
    assert "force dut.plain.D = 1'b1;" in text
    assert "release dut.\\ready_meta$_DFF_PN0_ .RESET_B;" in text
    assert "force dut.\\trim_lo[6]$_DFFE_PN1P_ .SET_B = 1'b1;" in text
    assert text.count("    release ") == 2 * 4 + 3
    assert "plain.RESET_B" not in text


def test_wake_needs_flops():
    with pytest.raises(BenchError):
        wake_netlist("module caval_ctrl (clk);\n  sky130_fd_sc_hd__buf_1 b (.A(clk), .X(x));\nendmodule\n")


def test_wake_refuses_scan_flops():
    with pytest.raises(BenchError, match="plain flip-flop"):
        wake_netlist("sky130_fd_sc_hd__sdfrtp_1 s (.CLK(c), .D(d), .SCD(t), .SCE(e), .Q(q), .RESET_B(r));")


def test_figure_read_once():
    assert figure("failures", "checks: 9\nfailures = 3\n") == 3
    for output in ("", "failures = \n", "failures = 1\nfailures = 0\n", "failures = -1\n"):
        with pytest.raises(BenchError):
            figure("failures", output)
