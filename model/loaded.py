"""Class-E stage with a finite loaded Q, built from the design set"""

import math

from model.classe import ModelError
from model.network import Network, steady_state


def loaded(design, q0, m_on, m_off, d):
    """Fig. 3.3 of the thesis built from the design set with R = 1, omega = 1 (eqs. 3.45 to 3.48)."""
    k_l, k_c, k_x = design["K_L"], design["K_C"], design["K_X"]
    if math.isinf(k_l):
        raise ModelError("a finite loaded Q needs a finite DC-feed inductance (q > 0)")
    l1 = q0 + k_x if k_x >= 0 else q0
    c1 = 1 / q0 if k_x >= 0 else 1 / (q0 - k_x)
    if m_on <= 0:
        raise ModelError("the loaded-Q solution needs m_on > 0")
    network = Network([
        ("V", "vdd", "supply", "0", 1.0),
        ("L", "l", "supply", "drain", k_l),
        ("C", "c", "drain", "0", k_c),
        ("S", "switch", "drain", "0", 0.0),
        ("L", "l1", "drain", "series", l1),
        ("C", "c1", "series", "load", c1),
        ("R", "r", "load", "0", 1.0),
    ])
    g_off = 0.0 if math.isinf(m_off) else k_c / m_off
    segments = [(d * math.pi, k_c / m_on), ((2 - d) * math.pi, g_off)]
    waves = steady_state(network, segments)
    drain = waves.voltage("switch")
    p_out = waves.power("r")
    return {
        "L_1": l1,
        "C_1": c1,
        "eta": p_out / -waves.power("vdd"),
        "P_out": p_out,
        "v_peak": max(float(v.max()) for v in drain),
        "v_switch": float(drain[-1][-1]),
        "slope_switch": float(waves.current("c")[-1][-1] / k_c),
    }
