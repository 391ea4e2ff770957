# Endpoint DNL and INL

import numpy as np

TOP_CODE = 1023
PAIRS = np.arange(1, 16)
CODES = np.sort(np.concatenate(([0, TOP_CODE], 64 * PAIRS - 1, 64 * PAIRS)))


def endpoint_inl(values, codes):
    """INL in LSB at each code, against the line through codes 0 and 1023.

    LSB = (V(1023) - V(0)) / 1023, INL(k) = (V(k) - V(0)) / LSB - k
    """
    values, codes = np.asarray(values, dtype=float), np.asarray(codes)
    first, last = values[codes == 0], values[codes == TOP_CODE]
    if first.size != 1 or last.size != 1:
        raise ValueError("the codes must hold 0 and 1023 once each")
    lsb = (last[0] - first[0]) / TOP_CODE
    if not lsb > 0:
        raise ValueError(f"code 1023 ({last[0]:.6g} V) is not above code 0 ({first[0]:.6g} V)")
    return (values - first[0]) / lsb - codes


def tap_inl(taps):
    """INL at taps 0..1023 from tap voltages 0..1024."""
    codes = np.arange(TOP_CODE + 1)
    return endpoint_inl(np.asarray(taps)[codes], codes)


def tap_dnl(taps):
    """DNL of the steps between taps 0..1023: step / LSB - 1."""
    return np.diff(tap_inl(taps))


def worst(values):
    """Largest magnitude."""
    return float(np.abs(values).max())
