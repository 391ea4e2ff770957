# Noise densities at the pin

import numpy as np
from scipy.integrate import simpson

from . import postfilter

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LOWEST = 1.0
HIGHEST = 10e6


def band(points_per_decade=100):
    """Frequencies from 1 Hz to 10 MHz, evenly spaced on a log scale."""
    decades = np.log10(HIGHEST / LOWEST)
    return np.logspace(np.log10(LOWEST), np.log10(HIGHEST), int(decades * points_per_decade) + 1)


def thermal(resistance, temperature):
    """Density 4 k T R in V^2/Hz, temperature in degrees Celsius."""
    return 4 * BOLTZMANN * (temperature + KELVIN) * np.asarray(resistance)


def amplifier(frequency, white, flicker):
    """Density white^2 + flicker^2 / f in V^2/Hz, white and flicker (at 1 Hz) in V/sqrt(Hz)."""
    return white**2 + flicker**2 / np.asarray(frequency)


def fit_amplifier(frequency, density, highest=1e4):
    """White and 1 Hz flicker densities in V/sqrt(Hz) from a density in V/sqrt(Hz) up to highest."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    inside = frequency <= highest
    power = density[inside] ** 2
    basis = np.column_stack((np.ones(inside.sum()), 1 / frequency[inside]))
    weights = 1 / power
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], power * weights, rcond=None)
    white, flicker = np.sqrt(np.clip(solution, 0, None))
    return white, flicker


def rms(frequency, density):
    """Square root of the density (V^2/Hz) integrated over the frequencies."""
    frequency = np.asarray(frequency)
    return np.sqrt(simpson(np.asarray(density) * frequency, x=np.log(frequency)))


def pin_density(frequency, source, filter_resistance, capacitance, temperature, load=postfilter.PIN_RESISTANCE):
    """Density at the pin in V^2/Hz.

    The source density, referred to the buffer's input, passes the buffer at unity gain and the
    filter, and R_f in parallel with the load adds its own noise on the pin's capacitance.
    """
    parallel = filter_resistance * load / (filter_resistance + load)
    ratio = np.asarray(frequency) / postfilter.corner(filter_resistance, capacitance, load)
    shaped = source * postfilter.transfer(frequency, filter_resistance, capacitance, load) ** 2
    return shaped + thermal(parallel, temperature) / (1 + ratio**2)
