"""Model parameter file: TOML written by the model bench from block simulations"""

import math
import re
import tomllib

import numpy as np


class ParamError(Exception):
    pass


# section, key: (least, greatest); None is open
SCALARS = {
    "supply": {"vpa_v": (0.5, 5.0), "rsupply_ohm": (0.0, 10.0), "vdrv_v": (0.5, 5.0)},
    "switch": {
        "ron_ohm": (1e-3, 1e3), "roff_ohm": (1e2, 1e15), "rstrap_ohm": (0.0, 10.0), "width_um": (1.0, 1e6),
        "threshold_v": (-1.0, 5.0), "cgate_f": (1e-15, 1e-9),
    },
    "drive": {
        "frequency_hz": (1e8, 1e10), "duty": (0.05, 0.95), "rise_s": (0.0, 1e-9), "fall_s": (0.0, 1e-9),
        "gate_low_v": (-2.0, 5.0), "gate_high_v": (-2.0, 5.0), "gate_mean_v": (-2.0, 5.0), "cc_units": (1, 1000),
        "pdrv_w": (0.0, 10.0), "pbias_w": (0.0, 1.0),
    },
    "shunt": {"units": (0, 100), "unit_f": (1e-15, 1e-10), "wiring_f": (0.0, 1e-10)},
    "network": {
        "f0_hz": (1e8, 1e10), "qpass": (1.0, 1e4), "qloaded": (0.5, 100.0), "rloss_ohm": (0.0, 100.0),
        "rmatch_ohm": (0.1, 49.0), "ldc_h": (1e-12, 1e-6), "rload_ohm": (1.0, 1e3),
    },
    "band": {"fmin_hz": (1e8, 1e10), "fmax_hz": (1e8, 1e10), "points": (2, 201), "compare_hz": (1e8, 1e10)},
    "transistor": {"pout_dbm": (-30.0, 40.0), "eff_pct": (0.0, 100.0), "pae_pct": (-100.0, 100.0)},
    "linear": {
        "frequency_hz": (1e8, 1e10), "bias_v": (0.0, 5.0), "fit_span_v": (0.05, 2.0), "target_dbm": (-30.0, 40.0),
        "gds_s": (0.0, 10.0),
    },
    "chain": {"frequency_hz": (1e8, 1e10), "source_ohm": (1.0, 1e3)},
}
# section: name the table is read under, then its columns, the first increasing
TABLES = {
    "shunt": ("charge", ("voltage_v", "charge_c")),
    "linear": ("drain", ("gate_v", "drain_a")),
    "chain": ("transfer", ("input_v", "gate_v", "phase_deg")),
}


