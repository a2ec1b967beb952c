"""Lirem transient figures"""

import argparse
import math
import os
import sys

import numpy as np

CYCLES_PER_WINDOW = 10
RAILS = ("vpa", "vdrv", "vbias")
SWITCHED_COLUMNS = ["fc", "rfout"] + [f"{rail}_{part}" for rail in RAILS for part in ("v", "i")]
STEADY_COLUMNS = SWITCHED_COLUMNS + ["drain", "gate", "vrep"]
RAMP_COLUMNS = ["envelope", "rfout"]


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata table whose columns are (time, value) pairs, one pair per name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from None
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if table.shape[0] < 16:
        raise MeasureError(f"{path}: only {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    for column in range(2, table.shape[1], 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: columns sampled on different time points")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def window(time, values, start, stop):
    """Samples resampled onto [start, stop] exactly, which must lie inside the record."""
    step = np.median(np.diff(time))
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    start = max(start, time[0])
    stop = min(stop, time[-1])
    grid = np.linspace(start, stop, int(round((stop - start) / step)) + 1)
    return grid, np.interp(grid, time, values)


def mean_over(time, values, start, stop):
    grid, samples = window(time, values, start, stop)
    return np.trapezoid(samples, grid) / (grid[-1] - grid[0])


def fundamental_power(time, voltage, frequency, load, start, stop):
    """Power of the component at frequency in load, from a window of whole cycles."""
    grid, samples = window(time, voltage, start, stop)
    span = grid[-1] - grid[0]
    phase = 2 * math.pi * frequency * grid
    in_phase = 2 * np.trapezoid(samples * np.cos(phase), grid) / span
    quadrature = 2 * np.trapezoid(samples * np.sin(phase), grid) / span
    return (in_phase**2 + quadrature**2) / (2 * load)


def dbm(power):
    if not power > 0:
        raise MeasureError(f"power {power:.4g} W is not positive")
    return 10 * math.log10(power / 1e-3)


def supply_power(time, source_voltage, source_current, start, stop):
    """Power delivered by an ngspice voltage source, whose branch current is negative when it supplies."""
    power = -mean_over(time, source_voltage * source_current, start, stop)
    if not power > 0:
        raise MeasureError(f"supply delivers {power:.4g} W: a swapped source or a dead rail")
    return power


def last_windows(time, frequency):
    period = 1 / frequency
    stop = time[-1]
    middle = stop - CYCLES_PER_WINDOW * period
    return (middle - CYCLES_PER_WINDOW * period, middle), (middle, stop)


def switched_figures(data, frequency, load, available_dbm):
    """Switched-mode figures from the last two ten-cycle windows.

    data holds time, rfout and, for each rail in RAILS, the source voltage (RAIL_v)
    and branch current (RAIL_i).
    """
    time = data["time"]
    previous, last = last_windows(time, frequency)
    pout_previous = fundamental_power(time, data["rfout"], frequency, load, *previous)
    pout = fundamental_power(time, data["rfout"], frequency, load, *last)
    power = {rail: supply_power(time, data[f"{rail}_v"], data[f"{rail}_i"], *last) for rail in RAILS}
    total = sum(power.values())
    available = 1e-3 * 10 ** (available_dbm / 10)
    return {
        "pout_dbm": dbm(pout),
        "eff_pct": 100 * pout / power["vpa"],
        "pae_pct": 100 * (pout - available) / total,
        "pdc_mw": 1e3 * total,
        "ibias_ua": -1e6 * mean_over(time, data["vbias_i"], *last),
        "pss_error_db": abs(dbm(pout) - dbm(pout_previous)),
    }


def switching_figures(data, frequency):
    """Switch conduction duty and drain voltage at turn-on over the last ten cycles.

    The switch counts as on while its gate stands above VREP, the replica's gate-source voltage,
    which sits near the switch threshold at every corner. Turn-on is each rising crossing.
    """
    time = data["time"]
    _, (start, stop) = last_windows(time, frequency)
    grid, overdrive = window(time, data["gate"] - data["vrep"], start, stop)
    _, drain = window(time, data["drain"], start, stop)
    rising = np.nonzero((overdrive[:-1] <= 0) & (overdrive[1:] > 0))[0]
    if len(rising) < CYCLES_PER_WINDOW - 1:
        raise MeasureError(f"{len(rising)} switch turn-ons in {CYCLES_PER_WINDOW} cycles")
    fraction = -overdrive[rising] / (overdrive[rising + 1] - overdrive[rising])
    drain_on = drain[rising] + fraction * (drain[rising + 1] - drain[rising])
    return {
        "duty_pct": 100 * np.mean(overdrive > 0),
        "vds_on_v": float(np.mean(drain_on)),
    }


def idle_figures(data, start, stop):
    """Supply currents in mA, averaged over an idle stretch before the RF starts."""
    return {f"idle_{rail}_ma": -1e3 * mean_over(data["time"], data[f"{rail}_i"], start, stop) for rail in RAILS}


