"""Macro figures over the network and the switch stage"""

import itertools
import math

from model.classe import ModelError
from model.macro import network_values, series_impedance, settled_rloss, switched
from model.stage import driver_power, stage_at

AVAILABLE_W = 1e-3
PEAK_SUPPLY_V = 1.4
CORNER_ORDER = ("slow_hot", "slow_cold", "tt", "fast_cold")
TARGET_FREQUENCIES = (868e6, 915e6)
SLOW_CORNERS = ("slow_hot", "slow_cold")
PEAK_CORNER = "fast_cold"
TARGETS = {"pout_dbm": 16.3, "pae_pct": 30.0, "ratio": 14.5, "peak_1v4_v": 5.3}

# axis: (parameter-file section and key, scale from the command's unit to the file's)
AXES = {
    "qloaded": (("network", "qloaded"), 1.0),
    "rmatch": (("network", "rmatch_ohm"), 1.0),
    "ldc": (("network", "ldc_h"), 1e-9),
    "f0": (("network", "f0_hz"), 1e6),
    "units": (("shunt", "units"), 1.0),
    "width": (("switch", "width_um"), 1.0),
}

# A copy of the sw bench with the switch width as a parameter, Cc in proportion and the drawn
# drain wiring scaled with the width (slow_hot, 915 MHz, VPA 1.2 V, two shunt units).
WIDTH_RECORD = {
    "corner": "slow_hot", "frequency_hz": 915e6, "widths_um": (7000.0, 9100.0), "cc_units": 33,
    "pout_dbm": (15.37, 15.18), "pae_pct": (26.6, 25.2), "pout_tolerance_db": 0.1, "pae_tolerance_pts": 1.0,
}


def grid(axes):
    """Every point of the cartesian grid, in the order of the axes and their values."""
    names = list(axes)
    return [dict(zip(names, values)) for values in itertools.product(*(axes[name] for name in names))]


def file_value(params, axis):
    (section, key), scale = AXES[axis]
    return params[section][key] / scale


def point_params(params, point):
    """The parameter file with the point's network and switch stage; rloss settles with qloaded."""
    network = dict(params["network"])
    for axis in ("qloaded", "rmatch", "ldc", "f0"):
        (_, key), scale = AXES[axis]
        network[key] = point[axis] * scale
    network["rloss_ohm"] = settled_rloss(network)
    return stage_at({**params, "network": network}, point["width"], point["units"])


def figures(params, frequency):
    """Pout, drain efficiency, PAE, R / (R_on + strap), the two steady peaks and the turn-on voltage."""
    result = switched(params, frequency)
    supply = params["supply"]
    if supply["vpa_v"] == PEAK_SUPPLY_V:
        peak = result["vds_peak_v"]
    else:
        peak = switched({**params, "supply": {**supply, "vpa_v": PEAK_SUPPLY_V}}, frequency)["vds_peak_v"]
    dc = result["pdc_w"] + driver_power(params, frequency) + params["drive"]["pbias_w"]
    switch = params["switch"]
    branch = series_impedance(network_values(params["network"]), frequency).real
    return {
        "pout_dbm": result["pout_dbm"],
        "eff_pct": result["eff_pct"],
        "pae_pct": 100 * (result["pout_w"] - AVAILABLE_W) / dc,
        "ratio": branch / (switch["ron_ohm"] + switch["rstrap_ohm"]),
        "peak_v": result["vds_peak_v"],
        "peak_1v4_v": peak,
        "von_v": result["vds_on_v"],
    }


def evaluate(corners, points, frequencies, report=None):
    """Figures for every point, corner and frequency: {(point index, corner, frequency): figures or error}."""
    results = {}
    for index, point in enumerate(points):
        for corner, params in corners.items():
            try:
                stage = point_params(params, point)
            except ModelError as error:
                stage = error
            for frequency in frequencies:
                try:
                    if isinstance(stage, ModelError):
                        raise stage
                    found = figures(stage, frequency)
                    found["rloss_ohm"] = stage["network"]["rloss_ohm"]
                except ModelError as error:
                    found = {"error": str(error)}
                results[(index, corner, frequency)] = found
                if report:
                    report(index, point, corner, frequency, found)
    return results


def worst(values, pick):
    """The worst of values, pick being min or max; an unsolved point (None) is the worst of all."""
    if not values:
        raise ModelError("no values to pick the worst from")
    if any(value is None for value in values):
        return None
    return pick(values)


def shifted(entry, corner, key, offsets):
    """A figure less the corner's model-against-transistor gap; None for an unsolved point."""
    value = entry.get(key)
    if value is None or offsets is None:
        return value
    return value - offsets.get(corner, {}).get(key, 0.0)


