# Model tests: tree, buffer, post-filter and noise

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from caval_model import buffer, noise, postfilter, tree  # noqa: E402

BOLTZMANN = 1.380649e-23


# check the tree

@pytest.mark.parametrize("code", [0, 511, 512, 1023, 63, 64])
def test_pairs_add_up_to_the_tree(code):
    pairs = tree.junction_pairs(code)
    assert pairs.sum() == 1023 * 4
    assert pairs[code] == 30
    assert np.count_nonzero(pairs == 1) == 512


def test_joined_levels_of_code_zero():
    joined = tree.joined_levels(0)
    assert joined[0] == 10
    assert joined[1] == 0
    assert joined[2] == 1
    assert joined[4] == 2
    assert joined[512] == 9
    assert joined[3] == 0


def test_joined_levels_follow_the_code():
    # tap 700 shares bits 0 to 5 with code 764 (differ by 64)
    assert tree.joined_levels(764)[700] == 6
    assert tree.joined_levels(700)[764] == 6
    assert tree.joined_levels(701)[700] == 0


def test_leakage_is_conserved_and_signed():
    taps = np.linspace(0.75, 1.0, 1025)
    conductance = 4e-12
    nwell = lambda v: conductance * (1.0 - v)
    pwell = lambda v: conductance * (v - 0.75)
    signal = lambda v: pwell(v) - nwell(v)
    drawn = tree.leakage_drawn(512, taps, signal, nwell, pwell)
    assert drawn.sum() == pytest.approx(0, abs=1e-20)

    # the n-well on tap 1024 feeds the tree, the p-well on tap 0 takes from it
    pairs = tree.junction_pairs(512)
    assert drawn[1024] == pytest.approx(np.sum(pairs / 4 * nwell(taps[:1024])), rel=1e-12)
    assert drawn[1024] > 0
    assert drawn[0] < 0
    assert drawn[1] == pytest.approx(signal(taps[1]) / 4, rel=1e-12)
    assert drawn[512] == pytest.approx(30 / 4 * signal(taps[512]), rel=1e-12)


def test_path_drop():
    # ten levels of R/10: I_in through all, and 155 pair-levels of leakage
    assert tree.path_drop(10e3, 1e-9, 0.0) == pytest.approx(10e-6, rel=1e-12)
    assert tree.path_drop(10e3, 0.0, 1e-12) == pytest.approx(10e3 * 15.5e-12, rel=1e-12)
    assert tree.path_drop(10e3, -1e-9, 0.0) < 0


# check the buffer

@pytest.mark.parametrize("offset, gain", [(1e-3, 0.999), (-1e-3, 1.001), (0.5e-3, 1.0)])
def test_buffer_fit_recovers_offset_and_gain(offset, gain):
    inputs = np.linspace(0.75, 1.0, 17)
    outputs = 0.875 + offset + gain * (inputs - 0.875)
    coefficients = buffer.fit_transfer(inputs, outputs)
    assert buffer.offset(0.875, coefficients) == pytest.approx(offset, abs=1e-12)
    assert buffer.gain(0.75, 1.0, coefficients) == pytest.approx(gain, abs=1e-10)
    assert buffer.output(inputs, coefficients) == pytest.approx(outputs, abs=1e-12)


def test_buffer_curvature():
    inputs = np.linspace(0.75, 1.0, 17)
    outputs = inputs + 2e-3 * (inputs - 0.875) ** 2
    coefficients = buffer.fit_transfer(inputs, outputs)
    assert coefficients[2] == pytest.approx(2e-3, rel=1e-6)
    assert buffer.offset(1.0, coefficients) == pytest.approx(2e-3 * 0.125**2, rel=1e-6)


# check the post-filter

def test_divider():
    assert postfilter.divider(770e3) == pytest.approx(1e9 / (1e9 + 770e3), rel=1e-15)
    assert (postfilter.divider(770e3) - 1) * 100 == pytest.approx(-0.07694, abs=1e-5)
    assert postfilter.divider(2 * 770e3) - 1 == pytest.approx(2 * (postfilter.divider(770e3) - 1), rel=1e-3)