def linear_figures(data, frequency, load, available_dbm):
    """Power gain at frequency and its change between the last two ten-cycle windows."""
    time = data["time"]
    previous, last = last_windows(time, frequency)
    pout_previous = fundamental_power(time, data["rfout"], frequency, load, *previous)
    pout = fundamental_power(time, data["rfout"], frequency, load, *last)
    return {
        "gain_db": dbm(pout) - available_dbm,
        "pout_dbm": dbm(pout),
        "pss_error_db": abs(dbm(pout) - dbm(pout_previous)),
    }


def cycle_levels(data, frequency, load, source):
    """Available input and output fundamental power in dBm for each whole RF cycle of a ramp.

    envelope is the source's open-circuit amplitude, so a cycle's available power is the mean of
    its square over 8 times the source resistance.
    """
    time = data["time"]
    period = 1 / frequency
    count = int(math.floor((time[-1] - time[0]) * frequency + 1e-6))
    if count < 2:
        raise MeasureError(f"the ramp holds {count} whole cycles")
    inputs = np.empty(count)
    outputs = np.empty(count)
    for index in range(count):
        start = time[0] + index * period
        stop = start + period
        inputs[index] = dbm(mean_over(time, data["envelope"] ** 2, start, stop) / (8 * source))
        outputs[index] = dbm(fundamental_power(time, data["rfout"], frequency, load, start, stop))
    return inputs, outputs


def compression_point(input_dbm, output_dbm, reference_gain_db, drop_db=1.0):
    """Input and output level in dBm where the gain first falls drop_db below the reference.

    The samples may come in any order. The crossing is interpolated in dB between the two
    neighbouring input levels.
    """
    levels = np.asarray(input_dbm, dtype=float)
    outputs = np.asarray(output_dbm, dtype=float)
    if levels.ndim != 1 or levels.shape != outputs.shape or len(levels) < 2:
        raise MeasureError(f"{levels.shape} input levels against {outputs.shape} output levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(outputs))):
        raise MeasureError("non-finite power levels")

    # sort by input level
    order = np.argsort(levels, kind="stable")
    levels = levels[order]
    outputs = outputs[order]
    compression = reference_gain_db - (outputs - levels)

    # find the first level past the drop
    beyond = np.nonzero(compression >= drop_db)[0]
    if len(beyond) == 0:
        raise MeasureError(f"no {drop_db:g} dB compression: up to {levels[-1]:.4g} dBm available the gain "
                           f"falls at most {compression.max():.3g} dB below {reference_gain_db:.4g} dB")
    first = beyond[0]
    if first == 0:
        raise MeasureError(f"already {compression[0]:.3g} dB compressed at the lowest level, {levels[0]:.4g} dBm")

    # interpolate between the neighbours
    fraction = (drop_db - compression[first - 1]) / (compression[first] - compression[first - 1])
    input_level = levels[first - 1] + fraction * (levels[first] - levels[first - 1])
    output_level = outputs[first - 1] + fraction * (outputs[first] - outputs[first - 1])
    return float(input_level), float(output_level)


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def frequency_of(data):
    values = data["fc"]
    if not np.allclose(values, values[0]) or not values[0] > 0:
        raise MeasureError("the fc column is not one positive constant")
    return float(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from a Lirem bench's wrdata windows")
    parser.add_argument("bench", choices=["sw", "lin"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--source", type=float, default=50.0, help="RF source resistance of lin's ramp")
    parser.add_argument("--available-dbm", type=float, required=True)
    parser.add_argument("--steady-only", action="store_true", help="sw without the idle stretch (the tune sweep)")
    args = parser.parse_args(argv)

    try:
        if args.bench == "sw":
            steady = read_columns(os.path.join(args.folder, "sw_steady.txt"), STEADY_COLUMNS)
            frequency = frequency_of(steady)
            figures = switched_figures(steady, frequency, args.load, args.available_dbm)
            figures.update(switching_figures(steady, frequency))
            if not args.steady_only:
                idle = read_columns(os.path.join(args.folder, "sw_idle.txt"), SWITCHED_COLUMNS)
                figures.update(idle_figures(idle, idle["time"][0], idle["time"][-1]))
        else:
            steady = read_columns(os.path.join(args.folder, "lin_steady.txt"), ["fc", "rfout"])
            frequency = frequency_of(steady)
            figures = linear_figures(steady, frequency, args.load, args.available_dbm)
            ramp = read_columns(os.path.join(args.folder, "lin_ramp.txt"), RAMP_COLUMNS)
            inputs, outputs = cycle_levels(ramp, frequency, args.load, args.source)
            input_level, output_level = compression_point(inputs, outputs, figures["gain_db"])
            figures.update({"op1db_dbm": output_level, "ip1db_dbm": input_level})
        print_figures(figures)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
