# Model tests: wiring and gradients of the drawn string

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caval_model import linearity, wiring  # noqa: E402
from caval_model.runs import RunError  # noqa: E402

LAYOUT = ROOT / "build" / "layout"
CASES = ROOT / "tests" / "cases" / "model"
SLOPE = 1e-5


def figures(units):
    taps = np.concatenate(([0.0], np.cumsum(units)))
    return linearity.worst(linearity.tap_dnl(taps)), linearity.worst(linearity.tap_inl(taps))


def layout_file(name):
    path = LAYOUT / name
    if not path.exists():
        pytest.fail(f"{path} is missing; run make layout first")
    return path


def equal_jumps(squares):
    return [{"tap": 32.0 * k, "total_squares": squares, "via1": 150.0, "via2": 96.0, "via3": 216.0} for k in range(1, 32)]


# check the drawn string

def test_drawn_wiring_under_bound():
    jumps = wiring.read_jumps(layout_file("caval_string.jumps"))
    print(f"jumps: {len(jumps)}, {min(j['total_squares'] for j in jumps):.3f} to {max(j['total_squares'] for j in jumps):.3f} squares")

    # nominal wiring on the nominal unit, then high wiring on the low-corner unit with 0.1 Ohm either way
    dnl, inl = figures(wiring.chain(243.0, jumps))
    print(f"nominal: DNL {dnl:.4f} LSB, INL {inl:.4f} LSB")
    assert dnl < 0.05 and inl < 0.05
    for sign in (1, -1):
        spread = sign * 0.1 * np.where(np.arange(31) < 15, 1, -1)
        dnl, inl = figures(wiring.chain(200.0, jumps, "high", spread))
        print(f"high, 200 Ohm, {sign:+d} 0.1 Ohm: DNL {dnl:.4f} LSB, INL {inl:.4f} LSB")
        assert dnl < 0.05 and inl < 0.05


def test_drawn_placement_cancels_the_gradient():
    placement = wiring.read_placement(layout_file("caval_string.placement"))
    assert np.array_equal(placement, wiring.interleaved())
    drawn = figures(wiring.gradient(placement, 1.0, SLOPE, 0))[1]
    plain = figures(wiring.gradient(wiring.serpentine(), 1.0, SLOPE, 0))[1]
    print(f"1 %/mm along x: drawn {drawn:.4f} LSB, serpentine {plain:.4f} LSB")
    assert drawn < plain / 5


# check the equations

def test_equal_jumps_closed_form():
    jumps = equal_jumps(42.0)
    jump = wiring.jump_resistance(jumps[0])
    assert jump == pytest.approx(42 * 0.047 + 2 * (4.5 / 75 + 3.41 / 48) + 4 * 3.41 / 54, rel=1e-12)
    # 31 of the 1,023 steps hold one jump more; INL is worst at tap 31, before the first jump
    dnl, inl = figures(wiring.chain(243.0, jumps))
    span = 1023 * 243 + 31 * jump
    assert dnl == pytest.approx(992 * jump / span, rel=1e-9)
    assert inl == pytest.approx(31 * 31 * jump / span, rel=1e-9)
    assert inl == pytest.approx(jump * 31 * 31 / 1023 / 243, rel=1e-3)

    # twice the jump resistance, twice the error
    doubled = figures(wiring.chain(243.0, jumps, extra=jump))[1]
    assert doubled == pytest.approx(31 * 31 * 2 * jump / (1023 * 243 + 62 * jump), rel=1e-9)
    assert doubled == pytest.approx(2 * inl, rel=2e-3)


def test_growing_jumps_bow():
    # jumps of 1 to 31 pitches on met2, the first draft of the wiring, bow by about 0.8 LSB
    jumps = equal_jumps(0.0)
    for k, jump in enumerate(jumps):
        jump["total_squares"] = (31 - k) * 6.21 / 0.5 * 0.125 / 0.047
    dnl, inl = figures(wiring.chain(243.0, jumps))
    assert 0.6 < inl < 1.0
    reverse = equal_jumps(0.0)
    for k, jump in enumerate(reverse):
        jump["total_squares"] = (k + 1) * 6.21 / 0.5 * 0.125 / 0.047
    assert figures(wiring.chain(243.0, reverse))[1] == pytest.approx(inl, rel=0.05)


def test_serpentine_gradient_bow():
    # columns in order: INL about N x (relative change across the array) / 8
    change = SLOPE * 31 * wiring.PITCH_X
    inl = figures(wiring.gradient(wiring.serpentine(), 1.0, SLOPE, 0))[1]
    assert inl == pytest.approx(1023 * change / 8, rel=0.05)
    assert figures(wiring.gradient(wiring.serpentine(), 1.0, -SLOPE, 0))[1] == pytest.approx(inl, rel=1e-4)
    assert figures(wiring.gradient(wiring.serpentine(), 1.0, 2 * SLOPE, 0))[1] == pytest.approx(2 * inl, rel=0.01)


def test_interleaved_order():
    placement = wiring.interleaved()
    assert list(placement[[0, 31, 32, 63, 64, 1023], 1]) == [0, 0, 31, 31, 1, 16]
    assert list(placement[[0, 31, 32, 63], 0]) == [0, 31, 31, 0]


# reject bad input

@pytest.mark.parametrize("case, message", [
    ("placement_fields.txt", "placement_fields.txt:3: 2 fields, expected 3"),
    ("placement_twice.txt", "unit 1 is placed twice"),
    ("placement_outside.txt", "is outside the array"),
    ("placement_short.txt", "units missing, first 3"),
    ("jumps_fields.txt", "jumps_fields.txt:2: 13 fields, expected 14"),
    ("jumps_short.txt", "expected one at each of the 31 column ends"),
    ("jumps_text.txt", "'4x.2' is not a number"),
    ("empty.txt", "is empty"),
    ("garbage.bin", "cannot read"),
])
def test_layout_files_garbled(case, message):
    path = CASES / case if (CASES / case).exists() else CASES.parent / case
    reader = wiring.read_placement if case.startswith("placement") or case == "empty.txt" else wiring.read_jumps
    with pytest.raises(RunError, match=message):
        reader(path)


def test_layout_file_missing(tmp_path):
    with pytest.raises(RunError, match="cannot read .*none.placement"):
        wiring.read_placement(tmp_path / "none.placement")
