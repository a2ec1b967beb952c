"""Class-E stage with a finite loaded Q, built from the design set"""

import math

from model.classe import ModelError
from model.network import Network, steady_state


def design_network(design, q0):
    """Fig. 3.3 of the thesis built from the design set with R = 1, omega_0 = 1 (eqs. 3.45 to 3.48)."""
    k_l, k_c, k_x = design["K_L"], design["K_C"], design["K_X"]
    if math.isinf(k_l):
        raise ModelError("a finite loaded Q needs a finite DC-feed inductance (q > 0)")
    if not q0 > 0:
        raise ModelError(f"the loaded Q_0 = {q0} must be positive")
    l1 = q0 + k_x if k_x >= 0 else q0
    c1 = 1 / q0 if k_x >= 0 else 1 / (q0 - k_x)
    network = Network([
        ("V", "vdd", "supply", "0", 1.0),
        ("L", "l", "supply", "drain", k_l),
        ("C", "c", "drain", "0", k_c),
        ("S", "switch", "drain", "0", 0.0),
        ("L", "l1", "drain", "series", l1),
        ("C", "c1", "series", "load", c1),
        ("R", "r", "load", "0", 1.0),
    ])
    return network, l1, c1


def loaded(design, q0, m_on, m_off, d, ratio=1.0):
    """The fixed design network driven at omega = ratio omega_0, with R_on and R_off fixed.

    Output power is the fundamental in the load, as the thesis defines it (its section 2.1.1), so
    the harmonics that a low Q_0 lets through count as lost.
    """
    if m_on <= 0:
        raise ModelError("the loaded-Q solution needs m_on > 0")
    if not ratio > 0:
        raise ModelError(f"omega / omega_0 = {ratio} must be positive")
    network, l1, c1 = design_network(design, q0)
    k_c = design["K_C"]
    g_off = 0.0 if math.isinf(m_off) else k_c / m_off
    segments = [(d * math.pi / ratio, k_c / m_on), ((2 - d) * math.pi / ratio, g_off)]
    waves = steady_state(network, segments)
    drain = waves.voltage("switch")
    p_out = waves.fundamental_power("r")
    return {
        "L_1": l1,
        "C_1": c1,
        "eta": p_out / -waves.power("vdd"),
        "P_out": p_out,
        "P_load": waves.power("r"),
        "v_peak": max(float(v.max()) for v in drain),
        "v_switch": float(drain[-1][-1]),
        "slope_switch": float(waves.current("c")[-1][-1] / k_c),
    }


def band(design, q0, m_on, m_off, d, ratios):
    """Efficiency, K_P and peak over omega / omega_0 for the network fixed at omega_0 (section 3.2.3)."""
    rows = []
    for ratio in ratios:
        result = loaded(design, q0, m_on, m_off, d, ratio)
        rows.append({"w_ratio": ratio, "eta_pct": 100 * result["eta"], "K_P": result["P_out"], "v_peak": result["v_peak"]})
    return rows