def test_filter_from_its_response():
    resistance, capacitance, frequency = 770e3, 220e-12, 100.0
    ratio = 1 + resistance / 1e9 + 2j * np.pi * frequency * resistance * capacitance
    assert postfilter.resistance_from_divider(ratio.real, 1.0) == pytest.approx(resistance, rel=1e-9)
    assert postfilter.capacitance_from_response(ratio, frequency, resistance) == pytest.approx(capacitance, rel=1e-12)
    buffer_volts, out_volts = 0.875, 0.875 / (1 + resistance / 1e9)
    assert postfilter.resistance_from_divider(buffer_volts, out_volts) == pytest.approx(resistance, rel=1e-9)


def test_corner_and_transfer():
    resistance, capacitance = 770e3, 220e-12
    parallel = resistance * 1e9 / (resistance + 1e9)
    corner = postfilter.corner(resistance, capacitance)
    assert corner == pytest.approx(1 / (2 * np.pi * parallel * capacitance), rel=1e-12)
    assert corner == pytest.approx(940, rel=0.01)
    assert postfilter.transfer(corner, resistance, capacitance) == pytest.approx(postfilter.divider(resistance) / np.sqrt(2))


# check the noise

def test_thermal_density():
    # 1 kOhm at 27 C: 4.07 nV/sqrt(Hz)
    assert np.sqrt(noise.thermal(1e3, 27)) == pytest.approx(4.0704e-9, rel=1e-4)
    assert noise.thermal(1e3, 80) / noise.thermal(1e3, -40) == pytest.approx(353.15 / 233.15, rel=1e-12)


def test_filter_noise_is_kt_over_c():
    resistance, capacitance, temperature = 770e3, 217e-12, 27
    frequency = noise.band()
    density = noise.pin_density(frequency, 0.0, resistance, capacitance, temperature)
    parallel = resistance * 1e9 / (resistance + 1e9)
    corner = postfilter.corner(resistance, capacitance)
    exact = 4 * BOLTZMANN * 300.15 * parallel * corner * (np.arctan(1e7 / corner) - np.arctan(1 / corner))
    assert noise.rms(frequency, density) ** 2 == pytest.approx(exact, rel=1e-5)
    assert noise.rms(frequency, density) == pytest.approx(np.sqrt(BOLTZMANN * 300.15 / capacitance), rel=1e-3)

    # twice the capacitance halves the noise power
    doubled = noise.pin_density(frequency, 0.0, resistance, 2 * capacitance, temperature)
    assert noise.rms(frequency, doubled) ** 2 == pytest.approx(exact / 2, rel=1e-3)


def test_source_noise_through_the_filter():
    resistance, capacitance = 770e3, 217e-12
    frequency = noise.band()
    white = 20e-9
    source = noise.amplifier(frequency, white, 0.0)
    filtered = noise.pin_density(frequency, source, resistance, capacitance, -273.15)
    corner = postfilter.corner(resistance, capacitance)
    exact = white**2 * postfilter.divider(resistance) ** 2 * corner * (np.arctan(1e7 / corner) - np.arctan(1 / corner))
    assert noise.rms(frequency, filtered) ** 2 == pytest.approx(exact, rel=1e-5)


def test_flicker_integral():
    frequency = noise.band()
    flicker = 1.2e-6
    density = noise.amplifier(frequency, 0.0, flicker)
    assert noise.rms(frequency, density) ** 2 == pytest.approx(flicker**2 * np.log(1e7), rel=1e-6)


@pytest.mark.parametrize("white, flicker", [(20e-9, 1.2e-6), (40e-9, 0.6e-6)])
def test_amplifier_fit(white, flicker):
    frequency = np.logspace(0, 7, 71)
    density = np.sqrt(noise.amplifier(frequency, white, flicker))
    fitted = noise.fit_amplifier(frequency, density)
    assert fitted[0] == pytest.approx(white, rel=1e-6)
    assert fitted[1] == pytest.approx(flicker, rel=1e-6)