def load(path):
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except FileNotFoundError:
        raise ParamError(f"{path}: no such parameter file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParamError(f"{path}: not a readable parameter file ({error})") from None
    return check(raw, path)


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{where}: {value!r} is not a finite number")
    return float(value)


def check(raw, path="parameters"):
    """Every entry present, numeric and in range; tables monotonic in their first column."""
    corner = raw.get("corner")
    if corner is None:
        raise ParamError(f"{path}: corner is missing")
    if not isinstance(corner, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", corner):
        raise ParamError(f"{path}: corner = {corner!r} is not a corner name")
    params = {"corner": corner}
    for section in sorted(set(SCALARS) | set(TABLES)):
        entries = raw.get(section)
        if not isinstance(entries, dict):
            raise ParamError(f"{path}: section [{section}] is missing")
        table, names = TABLES.get(section, (None, ()))
        known = set(SCALARS.get(section, {})) | set(names)
        unknown = sorted(set(entries) - known)
        if unknown:
            raise ParamError(f"{path}: [{section}] has unknown entries {', '.join(unknown)}")
        params[section] = {}
        for key, (least, greatest) in SCALARS.get(section, {}).items():
            where = f"{path}: {section}.{key}"
            if key not in entries:
                raise ParamError(f"{where} is missing")
            value = number(entries[key], where)
            if not least <= value <= greatest:
                raise ParamError(f"{where} = {value:g} lies outside {least:g} to {greatest:g}")
            params[section][key] = value
        if table:
            columns = []
            for key in names:
                where = f"{path}: {section}.{key}"
                if key not in entries:
                    raise ParamError(f"{where} is missing")
                if not isinstance(entries[key], list) or len(entries[key]) < 8:
                    raise ParamError(f"{where} must be a list of at least 8 numbers")
                columns.append(np.array([number(v, f"{where}[{i}]") for i, v in enumerate(entries[key])]))
            if any(len(column) != len(columns[0]) for column in columns):
                raise ParamError(f"{path}: {', '.join(f'{section}.{key}' for key in names)} differ in length")
            if np.any(np.diff(columns[0]) <= 0):
                raise ParamError(f"{path}: {section}.{names[0]} does not increase")
            params[section][table] = tuple(columns)

    unknown = sorted(set(raw) - set(SCALARS) - set(TABLES) - {"corner"})
    if unknown:
        raise ParamError(f"{path}: unknown entries {', '.join(unknown)}")

    # relations between entries
    switch, band, drive = params["switch"], params["band"], params["drive"]
    if switch["roff_ohm"] <= 100 * switch["ron_ohm"]:
        raise ParamError(f"{path}: switch.roff_ohm must exceed 100 times switch.ron_ohm")
    if not band["fmin_hz"] < band["fmax_hz"]:
        raise ParamError(f"{path}: band.fmin_hz must lie below band.fmax_hz")
    if not band["fmin_hz"] <= band["compare_hz"] <= band["fmax_hz"]:
        raise ParamError(f"{path}: band.compare_hz lies outside the band")
    if band["points"] != int(band["points"]):
        raise ParamError(f"{path}: band.points must be a whole number")
    if drive["rise_s"] + drive["fall_s"] >= drive["duty"] / drive["frequency_hz"]:
        raise ParamError(f"{path}: drive.rise_s and drive.fall_s exceed the conduction time")
    volts, coulombs = params["shunt"]["charge"]
    if volts[0] != 0 or np.any(np.diff(coulombs) <= 0):
        raise ParamError(f"{path}: shunt.voltage_v must start at 0 and shunt.charge_c must increase")
    shunt = params["shunt"]
    for section, key in (("shunt", "units"), ("drive", "cc_units")):
        if params[section][key] != int(params[section][key]):
            raise ParamError(f"{path}: {section}.{key} must be a whole number")
    linear_part = shunt["units"] * shunt["unit_f"] + shunt["wiring_f"]
    if np.any(np.diff(coulombs) <= linear_part * np.diff(volts)):
        raise ParamError(f"{path}: shunt.charge_c holds less than its MIM units and wiring, so the switch's own share "
                         "would not increase")
    threshold = switch["threshold_v"]
    if not drive["gate_low_v"] < threshold < drive["gate_high_v"]:
        raise ParamError(f"{path}: switch.threshold_v must lie between drive.gate_low_v and drive.gate_high_v")
    if not drive["gate_low_v"] < drive["gate_mean_v"] < drive["gate_high_v"]:
        raise ParamError(f"{path}: drive.gate_mean_v must lie between drive.gate_low_v and drive.gate_high_v")
    gate, _ = params["linear"]["drain"]
    linear = params["linear"]
    if not (gate[0] <= linear["bias_v"] - linear["fit_span_v"] and linear["bias_v"] + linear["fit_span_v"] <= gate[-1]):
        raise ParamError(f"{path}: linear.gate_v does not cover linear.bias_v +/- linear.fit_span_v")
    if params["chain"]["frequency_hz"] != linear["frequency_hz"]:
        raise ParamError(f"{path}: chain.frequency_hz must equal linear.frequency_hz")
    inputs, gates, _ = params["chain"]["transfer"]
    if inputs[0] <= 0 or np.any(gates <= 0):
        raise ParamError(f"{path}: chain.input_v and chain.gate_v must be positive amplitudes")
    return params
