"""Lirem model command line"""

import os

# one BLAS thread: the matrices are small, and threads only make them slower
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse  # noqa: E402
import math  # noqa: E402
import shlex  # noqa: E402
import sys  # noqa: E402

import numpy as np  # noqa: E402

from model.classe import ModelError, solve_design  # noqa: E402
from model.linear import OutOfReach, imd3  # noqa: E402
from model.loaded import band, loaded  # noqa: E402
from model.macro import flatness_db, switched, sweep  # noqa: E402
from model.params import ParamError, load  # noqa: E402
from model import sweep as grid_sweep  # noqa: E402
from model.table import write_table  # noqa: E402


def design(args):
    if args.band is not None and not math.isfinite(args.q0):
        raise ModelError("--band sweeps the loaded network, so it needs --q0")
    d = 2 * args.duty
    result = solve_design(args.q, d, args.m_on, args.m_off, args.alpha, args.k)
    print("Class-E design set, V_DD = 1, R = 1, omega = 1 (thesis section 3.1.2)")
    print(f"inputs: q = {args.q:g}, duty = {args.duty:g} (d = {d:g}), m_on = {args.m_on:g}, m_off = {args.m_off:g}, "
          f"alpha = {args.alpha:g}, k = {args.k:g}")
    for name in ("K_L", "K_C", "K_P", "K_X"):
        print(f"{name} = {result[name]:.5g}")
    print(f"eta = {100 * result['eta']:.4g} %")
    print(f"v_peak = {result['v_peak']:.4g}")
    print(f"v_switch = {result['v_switch']:.3g}")
    print(f"slope_switch = {result['slope_switch']:.3g}")
    if math.isfinite(args.q0):
        finite = loaded(result, args.q0, args.m_on, args.m_off, d)
        print(f"loaded Q_0 = {args.q0:g} (thesis section 3.1.3), L_1 = {finite['L_1']:.5g}, C_1 = {finite['C_1']:.5g}")
        print(f"eta_loaded = {100 * finite['eta']:.4g} %")
        print(f"P_out_loaded = {finite['P_out']:.5g}")
        print(f"v_peak_loaded = {finite['v_peak']:.4g}")
        print(f"v_switch_loaded = {finite['v_switch']:.3g}")
        print(f"slope_switch_loaded = {finite['slope_switch']:.3g}")
    if args.band is not None:
        low, high, points = args.band
        print(f"band of the network fixed at omega_0, Q_0 = {args.q0:g} (thesis section 3.2.3)")
        print(f"{'w_ratio':>8} {'eta_pct':>8} {'K_P':>8} {'v_peak':>8}")
        for row in band(result, args.q0, args.m_on, args.m_off, d, np.linspace(low, high, points)):
            print(f"{row['w_ratio']:8.4f} {row['eta_pct']:8.3f} {row['K_P']:8.4f} {row['v_peak']:8.4f}")


