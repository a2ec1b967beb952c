"""Datasheet curves"""

import argparse
import os
import re
import sys

# Keep BLAS on one thread, because the curves are drawn beside the sign-off benches
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import (RAMP_COLUMNS, STEADY_COLUMNS, MeasureError, compression_point, cycle_levels,  # noqa: E402
                     frequency_of, read_columns)
from model import linear, macro, params  # noqa: E402
from model.classe import ModelError  # noqa: E402

MAX_BYTES = 200_000
CYCLES = 3
IMD3_LIMIT_DBC = -25
LEVELS_DBM = np.arange(0, 12.01, 0.5)


class PlotError(Exception):
    pass


def read_figures(path, names):
    """Named values from the name = value lines of a log; a repeated name keeps its last value."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                figures[match[1]] = match[2]
    print(f"plots: read {path}")
    values = {}
    for name in names:
        try:
            values[name] = float(figures[name])
        except (KeyError, ValueError):
            raise PlotError(f"{path}: no number for {name}") from None
    return values


def netlist_kind(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        extracted = any(re.match(r"\* \w+, extracted", line) for line in handle)
    print(f"plots: read {path}")
    return "transistor run, drawn blocks extracted" if extracted else "transistor run, schematic"


def rising_crossing(time, values, level, where):
    below = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if below.size == 0:
        raise PlotError(f"{where}: the gate never rises through {level:.3g} V in the last {CYCLES} cycles")
    i = below[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def save(figure, path, sources):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": f"doc/plots.py from {sources}"})
    plt.close(figure)
    size = os.path.getsize(path)
    if size >= MAX_BYTES:
        os.remove(path)
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"plots: wrote {path}, {size} bytes")


def waveforms(steady_path, model_params, vth, kind, output, sources):
    steady = read_columns(steady_path, STEADY_COLUMNS)
    print(f"plots: read {steady_path}")
    time, frequency = steady["time"], float(np.median(steady["fc"]))
    period = 1 / frequency
    shown = time >= time[-1] - CYCLES * period
    time, drain, gate = time[shown], steady["drain"][shown], steady["gate"][shown]

    # Fold the model's period onto the transistor gate's turn-on
    turn_on = rising_crossing(time, gate, vth, steady_path)
    model_time, model_drain = macro.switched(model_params, frequency)["waveform"]
    overlay = np.interp(time - turn_on, model_time, model_drain, period=period)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), height_ratios=(2, 1))
    ns = (time - time[0]) * 1e9
    top.plot(ns, drain, color="C0", label="transistor")
    top.plot(ns, overlay, "--", color="C1", label="model")
    top.set_ylabel("Drain (V)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"Drain and gate at tt, {frequency / 1e6:.0f} MHz: {kind}, and model", fontsize=10)
    bottom.plot(ns, gate, color="C2")
    bottom.axhline(vth, color="gray", linewidth=0.8, linestyle=":")
    bottom.set_ylabel("Gate (V)")
    bottom.set_xlabel("Time (ns)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, output, sources)


def band(model_params, points, kind, output, sources):
    frequencies, results = macro.sweep(model_params)
    mhz = frequencies / 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    top.plot(mhz, [r["pout_dbm"] for r in results], color="C0", label="model")
    bottom.plot(mhz, [r["eff_pct"] for r in results], color="C0", label="model")
    for axes, key in ((top, "pout_dbm"), (bottom, "eff_pct")):
        axes.plot([p[0] / 1e6 for p in points], [p[1][key] for p in points], "o", color="C3", label=kind)
        axes.grid(alpha=0.3)
    top.set_ylabel("Pout (dBm)")
    bottom.set_ylabel("Drain eff. (%)")
    bottom.set_xlabel("Frequency (MHz)")
    top.legend(loc="lower center", fontsize=8)
    top.set_title("Switched mode over the band at tt: model and transistor runs", fontsize=10)
    save(figure, output, sources)


def linear_mode(model_params, output, sources):
    # Stop where the model reaches no further, and say so on the plot
    rows = []
    for level in LEVELS_DBM:
        try:
            rows += linear.gain_curve(model_params, [level])
        except ModelError as error:
            print(f"plots: the linear curve ends at {rows[-1][0] if rows else 0:g} dBm ({error})")
            break
    if len(rows) < 2:
        raise PlotError("the linear model gives fewer than two points")
    levels = [level for level, _ in rows]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    top.plot(levels, [r["gain_db"] for _, r in rows], color="C0")
    top.set_ylabel("Power gain (dB)")
    bottom.plot(levels, [r["imd3_dbc"] for _, r in rows], color="C0", label="model")
    bottom.axhline(IMD3_LIMIT_DBC, color="C3", linestyle="--", label=f"limit {IMD3_LIMIT_DBC} dBc")
    bottom.set_ylabel("IMD3 (dBc)")
    bottom.set_xlabel("Total output power (dBm)")
    bottom.legend(loc="upper left", fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.set_xlim(LEVELS_DBM[0], LEVELS_DBM[-1])
    if levels[-1] < LEVELS_DBM[-1]:
        bottom.text(0.98, 0.08, f"model reaches no further than {levels[-1]:g} dBm", transform=bottom.transAxes,
                    ha="right", fontsize=8)
    top.set_title("Linear mode, two tones at tt: model", fontsize=10)
    save(figure, output, sources)


def compression(lin_folders, output, sources):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    for index, (corner, folder) in enumerate(lin_folders.items()):
        # Read the ramp and the reference gain of the -20 dBm window
        ramp = read_columns(os.path.join(folder, "lin_ramp.txt"), RAMP_COLUMNS)
        frequency = frequency_of(read_columns(os.path.join(folder, "lin_steady.txt"), ["fc", "rfout"]))
        figures = read_figures(os.path.join(folder, "post.log"), ["gain_db", "op1db_dbm", "ip1db_dbm"])
        inputs, outputs = cycle_levels(ramp, frequency, 50.0, 50.0)
        color = f"C{index}"
        top.plot(inputs, outputs, color=color, label=corner)
        bottom.plot(inputs, outputs - inputs, color=color)
        top.plot(figures["ip1db_dbm"], figures["op1db_dbm"], "o", color=color)

        # Check the marked point against the curve it sits on
        level, _ = compression_point(inputs, outputs, figures["gain_db"])
        if abs(level - figures["ip1db_dbm"]) > 0.05:
            raise PlotError(f"{folder}: ip1db {figures['ip1db_dbm']:.3f} dBm, the curve gives {level:.3f} dBm")
    top.axhline(12, color="gray", linestyle="--", linewidth=0.8, label="lin_op1db, at least 12 dBm")
    top.set_ylabel("Pout (dBm)")
    bottom.set_ylabel("Gain (dB)")
    bottom.set_xlabel("Available input (dBm)")
    top.legend(loc="lower right", fontsize=7)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.set_title("Linear mode at 900 MHz, lin bench ramp: transistors (dots at 1 dB compression)",
                  fontsize=9)
    save(figure, output, sources)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/lirem/spec", help="spec folder of the run")
    parser.add_argument("--output", default="doc/img", help="folder for the PNGs")
    args = parser.parse_args()
    sw = {f: os.path.join(args.spec, "sw", f"tt_fc_{f:.1f}") for f in (868e6, 915e6)}
    model = os.path.join(args.spec, "model", "tt")
    lin = {corner: os.path.join(args.spec, "lin", corner) for corner in ("tt", "slow_hot", "slow_cold", "fast_cold")}
    os.makedirs(args.output, exist_ok=True)

    try:
        # Gather the run's figures
        model_params = params.load(os.path.join(model, "model_params.toml"))
        print(f"plots: read {os.path.join(model, 'model_params.toml')}")
        bench = read_figures(os.path.join(model, "command.log"), ["vth_v", "sw_pout_dbm", "sw_eff_pct"])
        kind = netlist_kind(os.path.join(model, "cells.spice"))
        points = [(900e6, {"pout_dbm": bench["sw_pout_dbm"], "eff_pct": bench["sw_eff_pct"]})]
        for frequency, folder in sw.items():
            points.append((frequency, read_figures(os.path.join(folder, "post.log"), ["pout_dbm", "eff_pct"])))
        points.sort(key=lambda point: point[0])

        # Draw the four curves
        waveforms(os.path.join(sw[915e6], "sw_steady.txt"), model_params, bench["vth_v"], kind,
                  os.path.join(args.output, "lirem_waveforms.png"), f"{sw[915e6]} and {model}")
        band(model_params, points, kind, os.path.join(args.output, "lirem_band.png"),
             f"{model} and {', '.join(sw.values())}")
        linear_mode(model_params, os.path.join(args.output, "lirem_linear.png"), model)
        compression(lin, os.path.join(args.output, "lirem_compression.png"), ", ".join(lin.values()))
    except (PlotError, MeasureError, ModelError, params.ParamError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
