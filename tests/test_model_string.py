# Model tests: string, ladder and linearity

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from caval_model import linearity, spread, string  # noqa: E402

UNIT = 245.0
BOTTOM = 3072 * UNIT
TOP = 819.2 * UNIT
REFERENCE = 1.2
CODES = np.arange(1024)


def bow(amplitude, codes=CODES):
    return amplitude * 4 * codes * (1023 - codes) / 1023**2


def nodal_levels(units, bottom, top, reference, drawn):
    """Taps from a plain nodal solve of the chain, for comparison."""
    resistors = np.concatenate(([bottom], units, [top]))
    size = len(units) + 1
    matrix = np.zeros((size, size))
    source = -np.asarray(drawn, dtype=float)
    for node in range(size):
        below, above = 1 / resistors[node], 1 / resistors[node + 1]
        matrix[node, node] = below + above
        if node > 0:
            matrix[node, node - 1] = -below
        if node < size - 1:
            matrix[node, node + 1] = -above
    source[-1] += reference / top
    return np.linalg.solve(matrix, source)


# check the levels

def test_uniform_string_levels():
    units = np.full(1024, UNIT)
    taps = string.levels(units, BOTTOM, TOP, REFERENCE)
    total = BOTTOM + 1024 * UNIT + TOP
    assert taps[0] == pytest.approx(REFERENCE * BOTTOM / total, abs=1e-12)
    assert taps[0] == pytest.approx(0.75, abs=1e-9)
    assert taps[1024] == pytest.approx(1.0, abs=1e-9)
    assert np.diff(taps) == pytest.approx(np.full(1024, 0.25 / 1024), abs=1e-15)


def test_units_and_ends_round_trip():
    units = UNIT * (1 + 0.01 * np.random.default_rng(3).standard_normal(1024))
    taps = string.levels(units, BOTTOM, TOP, REFERENCE)
    current = REFERENCE / (BOTTOM + units.sum() + TOP)
    assert string.units_from_taps(taps, current) == pytest.approx(units, rel=1e-9)
    bottom, top = string.ends_from_taps(taps, REFERENCE, current)
    assert bottom == pytest.approx(BOTTOM, rel=1e-9)
    assert top == pytest.approx(TOP, rel=1e-9)


@pytest.mark.parametrize("tap", [0, 1, 512, 1000, 1024])
def test_thevenin(tap):
    units = np.full(1024, UNIT)
    below = BOTTOM + tap * UNIT
    above = TOP + (1024 - tap) * UNIT
    assert string.thevenin(units, BOTTOM, TOP)[tap] == pytest.approx(below * above / (below + above), rel=1e-12)


def test_mid_thevenin_value():
    # 3072 + 512 units below and 819.2 + 512 above: 3584 x 1331.2 / 4915.2 units
    value = string.thevenin(np.full(1024, UNIT), BOTTOM, TOP)[512]
    assert value == pytest.approx(970.7 * UNIT, rel=1e-4)


@pytest.mark.parametrize("tap, sign", [(100, 1), (900, -1), (512, 1)])
def test_loaded_levels_match_a_nodal_solve(tap, sign):
    units = UNIT * (1 + 0.01 * np.random.default_rng(tap).standard_normal(1024))
    drawn = np.zeros(1025)
    drawn[tap] = sign * 1e-9
    drawn[1024] += 3e-10
    drawn[0] -= 5e-10
    loaded = string.loaded_levels(units, BOTTOM, TOP, REFERENCE, drawn)
    assert loaded == pytest.approx(nodal_levels(units, BOTTOM, TOP, REFERENCE, drawn), abs=1e-10)

    # a current drawn from one tap moves it by its Thevenin resistance, in its own sign
    alone = np.zeros(1025)
    alone[tap] = sign * 1e-9
    shift = string.loaded_levels(units, BOTTOM, TOP, REFERENCE, alone) - string.levels(units, BOTTOM, TOP, REFERENCE)
    assert shift[tap] == pytest.approx(-sign * 1e-9 * string.thevenin(units, BOTTOM, TOP)[tap], rel=1e-9)


