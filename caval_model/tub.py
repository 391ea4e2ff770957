# Tub junction leakage of the tree

import numpy as np

BOLTZMANN = 8.617333262e-5
KELVIN = 273.15

# sky130_fd_pr__model__parasitic__diode_pw2dn, the kit's combined diode models, per um2 and um
SATURATION_AREA = 1.4693e-17
SATURATION_EDGE = 7.41e-18
EMISSION = 1.0791
GAP = 1.17
XTI = 3.0
NOMINAL = 30.0

# The tree is not drawn, so its tub is the estimate that caval_mux2 carries as capacitors:
# 9 um2 and 6 um of p-well edge over the deep n-well for each of the 1,023 cells.
CELLS = 1023
AREA = CELLS * 9.0
EDGE = CELLS * 6.0


def saturation(temperature, area=AREA, edge=EDGE):
    """Saturation current in A at a temperature in C.

    I_s(T) = (J_s A + J_sw P) (T / T_nom)^(XTI / N) exp((T / T_nom - 1) E_g / (N k T))
    """
    kelvin, nominal = temperature + KELVIN, NOMINAL + KELVIN
    ratio = kelvin / nominal
    factor = ratio ** (XTI / EMISSION) * np.exp((ratio - 1) * GAP / (EMISSION * BOLTZMANN * kelvin))
    return (SATURATION_AREA * area + SATURATION_EDGE * edge) * factor


def leakage(temperature, reverse, area=AREA, edge=EDGE):
    """Current in A from the deep n-well (tap 1024) into the p-well (tap 0), reverse biased by the window.

    I = I_s (1 - exp(-V_R / (N k T)))
    """
    thermal = EMISSION * BOLTZMANN * (temperature + KELVIN)
    return saturation(temperature, area, edge) * -np.expm1(-reverse / thermal)
