# Trim switch error tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caval_model import trim  # noqa: E402

LSB = 0.25 / 1024
SEGMENT = 2.0
REFERENCE = 1.2
WORDS = [(127, 0), (0, 0), (127, 127), (62, 49)]


def ends(words, extra_bottom=0.0, extra_top=0.0):
    """Ends of an ideal ladder and string, with resistance in segments added to either section."""
    bottom, top = np.array(trim.sections(words)) * SEGMENT
    bottom, top = bottom + extra_bottom * SEGMENT, top + extra_top * SEGMENT
    total = bottom + 1024 + top
    return REFERENCE * bottom / total, REFERENCE * (bottom + 1024) / total


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def run(path):
    done = subprocess.run([sys.executable, "benches/diagnostics/trim_switches.py", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    pairs = (line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in pairs}


def test_ideal_switches_add_nothing(tmp_path):
    done, result = run(write(tmp_path / "ends.txt", [(*words, *ends(words)) for words in WORDS]))
    assert done.returncode == 0, done.stderr
    assert result["worst_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("extra", [0.5, -0.25])
def test_added_bottom_resistance(tmp_path, extra):
    # 0.5 segment (one string unit) more in the bottom raises code 0 by 1844/4916 LSB and code 1023 by 820/4916
    rows = [(*words, *ends(words, extra_bottom=extra if words == (0, 0) else 0)) for words in WORDS]
    done, result = run(write(tmp_path / "ends.txt", rows))
    assert done.returncode == 0, done.stderr
    units = extra * SEGMENT
    low, high = ends((0, 0))
    assert result["code0_lsb_0_0"] == pytest.approx(units * 1844 / 4916 * (high - low) / 1024 / LSB, rel=0.02)
    assert result["code1023_lsb_0_0"] == pytest.approx(units * 820 / 4916 * (high - low) / 1024 / LSB, rel=0.02)
    assert result["code0_lsb_62_49"] == pytest.approx(0, abs=1e-6)
    assert result["worst_lsb"] == pytest.approx(abs(result["code0_lsb_0_0"]), rel=1e-9)


def test_added_top_resistance_lowers_both_ends(tmp_path):
    rows = [(*words, *ends(words, extra_top=0.5 if words == (127, 127) else 0)) for words in WORDS]
    done, result = run(write(tmp_path / "ends.txt", rows))
    assert result["code0_lsb_127_127"] < 0 and result["code1023_lsb_127_127"] < result["code0_lsb_127_127"]


def test_worst_in_either_order(tmp_path):
    rows = [(*words, *ends(words, extra_bottom=0.2 if words == (0, 0) else 0,
                           extra_top=-0.4 if words == (62, 49) else 0)) for words in WORDS]
    forward = run(write(tmp_path / "forward.txt", rows))[1]
    backward = run(write(tmp_path / "backward.txt", rows[:1] + rows[:0:-1]))[1]
    assert forward["worst_lsb"] == backward["worst_lsb"] == pytest.approx(abs(forward["code1023_lsb_62_49"]))


def test_reference_row_first(tmp_path):
    rows = [(*words, *ends(words)) for words in WORDS]
    done, _ = run(write(tmp_path / "ends.txt", rows[1:] + rows[:1]))
    assert done.returncode != 0 and "not (127, 0)" in done.stderr


@pytest.mark.parametrize("text, message", [("", "empty"), ("127 0 0.75 abc\n", "not a number"),
                                            ("127 0 0.75\n", "fields")])
def test_garbled_input_fails(tmp_path, text, message):
    path = tmp_path / "ends.txt"
    path.write_text(text)
    done, _ = run(path)
    assert done.returncode != 0 and message in done.stderr


def test_missing_file_fails(tmp_path):
    done, _ = run(tmp_path / "none.txt")
    assert done.returncode != 0 and "cannot read" in done.stderr
