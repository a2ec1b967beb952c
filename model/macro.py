"""Lirem macro on its application network"""

import math

import numpy as np

from model.classe import ModelError
from model.network import Network, steady_state

EDGE_STEPS = 8
PEAK_ITERATIONS = 6


def network_values(network):
    """Element values of lirem_network for its parameters (the .param lines of the subcircuit)."""
    w0 = 2 * math.pi * network["f0_hz"]
    rmatch, qpass = network["rmatch_ohm"], network["qpass"]
    if not 0 < rmatch < network["rload_ohm"]:
        raise ModelError(f"an L-match cannot bring {network['rload_ohm']:g} ohm down to {rmatch:g} ohm")
    qmatch = math.sqrt(network["rload_ohm"] / rmatch - 1)
    cm = qmatch / (w0 * network["rload_ohm"])
    lmatch = qmatch * rmatch / w0
    lres = network["qloaded"] * (rmatch + network["rloss_ohm"]) / w0
    c0 = 1 / (w0 * w0 * lres)
    lser = lres + lmatch
    ldc = network["ldc_h"]
    return {
        "lfeed": ldc,
        "rfeed": w0 * ldc / qpass,
        "cseries": c0,
        "rcseries": 1 / (w0 * c0 * qpass),
        "lseries": lser,
        "rlseries": w0 * lser / qpass,
        "cmatch": cm,
        "rcmatch": 1 / (w0 * cm * qpass),
        "rload": network["rload_ohm"],
    }


def series_impedance(values, frequency):
    """Series branch from the drain into the L-match and load, Ldc left open as in the ron bench."""
    omega = 2 * math.pi * frequency
    match = 1 / (1 / values["rload"] + 1 / (values["rcmatch"] + 1 / (1j * omega * values["cmatch"])))
    return (values["rcseries"] + 1 / (1j * omega * values["cseries"]) + values["rlseries"] + 1j * omega * values["lseries"]
            + match)


def settled_rloss(network, tolerance=1e-9):
    """Loss resistance that the series resonator is sized for, equal to the losses it then has.

    The resonator's own losses grow with its inductance, which grows with rloss, so the value is
    a fixed point; it converges because 2 qloaded / qpass stays below 1.
    """
    if not 2 * network["qloaded"] < network["qpass"]:
        raise ModelError(f"qloaded {network['qloaded']:g} needs qpass above {2 * network['qloaded']:g} for a settled rloss")
    rloss = 0.0
    for _ in range(200):
        values = network_values({**network, "rloss_ohm": rloss})
        settled = series_impedance(values, network["f0_hz"]).real - network["rmatch_ohm"]
        if abs(settled - rloss) < tolerance:
            return settled
        rloss = settled
    raise ModelError("the series resonator's loss resistance does not settle")


def macro_network(params, cshunt):
    """Supply, DC feed, strap, switch with its shunt, series resonator, L-match and load."""
    values = network_values(params["network"])
    switch = params["switch"]
    return Network([
        ("V", "vpa", "vpa_src", "0", params["supply"]["vpa_v"]),
        ("R", "rsupply", "vpa_src", "vpa", params["supply"]["rsupply_ohm"]),
        ("L", "lfeed", "vpa", "feed_loss", values["lfeed"]),
        ("R", "rfeed", "feed_loss", "drain", values["rfeed"]),
        ("R", "rstrap", "drain", "switch_drain", switch["rstrap_ohm"]),
        ("S", "switch", "switch_drain", "0", 0.0),
        ("C", "cshunt", "switch_drain", "0", cshunt),
        ("C", "cseries", "drain", "series_mid", values["cseries"]),
        ("R", "rcseries", "series_mid", "series_l", values["rcseries"]),
        ("L", "lseries", "series_l", "series_loss", values["lseries"]),
        ("R", "rlseries", "series_loss", "rfout", values["rlseries"]),
        ("C", "cmatch", "rfout", "match_loss", values["cmatch"]),
        ("R", "rcmatch", "match_loss", "0", values["rcmatch"]),
        ("R", "rload", "rfout", "0", values["rload"]),
    ])


def switch_segments(frequency, switch, drive):
    """Conductance steps over one period: ramp up, on, ramp down, off.

    The ramps stand for the drive edges of the thesis' chapter 4 (section 4.2): the gate slews
    through the triode region, where the conductance grows with the overdrive.
    """
    period = 1 / frequency
    g_on, g_off = 1 / switch["ron_ohm"], 1 / switch["roff_ohm"]
    conducting = drive["duty"] * period
    rise, fall = drive["rise_s"], drive["fall_s"]
    if rise + fall > conducting:
        raise ModelError(f"drive edges of {rise:.3g} and {fall:.3g} s do not fit a conduction time of {conducting:.3g} s")
    segments = []
    for step in range(EDGE_STEPS):
        if rise > 0:
            segments.append((rise / EDGE_STEPS, g_off + (g_on - g_off) * (step + 0.5) / EDGE_STEPS))
    segments.append((conducting - rise - fall, g_on))
    for step in range(EDGE_STEPS):
        if fall > 0:
            segments.append((fall / EDGE_STEPS, g_off + (g_on - g_off) * (1 - (step + 0.5) / EDGE_STEPS)))
    segments.append((period - conducting, g_off))
    return [segment for segment in segments if segment[0] > 0]


def charge_capacitance(charge_table, voltage):
    """Linear capacitance that holds the drain's charge at voltage: Q(V) / V."""
    volts, coulombs = charge_table
    if not volts[0] <= voltage <= volts[-1]:
        raise ModelError(f"the drain charge table spans {volts[0]:.3g} to {volts[-1]:.3g} V, not {voltage:.3g} V")
    return float(np.interp(voltage, volts, coulombs)) / voltage


def switched(params, frequency):
    """Pout into the load, drain efficiency and drain waveform at one frequency."""
    switch, drive = params["switch"], params["drive"]
    segments = switch_segments(frequency, switch, drive)

    # the shunt follows the peak it has to hold
    peak = 3.6 * params["supply"]["vpa_v"]
    for _ in range(PEAK_ITERATIONS):
        cshunt = charge_capacitance(params["shunt"]["charge"], peak)
        waves = steady_state(macro_network(params, cshunt), segments)
        drain = waves.voltage("switch")
        new_peak = max(float(np.max(v)) for v in drain)
        settled = abs(new_peak - peak) < 1e-3 * peak
        peak = new_peak
        if settled:
            break
    else:
        raise ModelError(f"the shunt capacitance does not settle at {frequency:.4g} Hz")

    # the fundamental in the load, as the sw bench measures it
    pout = waves.fundamental_power("rload")
    pdc = -waves.power("vpa")
    if not (pout > 0 and pdc > 0):
        raise ModelError(f"no output power at {frequency:.4g} Hz")
    end = drain[-1][-1]
    current = waves.current("cshunt")[-1][-1]
    return {
        "pout_w": pout,
        "pout_dbm": 10 * math.log10(pout / 1e-3),
        "eff_pct": 100 * pout / pdc,
        "pdc_w": pdc,
        "vds_peak_v": peak,
        "vds_on_v": float(end),
        "slope_on_v_per_s": float(current / cshunt),
        "cshunt_f": cshunt,
        "waveform": waves.joined(drain),
    }


def sweep(params):
    band = params["band"]
    frequencies = np.linspace(band["fmin_hz"], band["fmax_hz"], int(band["points"]))
    return frequencies, [switched(params, f) for f in frequencies]


def flatness_db(results):
    powers = [r["pout_dbm"] for r in results]
    return max(powers) - min(powers)
