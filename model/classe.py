"""Class-E piecewise-linear periodic steady state

Equations from chapter 3 of the thesis "Design Study on the Switched and Linear Operation of
Broadband CMOS Class-E Power Amplifiers" (R. Zhang, Delft University of Technology, 2010).
"""

import math

import numpy as np
from scipy.linalg import expm

SAMPLES_PER_SEGMENT = 1024


class ModelError(Exception):
    pass


def conductance(m):
    """Switch conductance in the normalisation omega = C = 1, where R = m (eqs. 3.13, 3.14)."""
    if m < 0 or math.isnan(m):
        raise ModelError(f"switch parameter m = {m} must be zero or positive")
    if m == 0:
        return math.inf
    return 0.0 if math.isinf(m) else 1.0 / m


# Infinite loaded quality factor, section 3.1.2
#
# State x = [V_C, I_L, integral of V_C, I_R, dI_R/dt, 1] with omega = C = V_DD = 1, L = 1/q^2
# (eq. 3.15), and the sinusoidal output current I_R(t) = a sin t + b cos t (eq. 3.3) carried as
# a harmonic oscillator so that every segment stays linear.

V, IL, JV, IR, DIR, ONE = range(6)


def segment_matrix(q, g):
    """KCL at the switch (eqs. 3.4 to 3.12) for a segment of switch conductance g."""
    matrix = np.zeros((6, 6))
    if math.isinf(g):
        # ideal closed switch: V_C held at zero
        matrix[IL, ONE] = q * q
    else:
        matrix[V, V] = -g
        matrix[V, IL] = 1.0
        matrix[V, IR] = -1.0
        matrix[IL, V] = -q * q
        matrix[IL, ONE] = q * q
        matrix[JV, V] = 1.0
    matrix[IR, DIR] = 1.0
    matrix[DIR, IR] = -1.0
    return matrix


def closing_jump(g_on):
    """An ideal switch dumps the shunt charge as it closes."""
    jump = np.eye(6)
    if math.isinf(g_on):
        jump[V, V] = 0.0
    return jump


def design_segments(d, g_on, g_off):
    """Switch closed for 0 <= t < d pi, open until 2 pi (assumption 3 of section 3.1.1)."""
    if not 0 < d < 2:
        raise ModelError(f"duty parameter d = {d} must lie between 0 and 2 (d = 1 is 50 %)")
    return [(d * math.pi, g_on), ((2 - d) * math.pi, g_off)]


def solve_design(q, d, m_on, m_off, alpha=0.0, k=0.0):
    """Design set and drain efficiency for switching voltage alpha V_DD and slope k omega V_DD.

    The unknowns are I_L(0) and the output current's quadratures a and b. The Class-E
    conditions (eqs. 3.1 and 3.2), the charge continuity (eq. 3.21) and the flux continuity
    (eq. 3.22, written as a zero mean voltage across L) close the period.
    """
    if q < 0:
        raise ModelError(f"q = {q} must be zero (RF choke) or positive")
    g_on, g_off = conductance(m_on), conductance(m_off)
    if math.isinf(g_off):
        raise ModelError("m_off = 0 shorts the switch while it is open")
    segments = design_segments(d, g_on, g_off)

    # monodromy of one period
    jump = closing_jump(g_on)
    propagators = [expm(segment_matrix(q, g) * span) for span, g in segments]
    period = propagators[1] @ propagators[0] @ jump

    # initial state, affine in the unknowns
    fixed = np.zeros(6)
    fixed[V] = alpha
    fixed[ONE] = 1.0
    unknown = np.zeros((6, 3))
    unknown[IL, 0] = 1.0
    unknown[DIR, 1] = 1.0
    unknown[IR, 2] = 1.0

    # conditions at t = 2 pi
    rows = np.zeros((3, 6))
    rows[0, V] = 1.0
    rows[1, JV] = 1.0
    rows[2, [V, IL, IR]] = [-g_off, 1.0, -1.0]
    targets = np.array([alpha, 2 * math.pi, k])
    system = rows @ period @ unknown
    if np.linalg.cond(system) > 1e12:
        raise ModelError(f"no periodic solution for q = {q}, d = {d}, m_on = {m_on}, m_off = {m_off}")
    solution = np.linalg.solve(system, targets - rows @ period @ fixed)
    start = fixed + unknown @ solution
    return design_figures(q, segments, jump, start, g_on)


def sample(matrix_of, segments, start, jump=None):
    """States on an even grid through each segment, with each segment's end state."""
    times, states, conductances = [], [], []
    state = start if jump is None else jump @ start
    offset = 0.0
    for span, g in segments:
        step = expm(matrix_of(g) * (span / SAMPLES_PER_SEGMENT))
        grid = np.empty((SAMPLES_PER_SEGMENT + 1, len(state)))
        grid[0] = state
        for index in range(SAMPLES_PER_SEGMENT):
            grid[index + 1] = step @ grid[index]
        times.append(offset + np.linspace(0.0, span, SAMPLES_PER_SEGMENT + 1))
        states.append(grid)
        conductances.append(g)
        state = grid[-1]
        offset += span
    return times, states, conductances


def integrate(times, values):
    return sum(np.trapezoid(value, time) for time, value in zip(times, values))


def design_figures(q, segments, jump, start, g_on):
    times, states, conductances = sample(lambda g: segment_matrix(q, g), segments, start, jump)
    period = 2 * math.pi
    voltage = [state[:, V] for state in states]

    # power balance, eqs. 3.33 to 3.37
    p_dc = integrate(times, [state[:, IL] for state in states]) / period
    dumped = 0.5 * start[V] ** 2 if math.isinf(g_on) else 0.0
    p_switch = (integrate(times, [(0.0 if math.isinf(g) else g) * v * v for v, g in zip(voltage, conductances)]) + dumped) / period
    p_out = p_dc - p_switch

    # output current amplitude and phase, eq. 3.3
    a, b = start[DIR], start[IR]
    i_r = math.hypot(a, b)
    phi = math.atan2(b, a)
    if not (p_out > 0 and i_r > 0):
        raise ModelError("the solution delivers no output power")

    # design set, eqs. 3.29 to 3.32 and 3.38 to 3.43
    r_load = 2 * p_out / i_r**2
    v_r = integrate(times, [v * np.sin(t + phi) for t, v in zip(times, voltage)]) / math.pi
    v_x = integrate(times, [v * np.cos(t + phi) for t, v in zip(times, voltage)]) / math.pi
    k_l = math.inf if q == 0 else 1.0 / (q * q * r_load)
    k_c = r_load
    k_p = p_out * r_load
    k_x = v_x / v_r

    # switching point, eqs. 3.1 and 3.2, from the end of the open segment
    end = states[-1][-1]
    g_off = conductances[-1]
    return {
        "K_L": k_l,
        "K_C": k_c,
        "K_P": k_p,
        "K_X": k_x,
        "eta": 1 - p_switch / p_dc,
        "p": (i_r / (q * q)) if q > 0 else math.inf,
        "phi": phi,
        "v_peak": max(float(np.max(v)) for v in voltage),
        "v_switch": float(end[V]),
        "slope_switch": float(end[IL] - g_off * end[V] - end[IR]),
        "resistive_check": v_r / (i_r * r_load),
        "waveform": (np.concatenate([t[:-1] for t in times]), np.concatenate([v[:-1] for v in voltage])),
    }
