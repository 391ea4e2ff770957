# Post-filter on the regulator's pin

import numpy as np

PIN_RESISTANCE = 1e9
PIN_CAPACITANCE = 20e-12


def divider(filter_resistance, load=PIN_RESISTANCE):
    """DC gain from the buffer to the pin: R_load / (R_f + R_load)."""
    return load / (filter_resistance + load)


def resistance_from_divider(buffer, out, load=PIN_RESISTANCE):
    """R_f from the buffer and pin voltages: R_load (V_buffer - V_out) / V_out."""
    return load * (buffer - out) / out


def capacitance_from_response(ratio, frequency, filter_resistance):
    """Capacitance on the pin from V_buffer / V_out = 1 + R_f / R_load + j 2 pi f R_f C."""
    return np.imag(ratio) / (2 * np.pi * frequency * filter_resistance)


def corner(filter_resistance, capacitance, load=PIN_RESISTANCE):
    """Corner frequency 1 / (2 pi (R_f || R_load) C)."""
    parallel = filter_resistance * load / (filter_resistance + load)
    return 1 / (2 * np.pi * parallel * capacitance)


def transfer(frequency, filter_resistance, capacitance, load=PIN_RESISTANCE):
    """Magnitude from the buffer to the pin."""
    ratio = np.asarray(frequency) / corner(filter_resistance, capacitance, load)
    return divider(filter_resistance, load) / np.sqrt(1 + ratio**2)
