# Linearity post tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from linearity import CODES, TAPS, BadInput, added_figures, tap_figures  # noqa: E402

LSB = 0.25 / 1024
TAP0 = 0.75


def ladder(inl=0.0):
    """Taps 0..1024 with the given INL in LSB."""
    return TAP0 + (TAPS + inl) * LSB


def bow(amplitude):
    code = TAPS.astype(float)
    return amplitude * 4 * code * (1023 - code) / 1023**2


def write_taps(path, voltage, order=TAPS):
    path.write_text("".join(f"{k} {voltage[k]:.15e}\n" for k in order))
    return path


def run(script, *arguments, directory=None):
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run(
        [sys.executable, f"benches/{script}_post.py", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def code_table(tap, out):
    return np.column_stack((tap[CODES], out[CODES]))


# check a known bow

def test_bow_both_orders(tmp_path):
    amplitude = 0.8
    voltage = ladder(bow(amplitude))
    ascending = run("taps", directory=write_taps(tmp_path / "taps.txt", voltage).parent)
    descending = run("taps", write_taps(tmp_path / "down.txt", voltage, TAPS[::-1]))
    assert ascending.stdout == descending.stdout
    assert "read 1025 taps from" in ascending.stderr

    # DNL(k) = A 4 (1024 - 2k) / 1023^2, worst at k = 1 and 1023
    worst = amplitude * 4 * 1022 / 1023**2
    result = figures(ascending)
    assert result["inl_lsb"] == pytest.approx(amplitude * 4 * 511 * 512 / 1023**2, abs=1e-7)
    assert result["inl_lsb"] == pytest.approx(0.8, abs=1e-5)
    assert result["dnl_lsb"] == pytest.approx(worst, abs=1e-8)
    assert result["min_step_lsb"] == pytest.approx(1 - worst, abs=1e-8)
    assert result["lsb_uv"] == pytest.approx(244.140625, abs=1e-6)
    assert result["tap0_v"] == pytest.approx(0.75, abs=1e-12)
    assert result["tap1024_v"] == pytest.approx(voltage[1024], abs=1e-9)
    assert set(result) == {"dnl_lsb", "min_step_lsb", "inl_lsb", "tap0_v", "tap1024_v", "lsb_uv"}


@pytest.mark.parametrize("amplitude", [0.8, -0.6, 0.25])
def test_bow_reads_amplitude(amplitude):
    result = tap_figures(ladder(bow(amplitude)))
    assert result["inl_lsb"] == pytest.approx(abs(amplitude), abs=1e-5)


# catch scale and sign

def test_single_wide_step():
    voltage = ladder(np.where(TAPS >= 300, 0.5, 0.0))
    result = tap_figures(voltage)

    # endpoint LSB grows by 0.5 / 1023
    scale = 1023 / 1023.5
    assert result["dnl_lsb"] == pytest.approx(1.5 * scale - 1, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert result["min_step_lsb"] == pytest.approx(scale, abs=1e-9)
    assert result["lsb_uv"] == pytest.approx(244.140625 / scale, abs=1e-6)


def test_narrow_step_stays_positive():
    voltage = ladder(np.where(TAPS >= 300, -0.4, 0.0))
    result = tap_figures(voltage)
    scale = 1023 / 1022.6
    assert result["min_step_lsb"] == pytest.approx(0.6 * scale, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(1 - 0.6 * scale, abs=1e-9)


def test_swapped_taps_negative_step():
    voltage = ladder()
    voltage[[400, 401]] = voltage[[401, 400]]
    result = tap_figures(voltage)
    assert result["min_step_lsb"] == pytest.approx(-1.0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_downward_stretch_negative_step():
    step = np.ones(1024)
    step[500:510] = -0.2
    voltage = TAP0 + LSB * np.concatenate(([0], np.cumsum(step)))
    result = tap_figures(voltage)
    scale = 1023 / (1023 - 12)
    assert result["min_step_lsb"] == pytest.approx(-0.2 * scale, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(1 + 0.2 * scale, abs=1e-9)


# pick the worst, both orders

@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3), (0.45, -0.3), (-0.3, 0.45)])
def test_worst_displaced_tap(first, second):
    inl = np.zeros(TAPS.size)
    inl[200], inl[700] = first, second
    result = tap_figures(ladder(inl))
    assert result["inl_lsb"] == pytest.approx(0.45, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.45, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3), (0.45, -0.3), (-0.3, 0.45)])
def test_worst_step(first, second):
    inl = np.where(TAPS >= 200, first, 0.0) + np.where(TAPS >= 700, second, 0.0)
    result = tap_figures(ladder(inl))
    scale = 1023 / (1023 + first + second)
    worst = max(abs((1 + first) * scale - 1), abs((1 + second) * scale - 1))
    assert result["dnl_lsb"] == pytest.approx(worst, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.45, abs=1e-3)
    assert result["min_step_lsb"] == pytest.approx((1 + min(first, second)) * scale, abs=1e-9)


def test_range_ends():
    # keep the top node out of DNL, keep the last step in
    voltage = ladder()
    voltage[1024] += 5 * LSB
    voltage[1022] += 0.3 * LSB
    result = tap_figures(voltage)
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(0.7, abs=1e-9)
    assert result["tap1024_v"] == pytest.approx(1.0 + 5 * LSB, abs=1e-12)


# check the added linearity

def test_gain_and_offset_add_nothing():
    tap = ladder(bow(0.7) + np.random.default_rng(5).normal(0, 0.1, TAPS.size))
    offset, gain = -2e-3, 0.997
    out = tap[0] + offset + gain * (tap - tap[0])
    result = added_figures(code_table(tap, out))
    assert result["dnl_added_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_added_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["added_offset_mv"] == pytest.approx(-2.0, abs=1e-9)
    assert result["added_gain_error_pct"] == pytest.approx(-0.3, abs=1e-9)
    assert set(result) == {"dnl_added_lsb", "inl_added_lsb", "added_offset_mv", "added_gain_error_pct"}


@pytest.mark.parametrize("first, second", [(0.05, -0.08), (-0.08, 0.05), (0.08, -0.05), (-0.05, 0.08)])
def test_known_added_error(first, second):
    tap = ladder(bow(0.5))
    out = tap + 1e-3
    out[320] += first * LSB
    out[575] += second * LSB
    result = added_figures(code_table(tap, out))
    assert result["inl_added_lsb"] == pytest.approx(0.08, abs=1e-9)
    assert result["dnl_added_lsb"] == pytest.approx(0.08, abs=1e-9)
    assert result["added_offset_mv"] == pytest.approx(1.0, abs=1e-9)
    assert result["added_gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_added_error_one_code():
    tap = ladder()
    out = tap.copy()
    out[512] -= 0.3 * LSB
    result = added_figures(code_table(tap, out))
    assert result["inl_added_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["dnl_added_lsb"] == pytest.approx(0.3, abs=1e-9)


def test_gain_sign():
    tap = ladder()
    out = tap[0] + 1.02 * (tap - tap[0])
    result = added_figures(code_table(tap, out))
    assert result["added_gain_error_pct"] == pytest.approx(2.0, abs=1e-9)
    assert result["added_offset_mv"] == pytest.approx(0, abs=1e-12)


# reject bad input

def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) <= 2 and "error:" in lines[-1], result.stderr
    assert message in lines[-1], result.stderr


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "is empty"),
    ("blank.txt", "is empty"),
    ("garbage.bin", "cannot read"),
    ("taps_fields.txt", "taps_fields.txt:2: 3 fields, expected 2"),
    ("taps_gap.txt", "taps_gap.txt:2: 0 fields, expected 2"),
    ("taps_text.txt", "'0.75o244' is not a number"),
    ("taps_nan.txt", "'nan' is not finite"),
    ("taps_inf.txt", "'-inf' is not finite"),
    ("taps_fraction.txt", "tap '1.5' is not an integer"),
    ("taps_repeat.txt", "taps_repeat.txt:3: tap 0 repeats line 1"),
    ("taps_unexpected.txt", "unexpected tap 1025"),
])
def test_taps_garbled(case, message):
    assert_fails(run("taps", CASES / case), message)


