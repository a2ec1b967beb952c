"""Class-E point sweep on transistors: writes tune/results.md"""

import argparse
import concurrent.futures
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tune"))
sys.path.insert(0, str(ROOT))
import crossings  # noqa: E402
import strap  # noqa: E402
from model.macro import settled_rloss  # noqa: E402

DRAWN = {"fingers": 280, "cc": 33, "units": 2, "shift": 85}
FINGER_WIDTH = 25.0
QPASS = 20.0
RLOAD = 50.0

# judged cases: corner, frequency, bench
SWITCHED = [("slow_hot", 915e6), ("slow_hot", 868e6), ("slow_cold", 915e6), ("fast_cold", 868e6)]
RESTART = ["tt", "fast_cold"]
SUPPLY = {"tt": 1.3, "slow_hot": 1.2, "slow_cold": 1.2, "fast_cold": 1.4}

# bounds every point is judged on at once
AIM = {"pout_dbm": 16.3, "pae_pct": 30.0, "ratio": 14.5, "vds_peak_v": 5.3, "restart_v": 5.4}

NETWORK = "xnetwork vpa drain rfout 0 lirem_network\n"
STRAP = ".include benches/strap.sp\n"


def rloss_for(qloaded, rmatch, f0):
    """Loss resistance that the series resonator is sized for: its own Q = 20 losses and the match's.

    The DC feed takes no part in the series branch; the model's network only needs a value for it.
    """
    return settled_rloss({"f0_hz": f0, "qpass": QPASS, "qloaded": qloaded, "rmatch_ohm": rmatch, "rload_ohm": RLOAD,
                          "ldc_h": 2.3e-9})


def variant_name(point):
    return f"f{point['fingers']}_c{point['cc']}_s{point['units']}_r{point['shift']:g}"


def shifted_mirror(point):
    """The drawn mirror's joined extraction and its schematic with the switched-mode shift resistor's length changed."""
    for source, pattern, target in (
            ("build/extracted/lirem_mirror.merged.spice", r"^(X\w+ shift VREP VSS sky130_fd_pr__res_high_po_0p69 l=)(\S+)$",
             f"mirror_{variant_name(point)}.spice"),
            ("ip/lirem_mirror.sp", r"^(xrshift SHIFT VREP VSS sky130_fd_pr__res_high_po w=0.69 l=)(\S+)$",
             f"mirror_{variant_name(point)}.sch.spice")):
        text, count = re.subn(pattern, lambda m: m.group(1) + f"{point['shift']:g}", (ROOT / source).read_text(), flags=re.MULTILINE)
        if count != 1:
            sys.exit(f"sweep: {source} has no single shift resistor")
        (ROOT / "build" / "tune" / target).write_text(text)


