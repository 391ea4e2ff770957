# Tub leakage tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from caval_model import tub  # noqa: E402


def test_saturation_at_the_cards_temperature():
    # J_s A + J_sw P at 30 C: 1.4693e-17 x 9,207 + 7.41e-18 x 6,138
    assert tub.saturation(30.0) == pytest.approx(1.8076e-13, rel=1e-4)
    assert tub.saturation(30.0, area=5.0, edge=6.0) == pytest.approx(1.1793e-16, rel=1e-4)


def test_hot_corner_value():
    # (353.15 / 303.15)^(3 / 1.0791) exp(0.1649 x 1.17 / (1.0791 k 353.15)) = 545
    assert tub.leakage(80.0, 0.25) == pytest.approx(545 * 1.8076e-13, rel=5e-3)
    assert 0.05e-9 < tub.leakage(80.0, 0.25) < 0.2e-9


def test_rises_faster_when_cold():
    # Arrhenius: more than doubles every 10 C, and by a larger factor at lower temperature
    hot = tub.leakage(80.0, 0.25) / tub.leakage(70.0, 0.25)
    warm = tub.leakage(27.0, 0.25) / tub.leakage(17.0, 0.25)
    cold = tub.leakage(-40.0, 0.25) / tub.leakage(-50.0, 0.25)
    assert 2 < hot < warm < cold


def test_reverse_bias():
    # 1 - exp(-V / (N k T)) with N k T = 27.9 mV at 27 C
    assert tub.leakage(27.0, 0.0) == 0
    assert tub.leakage(27.0, 0.25) == pytest.approx(tub.saturation(27.0), rel=1e-3)
    assert tub.leakage(27.0, 0.02) == pytest.approx(0.512 * tub.saturation(27.0), rel=5e-3)
