"""Linear mode: chain transfer, polynomial drain current and two-tone IMD3"""

import math

import numpy as np
from scipy.optimize import brentq

from model.classe import ModelError
from model.macro import charge_capacitance, macro_network

ORDER = 6
GRID = 2048
SEARCH_POINTS = 400

# Tones and third-order products in the complex envelope over one beat, as FFT bins
TONES = (0, 1)
PRODUCTS = (-1, 2)


class OutOfReach(ModelError):
    """The target output lies beyond the chain and output stage; reached_dbm is the most they give."""

    def __init__(self, message, reached_dbm):
        super().__init__(message)
        self.reached_dbm = reached_dbm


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


class Transfer:
    """Quasi-static AM-AM and AM-PM of the chain: the switch gate's fundamental against the input amplitude.

    Below the first input the chain is taken as linear at that point's gain. Beyond the last input
    nothing is known, and asking for it is an error.
    """

    def __init__(self, inputs, gates, phases_deg):
        inputs, gates, phases = (np.asarray(column, dtype=float) for column in (inputs, gates, phases_deg))
        if not (inputs.ndim == 1 and inputs.shape == gates.shape == phases.shape and len(inputs) >= 2):
            raise ModelError("the chain transfer needs input, gate and phase columns of equal length, two rows or more")
        if not np.all(np.isfinite(inputs) & np.isfinite(gates) & np.isfinite(phases)):
            raise ModelError("the chain transfer holds a value that is not finite")

        # take a table given from its top down in rising order
        if np.all(np.diff(inputs) < 0):
            inputs, gates, phases = inputs[::-1], gates[::-1], phases[::-1]
        if not np.all(np.diff(inputs) > 0):
            raise ModelError("the chain transfer's inputs neither rise nor fall throughout")
        if inputs[0] <= 0 or np.any(gates <= 0):
            raise ModelError("the chain transfer's input and gate amplitudes must be positive")
        self.inputs = inputs
        self.gates = gates
        self.phases = np.unwrap(np.radians(phases))

    @classmethod
    def linear(cls, gain, top):
        """A chain of constant gain (gate over input amplitude) up to the input top."""
        return cls([top / 1000, top], [gain * top / 1000, gain * top], [0.0, 0.0])

    @property
    def top(self):
        return float(self.inputs[-1])

    def gain(self, amplitude):
        """Complex gate phasor per unit input amplitude, for input amplitudes within the table."""
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.top * (1 + 1e-9)):
            raise ModelError(f"an input amplitude of {float(np.max(amplitude)):.4g} V lies beyond the chain transfer's "
                             f"{self.top:.4g} V")
        level = np.maximum(amplitude, self.inputs[0])
        gate = np.interp(level, self.inputs, self.gates)
        phase = np.interp(level, self.inputs, self.phases)
        return gate / level * np.exp(1j * phase)


