"""Switch stage at another width and shunt"""

from model.classe import ModelError


def series(first, second):
    return first * second / (first + second)


def coupling_units(params, width_um):
    """Cc in whole MIM units, scaled with the width as the transistor runs scale it."""
    return max(1, round(params["drive"]["cc_units"] * width_um / params["switch"]["width_um"]))


def gate_side(params, width_um):
    """Gate capacitance, Cc, their series load on DRV and the coupling ratio Cc / (Cc + C_gate)."""
    cgate = params["switch"]["cgate_f"] * width_um / params["switch"]["width_um"]
    cc = coupling_units(params, width_um) * params["shunt"]["unit_f"]
    return {"cgate_f": cgate, "cc_f": cc, "load_f": series(cc, cgate), "coupling": cc / (cc + cgate)}


def drive_at(params, width_um):
    """R_on, edges, duty and driver power of the switch at width_um, anchored at the measured width.

    DRV is taken as a linear ramp whose start is fixed by the stage before it and whose length
    grows with the gate-side load, Cc in series with C_gate. The gate is DRV scaled by the coupling
    ratio about its mean, which R_g holds at VG. R_on follows the triode law, 1 / (W (V_high - V_th)).
    """
    switch, drive = params["switch"], params["drive"]
    if not width_um > 0:
        raise ModelError(f"switch width {width_um} um must be positive")
    anchor, scaled = gate_side(params, switch["width_um"]), gate_side(params, width_um)
    threshold, mean = switch["threshold_v"], drive["gate_mean_v"]

    # gate levels through the coupling ratio
    ratio = scaled["coupling"] / anchor["coupling"]
    high = mean + (drive["gate_high_v"] - mean) * ratio
    low = mean + (drive["gate_low_v"] - mean) * ratio
    if not low < threshold < high:
        raise ModelError(f"at {width_um:g} um the gate swings {low:.3f} to {high:.3f} V and no longer crosses "
                         f"the threshold {threshold:.3f} V")
    ron = switch["ron_ohm"] * switch["width_um"] / width_um * (drive["gate_high_v"] - threshold) / (high - threshold)

    # full-swing edges, longer with the load
    before = (threshold - drive["gate_low_v"]) / (drive["gate_high_v"] - drive["gate_low_v"])
    after = (threshold - low) / (high - low)
    stretch = scaled["load_f"] / anchor["load_f"]
    rise_full = drive["rise_s"] / (1 - before)
    fall_full = drive["fall_s"] / (1 - before)

    # the switch conducts from a fraction of the rise until a fraction of the fall
    shift = ((1 - after) * stretch * fall_full - after * stretch * rise_full) - ((1 - before) * fall_full - before * rise_full)
    duty = drive["duty"] + shift * drive["frequency_hz"]
    if not 0.05 < duty < 0.95:
        raise ModelError(f"at {width_um:g} um the switch would conduct {100 * duty:.1f} % of the period")

    # the added gate-side load's charge, over DRV's swing, drawn from VDRV on top of the measured power
    swing = (drive["gate_high_v"] - drive["gate_low_v"]) / anchor["coupling"]
    extra = (scaled["load_f"] - anchor["load_f"]) * swing * params["supply"]["vdrv_v"]
    return {
        **scaled,
        "cc_units": coupling_units(params, width_um),
        "gate_high_v": high,
        "gate_low_v": low,
        "ron_ohm": ron,
        "rise_s": stretch * rise_full * (1 - after),
        "fall_s": stretch * fall_full * (1 - after),
        "duty": duty,
        "drive_energy_j": params["drive"]["pdrv_w"] / params["drive"]["frequency_hz"] + extra,
    }


def shunt_table(params, width_um, units):
    """Drain charge with the switch's own share scaled with the width and units MIM units.

    The table holds the switch's junction, the parameter file's MIM units and the extracted drain
    wiring; the wiring is scaled with the width too, since the drain strap runs along the array.
    """
    shunt = params["shunt"]
    if units < 0 or units != int(units):
        raise ModelError(f"{units} shunt units: the count must be a whole number, zero or more")
    volts, charges = shunt["charge"]
    linear = shunt["units"] * shunt["unit_f"] + shunt["wiring_f"]
    own = charges - linear * volts
    scale = width_um / params["switch"]["width_um"]
    return volts, own * scale + (units * shunt["unit_f"] + shunt["wiring_f"] * scale) * volts


def stage_at(params, width_um=None, units=None):
    """Parameters with the switch stage rebuilt at width_um and units shunt MIM units."""
    width_um = params["switch"]["width_um"] if width_um is None else width_um
    units = params["shunt"]["units"] if units is None else units
    drive = drive_at(params, width_um)
    return {
        **params,
        "switch": {**params["switch"], "ron_ohm": drive["ron_ohm"], "width_um": width_um,
                   "cgate_f": drive["cgate_f"]},
        "drive": {**params["drive"], "duty": drive["duty"], "rise_s": drive["rise_s"], "fall_s": drive["fall_s"],
                  "gate_high_v": drive["gate_high_v"], "gate_low_v": drive["gate_low_v"], "cc_units": drive["cc_units"],
                  "pdrv_w": drive["drive_energy_j"] * params["drive"]["frequency_hz"]},
        "shunt": {**params["shunt"], "charge": shunt_table(params, width_um, units), "units": units},
    }


def driver_power(params, frequency):
    """Driver power at frequency, taken as dynamic: the measured energy per cycle times frequency."""
    return params["drive"]["pdrv_w"] / params["drive"]["frequency_hz"] * frequency

