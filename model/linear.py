"""Linear mode: polynomial drain current and two-tone IMD3"""

import math

import numpy as np
from scipy.optimize import brentq

from model.classe import ModelError
from model.macro import charge_capacitance, macro_network

ORDER = 6
GRID = 2048
TONES = (9, 10)
PRODUCTS = (8, 11)


def fit(gate, drain, bias, span):
    """Coefficients c_1..c_6 (A/V^n) of i_d - I_q about bias, and the quiescent current I_q.

    The thesis' section 4.1 fits its I-V curves with sixth-order polynomials in V_ds (eq. 4.3,
    fig. 4.2). In linear mode the gate swings about a fixed drain supply, so the polynomial here
    is in the gate voltage, from the DC sweep at V_ds = VPA.
    """
    inside = np.abs(gate - bias) <= span
    if np.count_nonzero(inside) < 2 * ORDER:
        raise ModelError(f"only {np.count_nonzero(inside)} sweep points within {span} V of the bias")
    coefficients = np.polynomial.polynomial.polyfit(gate[inside] - bias, drain[inside], ORDER)
    return coefficients[1:], coefficients[0]


def tones(coefficients, amplitude):
    """Drain current phasors at the two tones and the two third-order products."""
    theta = 2 * math.pi * np.arange(GRID) / GRID
    swing = amplitude * (np.cos(TONES[0] * theta) + np.cos(TONES[1] * theta))
    current = sum(c * swing ** (n + 1) for n, c in enumerate(coefficients))
    spectrum = 2 * np.abs(np.fft.rfft(current)) / GRID
    return spectrum[list(TONES)], spectrum[list(PRODUCTS)]


def load_factor(params, frequency):
    """Load power per unit drain current amplitude squared over two, W/A^2, from an AC solve.

    The switch's output conductance at the bias shunts the drain in place of its off-state one.
    """
    vds = params["supply"]["vpa_v"]
    cshunt = charge_capacitance(params["shunt"]["charge"], vds)
    network = macro_network(params, cshunt)
    return network.ac_power(frequency, "switch_drain", "rload", params["linear"]["gds_s"])


def imd3(params):
    """IMD3 in dBc at the target total output power, the worst of the two products."""
    linear = params["linear"]
    coefficients, quiescent = fit(*linear["drain"], linear["bias_v"], linear["fit_span_v"])
    factor = load_factor(params, linear["frequency_hz"])
    target = 1e-3 * 10 ** (linear["target_dbm"] / 10)

    def shortfall(amplitude):
        fundamental, _ = tones(coefficients, amplitude)
        return factor * 0.5 * float(np.sum(fundamental**2)) - target

    span = linear["fit_span_v"]
    if shortfall(span / 2) < 0:
        raise ModelError(f"{linear['target_dbm']:g} dBm needs a gate swing beyond the fitted span of +/- {span:g} V")
    amplitude = brentq(shortfall, 1e-6, span / 2, xtol=1e-9)
    fundamental, products = tones(coefficients, amplitude)
    gain = 10 ** (linear["chain_gain_db"] / 20)
    available = (amplitude / gain) ** 2 / (2 * 50.0)
    return {
        "imd3_dbc": 20 * math.log10(float(np.max(products)) / float(np.min(fundamental))),
        "gate_amplitude_v": amplitude,
        "input_dbm_per_tone": 10 * math.log10(available / 1e-3),
        "quiescent_a": quiescent,
        "gm_s": coefficients[0],
        "load_w_per_a2": factor,
    }


def gain_curve(params, levels_dbm):
    """Power gain and IMD3 against total output power, for the datasheet."""
    rows = []
    for level in levels_dbm:
        shifted = {**params, "linear": {**params["linear"], "target_dbm": level}}
        result = imd3(shifted)
        result["gain_db"] = level - (result["input_dbm_per_tone"] + 10 * math.log10(2))
        rows.append((level, result))
    return rows