def first_zone(coefficients, gate):
    """Drain current phasor at the carrier from sum c_n v^n, with v = Re(gate e^(j w t)).

    Only odd powers reach the carrier, c_n v^n giving c_n C(n, (n - 1) / 2) / 2^(n - 1) |gate|^(n - 1) gate.
    """
    squared = np.abs(gate) ** 2
    current = np.zeros_like(gate, dtype=complex)
    for order, coefficient in enumerate(coefficients, start=1):
        if order % 2:
            share = math.comb(order, (order - 1) // 2) / 2 ** (order - 1)
            current += coefficient * share * squared ** ((order - 1) // 2) * gate
    return current


def two_tone(coefficients, transfer, tone):
    """Drain current amplitudes at the two tones and the two third-order products, and the gate's peak.

    The input is two tones of amplitude tone (V of EMF) in the complex envelope over one beat. The
    chain's transfer acts on its magnitude, quasi-static, and the output stage on the gate's.
    """
    theta = 2 * math.pi * np.arange(GRID) / GRID
    envelope = tone * (1 + np.exp(1j * theta))
    gate = envelope * transfer.gain(np.abs(envelope))
    spectrum = np.abs(np.fft.fft(first_zone(coefficients, gate))) / GRID
    return spectrum[list(TONES)], spectrum[list(PRODUCTS)], float(np.max(np.abs(gate)))


def load_factor(params, frequency):
    """Load power per unit drain current amplitude squared over two, W/A^2, from an AC solve.

    The switch's output conductance at the bias shunts the drain in place of its off-state one.
    """
    vds = params["supply"]["vpa_v"]
    cshunt = charge_capacitance(params["shunt"]["charge"], vds)
    network = macro_network(params, cshunt)
    return network.ac_power(frequency, "switch_drain", "rload", params["linear"]["gds_s"])


def dbm(power):
    return 10 * math.log10(power / 1e-3)


def imd3(params, transfer=None):
    """IMD3 in dBc at the target total output power, the worse of the two products.

    The input is searched from near zero up to the two-tone whose envelope peak reaches the top of
    the chain's transfer or whose gate swing reaches the edge of the fitted span. Where the output
    stays below the target over that range, OutOfReach says how far it got.
    """
    linear = params["linear"]
    coefficients, quiescent = fit(*linear["drain"], linear["bias_v"], linear["fit_span_v"])
    factor = load_factor(params, linear["frequency_hz"])
    if transfer is None:
        transfer = Transfer(*params["chain"]["transfer"])
    source = params["chain"]["source_ohm"]
    target = 1e-3 * 10 ** (linear["target_dbm"] / 10)
    span = linear["fit_span_v"]

    def output(tone):
        fundamental, _, peak = two_tone(coefficients, transfer, tone)
        return factor * 0.5 * float(np.sum(fundamental**2)), peak

    def per_tone_dbm(tone):
        return dbm(tone**2 / (8 * source))

    # walk up the input until the output passes the target
    tones = np.arange(1, SEARCH_POINTS + 1) * transfer.top / 2 / SEARCH_POINTS
    powers, limit = [], "the top of the chain's measured input range"
    for tone in tones:
        power, peak = output(tone)
        if peak > span:
            limit = f"a gate swing of {span:g} V, the edge of the fitted span"
            break
        powers.append(power)
        if power >= target:
            break
    if not powers:
        raise OutOfReach(f"the smallest input tried already swings the gate beyond {span:g} V", -math.inf)
    if powers[-1] < target:
        raise OutOfReach(unreached(linear["target_dbm"], tones[:len(powers)], powers, limit, per_tone_dbm),
                         dbm(max(powers)))
    last = len(powers) - 1
    low = tones[last - 1] if last else tones[0] * 1e-6
    tone = brentq(lambda value: output(value)[0] - target, low, tones[last], xtol=1e-12)

    fundamental, products, peak = two_tone(coefficients, transfer, tone)
    return {
        "imd3_dbc": 20 * math.log10(float(np.max(products)) / float(np.min(fundamental))),
        "pout_dbm": dbm(factor * 0.5 * float(np.sum(fundamental**2))),
        "gate_peak_v": peak,
        "input_dbm_per_tone": per_tone_dbm(tone),
        "quiescent_a": quiescent,
        "gm_s": coefficients[0],
        "load_w_per_a2": factor,
    }


def unreached(target_dbm, tones, powers, limit, per_tone_dbm):
    """Why the target was not reached: the output saturating, or the search ending while it still rises.

    The output saturates when its slope over the last decibel of input is under 0.2 dB/dB.
    """
    best = int(np.argmax(powers))
    levels = [dbm(power) for power in powers]
    inputs = [per_tone_dbm(tone) for tone in tones]
    below = [index for index, value in enumerate(inputs) if value <= inputs[-1] - 1.0]
    start = below[-1] if below else 0
    slope = (levels[-1] - levels[start]) / max(inputs[-1] - inputs[start], 1e-9)
    where = f"{levels[best]:.2f} dBm, with {inputs[best]:.1f} dBm a tone"
    if best < len(powers) - 1 or slope < 0.2:
        return f"{target_dbm:g} dBm is out of reach: the output saturates at {where}"
    return (f"{target_dbm:g} dBm is out of reach within {limit}: the output is {where} there, still rising "
            f"{slope:.2f} dB/dB")


def gain_curve(params, levels_dbm):
    """Power gain and IMD3 against total output power, for the datasheet."""
    rows = []
    for level in levels_dbm:
        shifted = {**params, "linear": {**params["linear"], "target_dbm": level}}
        result = imd3(shifted)
        result["gain_db"] = level - (result["input_dbm_per_tone"] + 10 * math.log10(2))
        rows.append((level, result))
    return rows