def macro(args):
    params = load(args.params)
    frequencies, results = sweep(params)
    print(f"{'f (MHz)':>8} {'Pout (dBm)':>11} {'eff (%)':>8} {'Vds peak':>9} {'Vds on':>7} {'C shunt (pF)':>13}")
    for frequency, result in zip(frequencies, results):
        print(f"{frequency / 1e6:8.1f} {result['pout_dbm']:11.3f} {result['eff_pct']:8.2f} {result['vds_peak_v']:9.3f} "
              f"{result['vds_on_v']:7.3f} {1e12 * result['cshunt_f']:13.3f}")
    compare = switched(params, params["band"]["compare_hz"])
    figures = {
        "model_pout_dbm": compare["pout_dbm"],
        "model_eff_pct": compare["eff_pct"],
        "model_vds_peak_v": compare["vds_peak_v"],
        "model_vds_on_v": compare["vds_on_v"],
        "flat_db": flatness_db(results),
    }

    # a linear-mode target beyond the chain leaves IMD3 out and says why
    try:
        linear = imd3(params)
    except OutOfReach as error:
        print(f"linear mode not measured: {error}")
        figures["lin_pout_dbm"] = error.reached_dbm
    else:
        figures.update({
            "imd3_dbc": linear["imd3_dbc"],
            "lin_pout_dbm": linear["pout_dbm"],
            "lin_gate_peak_v": linear["gate_peak_v"],
            "lin_input_dbm_per_tone": linear["input_dbm_per_tone"],
        })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def band_range(text):
    """LOW:HIGH:POINTS, omega / omega_0 from LOW to HIGH in POINTS steps."""
    fields = text.split(":")
    if len(fields) != 3:
        raise argparse.ArgumentTypeError(f"{text!r} is not LOW:HIGH:POINTS")
    try:
        low, high = float(fields[0]), float(fields[1])
        points = int(fields[2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not LOW:HIGH:POINTS with numbers") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise argparse.ArgumentTypeError(f"{text!r}: LOW and HIGH must be positive with LOW below HIGH")
    if points < 2:
        raise argparse.ArgumentTypeError(f"{text!r}: POINTS must be 2 or more")
    return low, high, points


def number_list(text):
    """Comma-separated finite numbers."""
    values = []
    for field in text.split(","):
        try:
            value = float(field)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{field!r} in {text!r} is not a number") from None
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"{field!r} in {text!r} is not finite")
        values.append(value)
    return values


def positive_list(text):
    values = number_list(text)
    if any(value <= 0 for value in values):
        raise argparse.ArgumentTypeError(f"{text!r}: every value must be positive")
    return values


def count_list(text):
    values = number_list(text)
    if any(value != int(value) or value < 0 for value in values):
        raise argparse.ArgumentTypeError(f"{text!r}: unit counts must be whole numbers, zero or more")
    return [int(value) for value in values]


def point_text(point):
    return (f"{point['qloaded']:7.3g} {point['rmatch']:6.3g} {point['ldc']:6.3g} {point['f0']:6.4g} "
            f"{point['units']:5d} {point['width']:7.5g}")


SWEEP_HEADER = (f"{'corner':<10} {'qloaded':>7} {'rmatch':>6} {'ldc_nH':>6} {'f0_MHz':>6} {'units':>5} {'width':>7} "
                f"{'rloss':>6} {'f_MHz':>6} {'pout_dBm':>8} {'eff_pct':>7} {'pae_pct':>7} {'ratio':>6} {'peak_v':>6} "
                f"{'peak1v4':>7} {'von_v':>6}")


def print_row(index, point, corner, frequency, found):
    start = f"{corner:<10} {point_text(point)}"
    if "error" in found:
        print(f"{start} {'':>6} {frequency / 1e6:6.1f} unsolved: {found['error']}", flush=True)
        return
    print(f"{start} {found['rloss_ohm']:6.3f} {frequency / 1e6:6.1f} {found['pout_dbm']:8.3f} {found['eff_pct']:7.2f} "
          f"{found['pae_pct']:7.2f} {found['ratio']:6.2f} {found['peak_v']:6.3f} {found['peak_1v4_v']:7.3f} "
          f"{found['von_v']:6.3f}", flush=True)


def macro_sweep(args, argv):
    corners = {}
    for path in args.params:
        params = load(path)
        if params["corner"] in corners:
            raise ModelError(f"two parameter files for corner {params['corner']}")
        corners[params["corner"]] = (path, params)
    first = next(iter(corners.values()))[1]
    axes = {axis: getattr(args, axis) or [grid_sweep.file_value(first, axis)] for axis in grid_sweep.AXES}
    axes["units"] = [int(value) for value in axes["units"]]
    points = grid_sweep.grid(axes)
    frequencies = [1e6 * value for value in args.freq]
    print(f"model sweep: {len(points)} points, corners {', '.join(corners)}, "
          f"{', '.join(f'{f / 1e6:g}' for f in frequencies)} MHz", flush=True)
    anchors = {corner: grid_sweep.anchor(params) for corner, (_, params) in corners.items()}
    for found in anchors.values():
        print(found["text"])
    print(SWEEP_HEADER)
    by_corner = {corner: params for corner, (_, params) in corners.items()}
    results = grid_sweep.evaluate(by_corner, points, frequencies, print_row)

    # summary, on the model's figures and on them less each corner's gap to the transistors
    offsets = grid_sweep.gaps(anchors)
    judged = [grid_sweep.verdict(results, index, by_corner, frequencies) for index in range(len(points))]
    adjusted = [grid_sweep.verdict(results, index, by_corner, frequencies, offsets) for index in range(len(points))]
    if judged and judged[0][0] is None:
        print(f"targets {judged[0][1]}")
    else:
        print(f"points meeting every target: {sum(bool(met) for met, _ in judged)} of {len(points)}, "
              f"{sum(bool(met) for met, _ in adjusted)} less each corner's gap to the transistors")
    for index in grid_sweep.ranked(results, 5, offsets):
        print(f"best by the worst slow-corner PAE less the gap: {point_text(points[index])} "
              f"(model: {judged[index][1]}; less the gap: {adjusted[index][1]})")
    for corner in by_corner:
        for frequency in frequencies:
            for key in ("pout_dbm", "pae_pct"):
                index = grid_sweep.best_at(results, corner, frequency, key)
                if index is not None:
                    value = results[(index, corner, frequency)][key]
                    print(f"greatest {key} at {corner} {frequency / 1e6:g} MHz: {value:.2f} at {point_text(points[index])}")
    check = None
    if "slow_hot" in by_corner:
        check = grid_sweep.width_check(by_corner["slow_hot"])
        print(check["text"])
    else:
        print("width check not run: no slow_hot parameter file; width: step on transistors only")
    if args.table:
        command = "python3 -m model " + shlex.join(argv)
        write_table(args.table, command, corners, points, frequencies, results, (judged, adjusted), check, anchors)
        print(f"model sweep: wrote {args.table}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Lirem Class-E model")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("design", help="design set in the thesis' normalisation")
    one.add_argument("--q", type=float, default=1.412, help="1 / (omega sqrt(L C)), 0 for an RF choke")
    one.add_argument("--duty", type=float, default=0.5, help="switch on-time over the period")
    one.add_argument("--m-on", type=float, default=0.0, help="omega R_on C")
    one.add_argument("--m-off", type=float, default=math.inf, help="omega R_off C")
    one.add_argument("--q0", type=float, default=math.inf, help="loaded Q of the series branch")
    one.add_argument("--alpha", type=float, default=0.0, help="drain voltage at turn-on over V_DD")
    one.add_argument("--k", type=float, default=0.0, help="drain slope at turn-on over omega V_DD")
    one.add_argument("--band", type=band_range, metavar="LOW:HIGH:POINTS",
                     help="sweep the network fixed at omega_0 over omega / omega_0 (needs --q0)")
    two = commands.add_parser("macro", help="the macro's figures from a parameter file")
    two.add_argument("params")
    three = commands.add_parser("sweep", help="macro figures over the network and switch stage, per corner")
    three.add_argument("params", nargs="+", help="model-bench parameter files, one a corner")
    three.add_argument("--qloaded", type=positive_list, help="loaded Q of the series resonator")
    three.add_argument("--rmatch", type=positive_list, help="match resistance, ohm")
    three.add_argument("--ldc", type=positive_list, help="DC feed, nH")
    three.add_argument("--f0", type=positive_list, help="network centre frequency, MHz")
    three.add_argument("--units", type=count_list, help="drain-shunt MIM units")
    three.add_argument("--width", type=positive_list, help="switch width, um")
    three.add_argument("--freq", type=positive_list, default=[868.0, 915.0], help="operating frequencies, MHz")
    three.add_argument("--table", help="also write the Markdown table to this file")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    try:
        if args.command == "design":
            design(args)
        elif args.command == "macro":
            macro(args)
        else:
            macro_sweep(args, argv)
    except (ModelError, ParamError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