def scaled_switch(point):
    """The drawn switch stage's joined extraction with its finger count, Cc and shunt units changed.

    The array, its drain and gate wiring scale with the finger count and the Cc wiring with its
    units; every other element stays as drawn.
    """
    text = (ROOT / "build" / "extracted" / "lirem_switch.merged.spice").read_text()
    array = point["fingers"] / DRAWN["fingers"]
    coupling = point["cc"] / DRAWN["cc"]
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("cw"):
            nets = {fields[1].lower(), fields[2].lower()}
            factor = coupling if nets == {"drv", "gate"} else array if nets in ({"drain", "vss"}, {"drain", "gate"}, {"vss", "gate"}) else 1.0
            line = f"{fields[0]} {fields[1]} {fields[2]} {float(fields[3]) * factor:.6g}"
        elif "nfet_g5v0d10v5" in line and f"nf={DRAWN['fingers']}" in line:
            line = re.sub(r"\b(w|ad|pd|as|ps)=([0-9.eE+-]+)", lambda m: f"{m.group(1)}={float(m.group(2)) * array:.6g}", line)
            line = line.replace(f"nf={DRAWN['fingers']}", f"nf={point['fingers']}")
        elif "cap_mim_m3_1" in line and f"m={DRAWN['cc']}" in line:
            line = line.replace(f"m={DRAWN['cc']}", f"m={point['cc']}")
        elif "cap_mim_m3_1" in line and f"m={DRAWN['units']}" in line:
            if point["units"] == 0:
                continue
            line = line.replace(f"m={DRAWN['units']}", f"m={point['units']}")
        lines.append(line)
    path = ROOT / "build" / "tune" / f"switch_{variant_name(point)}.spice"
    path.write_text("\n".join(lines) + "\n")

    # the schematic that signoff matches the scaled extraction against
    lines = []
    for line in (ROOT / "ip" / "lirem_switch.sp").read_text().splitlines():
        if line.startswith("xswitch "):
            line = line.replace(f"w={FINGER_WIDTH * DRAWN['fingers']:g}", f"w={FINGER_WIDTH * point['fingers']:g}")
            line = line.replace(f"nf={DRAWN['fingers']}", f"nf={point['fingers']}")
        elif line.startswith("+ ad=") and lines and lines[-1].startswith("xswitch "):
            line = re.sub(r"\b(ad|pd|as|ps)=([0-9.eE+-]+)", lambda m: f"{m.group(1)}={float(m.group(2)) * array:.6g}", line)
        elif line.startswith("xcc1 "):
            line = line.replace(f"m={DRAWN['cc']}", f"m={point['cc']}")
        elif line.startswith("xcshunt "):
            if point["units"] == 0:
                continue
            line = line.replace(f"m={DRAWN['units']}", f"m={point['units']}")
        lines.append(line)
    (ROOT / "build" / "tune" / f"switch_{variant_name(point)}.sch.spice").write_text("\n".join(lines) + "\n")


def strap_line(point):
    """Strap resistance of the array at this finger count, from the drawn geometry."""
    geometry = strap.read_geometry(ROOT / "layout" / "lirem_switch.tcl")
    geometry["finger_count"] = float(point["fingers"])
    ohm, tc = strap.total(strap.straps(geometry))
    return f".param rstrap={ohm:.5g} tcstrap={tc:.4g}\n"


def write_decks(point):
    """The sw, ron and restart decks for one switch variant, with the network's parameters swept."""
    variant = variant_name(point)
    swept = ("xnetwork vpa drain rfout 0 lirem_network rmatch={rmatch} ldc={ldc} qloaded={qloaded} "
             "rloss={rloss} f0={f0}\n")
    for bench, source in (("sw", "benches/sw.sp"), ("ron", "benches/ron.sp"), ("restart", "tune/restart.sp")):
        text = (ROOT / source).read_text()
        if text.count(STRAP) != 1:
            sys.exit(f"sweep: {source} has no single strap include")
        text = text.replace(STRAP, strap_line(point))
        if bench == "ron":
            # the driven stage and the network take the variant; the R_on stage stays the cell
            text = text.replace(NETWORK, swept)
            text = text.replace("xseries feed_open series_in series_out 0 lirem_network\n",
                                "xseries feed_open series_in series_out 0 lirem_network rmatch={rmatch} ldc={ldc} "
                                "qloaded={qloaded} rloss={rloss} f0={f0}\n")
        else:
            if text.count(NETWORK) != 1:
                sys.exit(f"sweep: {source} has no single network line to sweep")
            text = text.replace(NETWORK, swept)
        (ROOT / "build" / "tune" / f"{bench}_{variant}.sp").write_text(text)
    scaled_switch(point)
    shifted_mirror(point)


def parse_figures(text, bench, corner):
    """Figures of the one line that signoff sim printed for a run; empty when it printed none or an unreadable one."""
    try:
        figures = crossings.parse_figures(text, bench, corner)
    except crossings.CrossingError:
        return {}
    if not all(isinstance(value, float) and math.isfinite(value) for value in figures.values()):
        return {}
    return figures


