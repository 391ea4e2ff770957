# Model tests: gradient offset of the drawn input pair

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caval_model import pair  # noqa: E402
from caval_model.runs import RunError  # noqa: E402

PLACEMENT = ROOT / "build" / "layout" / "caval_ota.placement"
CASES = ROOT / "tests" / "cases" / "model"
GRADIENT = 1e-6
PITCH = 10.0


def thermal(temperature=27.0):
    return pair.SLOPE_FACTOR * pair.BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def row(order):
    """Fingers of a one-row pair in the given order of A (M1) and B (M2), at PITCH."""
    sites = {"A": [], "B": []}
    for index, device in enumerate(order):
        sites[device].append((index * PITCH, 0.0))
    return np.array(sites["A"]), np.array(sites["B"])


def spread(fingers):
    return np.var(fingers[:, 0])


# check the equations

def test_side_by_side_offset_is_the_centroid_distance():
    first, second = row("AAAAAAAABBBBBBBB")
    value = pair.offset(first, second, GRADIENT)
    print(f"side by side: {value * 1e6:.3f} uV at {GRADIENT * 1e3:.0f} mV/mm")
    assert value == pytest.approx(-GRADIENT * 8 * PITCH, rel=1e-6)
    assert pair.offset(second, first, GRADIENT) == pytest.approx(-value, rel=1e-6)
    assert pair.offset(first, second, 2 * GRADIENT) == pytest.approx(2 * value, rel=1e-6)
    assert pair.offset(first, second, GRADIENT, angle=np.pi / 2) == pytest.approx(0.0, abs=1e-15)


def test_common_centroid_leaves_the_second_order_term():
    first, second = row("ABBAABBAABBAABBA")
    assert first[:, 0].mean() == pytest.approx(second[:, 0].mean())
    expected = -GRADIENT ** 2 * (spread(first) - spread(second)) / (2 * thermal())
    value = pair.offset(first, second, GRADIENT)
    print(f"common centroid: {value * 1e12:.3f} pV, expected {expected * 1e12:.3f} pV")
    assert value == pytest.approx(expected, rel=1e-3)
    assert pair.offset(second, first, GRADIENT) == pytest.approx(-value, rel=1e-3)


def test_common_centroid_under_side_by_side_by_the_geometry_factor():
    first, second = row("ABBAABBAABBAABBA")
    side_first, side_second = pair.side_by_side(first, second)
    assert side_first[:, 0].max() < side_second[:, 0].min()
    common = abs(pair.worst_offset(first, second, GRADIENT)[0])
    side = abs(pair.worst_offset(side_first, side_second, GRADIENT)[0])
    factor = GRADIENT * abs(spread(first) - spread(second)) / (2 * thermal() * 8 * PITCH)
    print(f"common centroid {common * 1e12:.3f} pV, side by side {side * 1e6:.3f} uV, factor {factor:.3e}")
    assert common == pytest.approx(side * factor, rel=0.01)
    assert common < 1e-3 * side


def test_worst_direction_of_a_two_row_pair():
    # rows ABBA over BAAB hold one centroid in both directions
    first = np.array([(0, 0), (30, 0), (10, 8), (20, 8)], dtype=float)
    second = np.array([(10, 0), (20, 0), (0, 8), (30, 8)], dtype=float)
    value, angle = pair.worst_offset(first, second, GRADIENT)
    side_first, side_second = pair.side_by_side(first, second)
    side, side_angle = pair.worst_offset(side_first, side_second, GRADIENT)
    assert abs(side) == pytest.approx(GRADIENT * 4 * PITCH, rel=1e-3)
    assert side_angle == pytest.approx(0.0, abs=1e-9)
    assert abs(value) < 1e-3 * abs(side)


# check the drawn pair

def test_drawn_pair_cancels_the_gradient():
    if not PLACEMENT.exists():
        pytest.fail(f"{PLACEMENT} is missing; run make layout first")
    first, second = pair.read_placement(PLACEMENT)
    side_first, side_second = pair.side_by_side(first, second)
    common = abs(pair.worst_offset(first, second, GRADIENT, temperature=80.0)[0])
    side = abs(pair.worst_offset(side_first, side_second, GRADIENT, temperature=80.0)[0])
    distance = np.linalg.norm(first.mean(axis=0) - second.mean(axis=0))
    print(f"drawn pair: {len(first)} fingers each, centroids {distance * 1e3:.1f} nm apart, "
          f"{common * 1e9:.4f} nV against {side * 1e6:.3f} uV side by side at 1 mV/mm")
    assert len(first) == 8
    assert distance < 0.005
    assert common < 1e-3 * side


# reject bad input

@pytest.mark.parametrize("case, message", [
    ("pair_fields.txt", "fields, expected 4"),
    ("pair_device.txt", "neither M1 nor M2"),
    ("pair_unequal.txt", "fingers of M1 against"),
    ("pair_twice.txt", "share a site"),
    ("pair_text.txt", "not a number"),
    ("../empty.txt", "is empty"),
    ("../garbage.bin", "not text"),
])
def test_placement_garbled(case, message):
    with pytest.raises(RunError, match=message):
        pair.read_placement(CASES / case)


def test_placement_missing(tmp_path):
    with pytest.raises(RunError, match="cannot read"):
        pair.read_placement(tmp_path / "caval_ota.placement")