def gaps(anchors):
    """Per corner, how far the model's Pout and PAE read above the transistors at the file's point."""
    return {corner: {"pout_dbm": found["pout_db"], "pae_pct": found["pae_pts"]} for corner, found in anchors.items()}


def verdict(results, index, corners, frequencies, offsets=None):
    """True when the point meets every target, False when it misses one, None when it cannot be judged.

    With offsets, each corner's Pout and PAE are first lowered by that corner's gap.
    """
    missing = [corner for corner in SLOW_CORNERS + (PEAK_CORNER,) if corner not in corners]
    missing += [f"{f / 1e6:g} MHz" for f in TARGET_FREQUENCIES if f not in frequencies]
    if missing:
        return None, "not judged: no " + ", ".join(missing)

    def values(corner_list, key):
        return [shifted(results[(index, corner, frequency)], corner, key, offsets)
                for corner in corner_list for frequency in TARGET_FREQUENCIES]

    misses = []
    for key in ("pout_dbm", "pae_pct", "ratio"):
        least = worst(values(SLOW_CORNERS, key), min)
        if least is None or least < TARGETS[key]:
            misses.append(key)
    highest = worst(values((PEAK_CORNER,), "peak_1v4_v"), max)
    if highest is None or highest > TARGETS["peak_1v4_v"]:
        misses.append("peak_1v4_v")
    return not misses, "misses " + ", ".join(misses) if misses else "meets"


def ranked(results, count, offsets=None, key="pae_pct"):
    """Point indices by their worst slow-corner key at the target frequencies, best first."""
    scores = {}
    for (index, corner, frequency), entry in results.items():
        if corner in SLOW_CORNERS and frequency in TARGET_FREQUENCIES:
            value = shifted(entry, corner, key, offsets)
            known = scores.get(index, math.inf)
            scores[index] = -math.inf if value is None else min(known, value)
    return sorted(scores, key=lambda index: scores[index], reverse=True)[:count]


def best_at(results, corner, frequency, key):
    """Point index with the greatest key at one corner and frequency, or None."""
    found = [(entry[key], index) for (index, c, f), entry in results.items() if c == corner and f == frequency and key in entry]
    return max(found)[1] if found else None


def anchor(params):
    """The model at the parameter file's own point against the transistor run that the file came from."""
    frequency = params["band"]["compare_hz"]
    found = figures(stage_at(params), frequency)
    transistor = params["transistor"]
    return {
        "frequency_hz": frequency,
        "model": found,
        "pout_db": found["pout_dbm"] - transistor["pout_dbm"],
        "eff_pts": found["eff_pct"] - transistor["eff_pct"],
        "pae_pts": found["pae_pct"] - transistor["pae_pct"],
        "text": (f"{params['corner']}, file's own point at {frequency / 1e6:g} MHz: model {found['pout_dbm']:.2f} dBm, "
                 f"{found['eff_pct']:.1f} %, PAE {found['pae_pct']:.1f} %; transistors {transistor['pout_dbm']:.2f} dBm, "
                 f"{transistor['eff_pct']:.1f} %, PAE {transistor['pae_pct']:.1f} %"),
    }


def width_check(params):
    """The model's change from 7000 to 9100 um against the recorded transistor runs, at 915 MHz."""
    record = WIDTH_RECORD
    narrow, wide = record["widths_um"]
    if params["corner"] != record["corner"]:
        return None
    if params["switch"]["width_um"] != narrow or params["drive"]["cc_units"] != record["cc_units"]:
        return {"held": False, "text": f"width check not run: the parameter file's switch is "
                f"{params['switch']['width_um']:g} um with {params['drive']['cc_units']:g} Cc units, the record's "
                f"{narrow:g} um with {record['cc_units']}; width: step on transistors only"}
    frequency = record["frequency_hz"]
    before = figures(stage_at(params, narrow), frequency)
    after = figures(stage_at(params, wide), frequency)
    model_pout = after["pout_dbm"] - before["pout_dbm"]
    model_pae = after["pae_pct"] - before["pae_pct"]
    transistor_pout = record["pout_dbm"][1] - record["pout_dbm"][0]
    transistor_pae = record["pae_pct"][1] - record["pae_pct"][0]
    held = (abs(model_pout - transistor_pout) <= record["pout_tolerance_db"]
            and abs(model_pae - transistor_pae) <= record["pae_tolerance_pts"])
    text = (f"width check ({record['corner']}, {frequency / 1e6:g} MHz, {narrow:g} to {wide:g} um): model "
            f"{model_pout:+.2f} dB and {model_pae:+.2f} points of PAE, transistors {transistor_pout:+.2f} dB and "
            f"{transistor_pae:+.2f} points: " + ("held" if held else "missed; width: step on transistors only"))
    return {"held": held, "text": text, "model_pout_db": model_pout, "model_pae_pts": model_pae}