def test_double_current_doubles_shift():
    units = np.full(1024, UNIT)
    drawn = np.linspace(-1e-10, 1e-10, 1025)
    base = string.levels(units, BOTTOM, TOP, REFERENCE)
    once = string.loaded_levels(units, BOTTOM, TOP, REFERENCE, drawn) - base
    twice = string.loaded_levels(units, BOTTOM, TOP, REFERENCE, 2 * drawn) - base
    assert twice == pytest.approx(2 * once, rel=1e-9, abs=1e-18)
    assert np.abs(once).max() > 1e-7


# check the linearity

def test_ideal_string_has_no_error():
    taps = string.levels(np.full(1024, UNIT), BOTTOM, TOP, REFERENCE)
    assert linearity.worst(linearity.tap_inl(taps)) == pytest.approx(0, abs=1e-9)
    assert linearity.worst(linearity.tap_dnl(taps)) == pytest.approx(0, abs=1e-9)
    assert linearity.worst(linearity.endpoint_inl(taps[linearity.CODES], linearity.CODES)) < 1e-9


@pytest.mark.parametrize("amplitude", [0.8, -0.6, 0.25])
def test_known_bow(amplitude):
    values = 0.75 + (CODES + bow(amplitude)) * 0.25 / 1024
    inl = linearity.endpoint_inl(values, CODES)
    assert inl == pytest.approx(bow(amplitude), abs=1e-9)
    assert linearity.worst(inl) == pytest.approx(abs(amplitude) * 4 * 511 * 512 / 1023**2, abs=1e-9)

    # the 32 codes see the same bow, in either order
    codes = linearity.CODES
    forward = linearity.endpoint_inl(values[codes], codes)
    backward = linearity.endpoint_inl(values[codes][::-1], codes[::-1])
    assert forward == pytest.approx(bow(amplitude, codes), abs=1e-9)
    assert backward == pytest.approx(forward[::-1], abs=1e-12)


def test_bow_from_units():
    # units growing linearly along the chain give a parabolic INL of N x slope / 8
    slope = 2e-3
    units = UNIT * (1 + slope * (np.arange(1024) / 1023 - 0.5))
    taps = string.levels(units, BOTTOM, TOP, REFERENCE)
    assert linearity.worst(linearity.tap_inl(taps)) == pytest.approx(1023 * slope / 8, rel=2e-3)
    assert linearity.tap_inl(taps)[512] < 0


@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3), (0.45, -0.3), (-0.3, 0.45)])
def test_worst_picks_largest_magnitude(first, second):
    error = np.zeros(1024)
    error[200], error[700] = first, second
    values = 0.75 + (CODES + error) * 0.25 / 1024
    assert linearity.worst(linearity.endpoint_inl(values, CODES)) == pytest.approx(0.45, abs=1e-9)


def test_flat_string_fails():
    with pytest.raises(ValueError, match="is not above code 0"):
        linearity.endpoint_inl(np.full(32, 0.8), linearity.CODES)


# check the yield

def test_spread_recovered():
    units = UNIT * (1 + 0.0074 * np.random.default_rng(11).standard_normal(1024))
    assert spread.unit_spread(units) == pytest.approx(0.0074, rel=0.05)
    assert spread.unit_spread(2 * units) == pytest.approx(spread.unit_spread(units), rel=1e-12)


def test_worst_linearity_known_string():
    units = np.ones(1024)
    units[300] = 1.5
    dnl, inl, step = spread.worst_linearity(units)
    scale = 1023 / 1023.5
    assert dnl[0] == pytest.approx(1.5 * scale - 1, abs=1e-12)
    assert step[0] == pytest.approx(scale, abs=1e-12)

    # INL(k) = 0.5 (1023 - k) / 1023.5 above the wide unit, worst at tap 301
    assert inl[0] == pytest.approx(0.5 * 722 / 1023.5, abs=1e-12)


def test_yield_limits():
    assert spread.linearity_yield(0.0, samples=100)[0] == 1.0
    share, dnl, inl = spread.linearity_yield(0.0074, samples=2000, seed=5)
    assert share == 1.0
    assert 0.1 < np.median(inl) < 0.4
    assert dnl.max() < 0.1
    assert spread.linearity_yield(0.3, samples=200)[0] == 0.0


def test_yield_is_repeatable():
    first = spread.linearity_yield(0.05, samples=500, seed=7)
    second = spread.linearity_yield(0.05, samples=500, seed=7)
    assert first[0] == second[0]
    assert np.array_equal(first[2], second[2])
    assert 0 < first[0] < 1
