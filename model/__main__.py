"""Lirem model command line"""

import argparse
import math
import sys

from model.classe import ModelError, solve_design
from model.linear import imd3
from model.macro import flatness_db, switched, sweep
from model.loaded import loaded
from model.params import ParamError, load


def design(args):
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


def macro(args):
    params = load(args.params)
    frequencies, results = sweep(params)
    print(f"{'f (MHz)':>8} {'Pout (dBm)':>11} {'eff (%)':>8} {'Vds peak':>9} {'Vds on':>7} {'C shunt (pF)':>13}")
    for frequency, result in zip(frequencies, results):
        print(f"{frequency / 1e6:8.1f} {result['pout_dbm']:11.3f} {result['eff_pct']:8.2f} {result['vds_peak_v']:9.3f} "
              f"{result['vds_on_v']:7.3f} {1e12 * result['cshunt_f']:13.3f}")
    compare = switched(params, params["band"]["compare_hz"])
    linear = imd3(params)
    figures = {
        "model_pout_dbm": compare["pout_dbm"],
        "model_eff_pct": compare["eff_pct"],
        "model_vds_peak_v": compare["vds_peak_v"],
        "model_vds_on_v": compare["vds_on_v"],
        "flat_db": flatness_db(results),
        "imd3_dbc": linear["imd3_dbc"],
        "lin_gate_amplitude_v": linear["gate_amplitude_v"],
        "lin_input_dbm_per_tone": linear["input_dbm_per_tone"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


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
    two = commands.add_parser("macro", help="the macro's figures from a parameter file")
    two.add_argument("params")
    args = parser.parse_args(argv)
    try:
        design(args) if args.command == "design" else macro(args)
    except (ModelError, ParamError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
