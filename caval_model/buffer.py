# Unity-gain buffer

import numpy as np

MIDDLE = 0.875


def fit_transfer(inputs, outputs, degree=3):
    """Coefficients c0..cN of V_out - V_in = sum c_n (V_in - 0.875 V)^n."""
    inputs = np.asarray(inputs, dtype=float)
    return np.polynomial.polynomial.polyfit(inputs - MIDDLE, np.asarray(outputs) - inputs, degree)


def output(inputs, coefficients):
    """V_out = V_in + offset(V_in)."""
    inputs = np.asarray(inputs, dtype=float)
    return inputs + np.polynomial.polynomial.polyval(inputs - MIDDLE, coefficients)


def offset(voltage, coefficients):
    """V_out - V_in at one input voltage."""
    return output(voltage, coefficients) - voltage


def gain(low, high, coefficients):
    """Slope of the transfer between two input voltages."""
    return (output(high, coefficients) - output(low, coefficients)) / (high - low)