def test_missing_file(tmp_path):
    assert_fails(run("taps", directory=tmp_path), f"cannot read {tmp_path / 'taps'}.txt")
    assert_fails(run("taps", tmp_path / "none.txt"), "cannot read")
    assert_fails(run("taps"), "SIGNOFF_DIR is not set")


def test_missing_tap(tmp_path):
    path = write_taps(tmp_path / "taps.txt", ladder(), np.delete(TAPS, 777))
    assert_fails(run("taps", directory=tmp_path), "1 taps missing, first 777")
    path = write_taps(tmp_path / "taps.txt", ladder(), TAPS[:1024])
    assert_fails(run("taps", path), "1 taps missing, first 1024")


@pytest.mark.parametrize("voltage, message", [
    (np.full(TAPS.size, 0.75), "tap at code 1023 (0.75 V) is not above code 0 (0.75 V)"),
    (ladder()[::-1].copy(), "tap at code 1023 (0.750244 V) is not above code 0 (1 V)"),
])
def test_tap_span(tmp_path, voltage, message):
    assert_fails(run("taps", write_taps(tmp_path / "taps.txt", voltage)), message)


@pytest.mark.parametrize("name", ["tap", "output"])
def test_code_span(name):
    tap = ladder()
    flat = np.full(TAPS.size, 0.9)
    tap, out = (flat, tap) if name == "tap" else (tap, flat)
    with pytest.raises(BadInput, match=rf"{name} at code 1023 \(0.9 V\) is not above code 0 \(0.9 V\)"):
        added_figures(code_table(tap, out))


def test_extra_argument(tmp_path):
    path = write_taps(tmp_path / "taps.txt", ladder())
    assert_fails(run("taps", path, path), "usage:")