def run_point(point, corner, bench, frequency):
    """One signoff sim run; returns the printed figures, empty when the run failed."""
    variant = variant_name(point)
    key = "_".join(f"{name}{point[name]:g}" for name in ("qloaded", "rmatch", "ldc", "f0")).replace("e-09", "n")
    out = ROOT / "build" / "tune" / "runs" / f"{bench}_{corner}_{frequency / 1e6:.0f}_{variant}_{key}"
    at = {"rmatch": point["rmatch"], "ldc": point["ldc"], "qloaded": point["qloaded"], "f0": point["f0"],
          "rloss": round(rloss_for(point["qloaded"], point["rmatch"], point["f0"]), 4)}
    if bench != "ron":
        at["fc"] = frequency
    # one supply a run: the corner's, or 1.4 V for the restart probe
    at["vpa"] = 1.4 if bench == "restart" else SUPPLY[corner]
    command = ["signoff", "sim", "tune/tune.toml", bench, "--corner", corner, "-j", "1", "-D", f"variant={variant}",
               "--out", str(out.relative_to(ROOT))]
    for name, value in at.items():
        command += ["--at", f"{name}={value:g}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    figures = parse_figures(result.stdout, bench, corner)
    print(f"sweep: {bench} {corner} {frequency / 1e6:.0f} MHz {variant} {key}: "
          + (", ".join(f"{k}={v:.4g}" for k, v in figures.items()) or "failed"), flush=True)
    return figures


def points_from(args):
    """Every point of the grid, in table order; Cc follows the finger count unless given."""
    points = []
    for fingers in args.fingers:
        for cc in args.cc or [round(DRAWN["cc"] * fingers / DRAWN["fingers"])]:
            for values in itertools.product(args.units, args.shift, args.qloaded, args.rmatch, args.ldc, args.f0):
                point = dict(zip(("units", "shift", "qloaded", "rmatch", "ldc", "f0"), values))
                points.append({"fingers": fingers, "cc": cc, **point})
    return points


def judge(row):
    """The bounds a point misses, by name."""
    misses = []
    for corner, frequency in SWITCHED:
        figures = row.get(("sw", corner, frequency), {})
        if corner.startswith("slow"):
            for name in ("pout_dbm", "pae_pct"):
                if figures.get(name, -math.inf) < AIM[name]:
                    misses.append(f"{name} {corner} {frequency / 1e6:.0f}")
        elif figures.get("vds_peak_v", math.inf) > AIM["vds_peak_v"]:
            misses.append(f"peak {corner}")
    if row.get(("ron", "slow_hot", 0), {}).get("ratio", -math.inf) < AIM["ratio"]:
        misses.append("ratio")
    for corner in RESTART:
        if row.get(("restart", corner, 868e6), {}).get("vds_peak_v", math.inf) > AIM["restart_v"]:
            misses.append(f"restart {corner}")
    return misses


def cell(row, key, names):
    """A table cell and whether its run failed; a run that was not asked for is said so."""
    if key not in row:
        return "not run", False
    figures = row[key]
    if not figures:
        return "failed", True
    return ", ".join(f"{figures[name]:.2f}" if name in figures else "?" for name in names), False


def write_table(points, rows, args):
    lines = [
        "# Class-E point sweep", "",
        "Generated by `tune/sweep.py` (`make tune`, arguments: `" + " ".join(sys.argv[1:]) + "`). Each point is the",
        "whole macro on transistors with the drawn driver extracted, the drawn switch stage's extraction scaled",
        "to the finger count (array, drain and gate wiring), Cc units and shunt units given, the drawn mirror's",
        "extraction with its switched-mode shift resistor at the length given, the strap resistance computed",
        "from the drawn geometry at that finger count, and the network's parameters as listed (rloss from the",
        "elements' own Q = 20 losses). `sw` runs give Pout (dBm), drain efficiency (%), PAE (%), steady drain",
        "peak (V), drain at turn-on (V) and conduction duty (%) at the corner's PA rail; `ron` gives",
        "R / (R_on + strap) at slow_hot, the lower of 868 and 915 MHz; the restart probe gives the drain peak",
        "over eight stops and restarts 50 ns later at 868 MHz, VPA 1.4 V. A point is marked met when it",
        f"reaches every aim at once: {AIM}. 'failed' is a run that printed nothing.", "",
    ]
    header = ["fingers", "Cc", "units", "shift (um)", "qloaded", "rmatch", "ldc (nH)", "f0 (MHz)"]
    header += [f"sw {c} {f / 1e6:.0f}" for c, f in SWITCHED] + ["ratio"] + [f"restart {c}" for c in RESTART] + ["misses"]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    failed = 0
    for point, row in zip(points, rows):
        cells = [str(point["fingers"]), str(point["cc"]), str(point["units"]), f"{point['shift']:g}",
                 f"{point['qloaded']:g}", f"{point['rmatch']:g}", f"{point['ldc'] * 1e9:g}", f"{point['f0'] / 1e6:g}"]
        keys = [(("sw", c, f), ["pout_dbm", "eff_pct", "pae_pct", "vds_peak_v", "vds_on_v", "duty_pct"]) for c, f in SWITCHED]
        keys.append((("ron", "slow_hot", 0), ["ratio"]))
        keys += [(("restart", c, 868e6), ["vds_peak_v"]) for c in RESTART]
        for key, names in keys:
            text, bad = cell(row, key, names)
            cells.append(text)
            failed += bad
        misses = judge(row)
        cells.append("met" if not misses else "; ".join(misses))
        lines.append("| " + " | ".join(cells) + " |")
    (ROOT / args.table).write_text("\n".join(lines) + "\n")
    return failed


def floats(text):
    return [float(value) for value in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--fingers", type=lambda t: [int(v) for v in t.split(",")], default=[DRAWN["fingers"]])
    parser.add_argument("--cc", type=lambda t: [int(v) for v in t.split(",")], default=None,
                        help="Cc units; default scales the drawn 33 with the finger count")
    parser.add_argument("--units", type=lambda t: [int(v) for v in t.split(",")], default=[DRAWN["units"]])
    parser.add_argument("--shift", type=floats, default=[DRAWN["shift"]], help="switched-mode shift resistor length (um)")
    parser.add_argument("--qloaded", type=floats, default=[0.5, 0.7])
    parser.add_argument("--rmatch", type=floats, default=[13.5])
    parser.add_argument("--ldc", type=floats, default=[2.0e-9, 2.3e-9])
    parser.add_argument("--f0", type=floats, default=[870e6])
    parser.add_argument("--benches", default="sw,ron,restart", help="which of sw, ron and restart to run")
    parser.add_argument("--cases", default=None, help="switched cases as CORNER:MHZ with commas, default every judged case")
    parser.add_argument("--table", default="tune/results.md")
    args = parser.parse_args()
    if args.cases:
        SWITCHED[:] = [(case.split(":")[0], float(case.split(":")[1]) * 1e6) for case in args.cases.split(",")]

    (ROOT / "build" / "tune" / "runs").mkdir(parents=True, exist_ok=True)
    points = points_from(args)
    for point in {variant_name(p): p for p in points}.values():
        write_decks(point)
    benches = args.benches.split(",")
    jobs = []
    for index, point in enumerate(points):
        if "sw" in benches:
            jobs += [(index, point, corner, "sw", frequency) for corner, frequency in SWITCHED]
        if "ron" in benches:
            jobs.append((index, point, "slow_hot", "ron", 0))
        if "restart" in benches:
            jobs += [(index, point, corner, "restart", 868e6) for corner in RESTART]
    print(f"sweep: {len(points)} points, {len(jobs)} runs, {args.jobs} at once", flush=True)

    rows = [{} for _ in points]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(run_point, point, corner, bench, frequency): (index, bench, corner, frequency)
                   for index, point, corner, bench, frequency in jobs}
        for future in concurrent.futures.as_completed(futures):
            index, bench, corner, frequency = futures[future]
            rows[index][(bench, corner, frequency)] = future.result()
    failed = write_table(points, rows, args)
    print(f"sweep: wrote {args.table}, {failed} runs failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
