"""Linear-mode two-tone run on transistors: writes tune/twotone.md"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tune"))
import crossings  # noqa: E402
import measure  # noqa: E402

FOLDER = Path("build") / "twotone"
TABLE = Path("tune") / "twotone.md"
CORNER = "tt"
LOW_HZ, HIGH_HZ = 897.5e6, 902.5e6
LOAD_OHM = 50.0
SOURCE_OHM = 50.0
TARGET_DBM = 10.0

# search: from START_DBM a tone, at most RUNS runs, never above TOP_DBM a tone
START_DBM = -20.0
TOP_DBM = -5.0
RUNS = 4
CLOSE_DB = 0.1
LARGEST_STEP_DB = 8.0
SATURATED_SLOPE = 0.1

CONFIG = """include = "signoff/lirem.toml"
name = "lirem_twotone"

[[bench]]
name = "twotone"
deck = "tune/twotone.sp"
post = "python3 tune/twotone.py measure"
minutes = 15
"""


class TwoToneError(Exception):
    pass


def whole_cycles(span, frequency):
    cycles = span * frequency
    return abs(cycles - round(cycles)) < 1e-6 * max(cycles, 1.0)


def two_tone_figures(time, voltage, low, high, load=LOAD_OHM):
    """Output power and third-order products of two tones over a window of the record.

    The window is the whole record, which must span at least two beats and hold a whole number of
    cycles of both tones and both products, so that each projection is exact. IMD3 is the worse
    product over the weaker tone. The settling figure compares the mean square of the first and
    last beat.
    """
    if not 0 < low < high:
        raise TwoToneError(f"the tones {low:.6g} and {high:.6g} Hz are not two rising frequencies")
    beat = 1 / (high - low)
    start, stop = float(time[0]), float(time[-1])
    span = stop - start
    if span < 2 * beat * (1 - 1e-6):
        raise TwoToneError(f"the window of {span * 1e9:.1f} ns is shorter than two beats ({2e9 * beat:.1f} ns)")
    lower, upper = 2 * low - high, 2 * high - low
    for frequency in (low, high, lower, upper):
        if not whole_cycles(span, frequency):
            raise TwoToneError(f"the window of {span * 1e9:.3f} ns holds {span * frequency:.3f} cycles of "
                               f"{frequency / 1e6:.2f} MHz, not a whole number")
    powers = {name: measure.fundamental_power(time, voltage, frequency, load, start, stop)
              for name, frequency in (("low", low), ("high", high), ("lower", lower), ("upper", upper))}
    apart = 10 * math.log10(max(powers["low"], powers["high"]) / max(min(powers["low"], powers["high"]), 1e-30))
    if apart > 20:
        raise TwoToneError(f"the output's tones lie {apart:.0f} dB apart, so one of them is missing")
    weaker = min(powers["low"], powers["high"])
    first = measure.mean_over(time, voltage**2, start, start + beat)
    last = measure.mean_over(time, voltage**2, stop - beat, stop)
    return {
        "pout_dbm": measure.dbm(powers["low"] + powers["high"]),
        "low_dbm": measure.dbm(powers["low"]),
        "high_dbm": measure.dbm(powers["high"]),
        "im3_lower_dbc": 10 * math.log10(max(powers["lower"], 1e-30) / powers["low"]),
        "im3_upper_dbc": 10 * math.log10(max(powers["upper"], 1e-30) / powers["high"]),
        "imd3_dbc": 10 * math.log10(max(powers["lower"], powers["upper"], 1e-30) / weaker),
        "settle_db": 10 * math.log10(last / first),
    }


def read_window(path):
    """The deck's window: the two tones' frequencies, each constant, and the output voltage."""
    columns = measure.read_columns(path, ["low", "high", "rfout"])
    frequencies = []
    for name in ("low", "high"):
        values = columns[name]
        if not (values.min() > 0 and values.max() - values.min() <= 1e-9 * values.max()):
            raise TwoToneError(f"{path}: the {name} tone's frequency column is not one positive value")
        frequencies.append(float(values[0]))
    return columns["time"], columns["rfout"], frequencies[0], frequencies[1]


def measure_run():
    """Figures of one run, for signoff's post step."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TwoToneError("SIGNOFF_DIR is not set: run the deck through signoff")
    record, rfout, low, high = read_window(os.path.join(folder, "twotone_window.txt"))
    measure.print_figures(two_tone_figures(record, rfout, low, high))


def emf_for(per_tone_dbm):
    """EMF amplitude of a tone that makes per_tone_dbm available from the source."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (per_tone_dbm / 10))


def next_level(runs):
    """The next input a tone from the runs so far, or None and the reason to stop.

    The first step scales the input by the output's shortfall, decibel for decibel; later steps
    use the slope between the last two runs. The search stops when the output is close to the
    target, the slope shows the output saturated, the runs are used up or the input is at its top.
    """
    level, figures = runs[-1]
    shortfall = TARGET_DBM - figures["pout_dbm"]
    if abs(shortfall) <= CLOSE_DB:
        return None, f"the output is within {CLOSE_DB:g} dB of {TARGET_DBM:g} dBm"
    slope = 1.0
    if len(runs) > 1:
        previous, before = runs[-2]
        slope = (figures["pout_dbm"] - before["pout_dbm"]) / (level - previous)
        if slope < SATURATED_SLOPE:
            return None, (f"the output saturates: it rose {figures['pout_dbm'] - before['pout_dbm']:.2f} dB over the last "
                          f"{level - previous:.2f} dB of input, under {SATURATED_SLOPE:g} dB/dB")
    if len(runs) >= RUNS:
        return None, f"the {RUNS} runs are used up"
    step = max(-LARGEST_STEP_DB, min(LARGEST_STEP_DB, shortfall / slope))
    chosen = min(level + step, TOP_DBM)
    if chosen <= level and shortfall > 0:
        return None, f"the input is at its top, {TOP_DBM:g} dBm a tone"
    return chosen, ""


def write_config():
    path = FOLDER / "twotone.toml"
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text(CONFIG)
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise TwoToneError(f"signoff validate {path} failed:\n{result.stdout}{result.stderr}")
    return path


def run_once(config, index, level, reuse=False):
    """One signoff sim run at level dBm a tone, or its log again; its figures, wall time, command and netlist line."""
    out = FOLDER / f"run{index}"
    log = ROOT / FOLDER / f"run{index}.log"
    command = ["signoff", "sim", str(config), "twotone", "--corner", CORNER, "-j", "1", "--out", str(out),
               "--at", f"tone_v={emf_for(level):.6g}", "--at", f"f_low={LOW_HZ:g}", "--at", f"f_high={HIGH_HZ:g}"]
    if reuse:
        if not log.exists():
            raise TwoToneError(f"no log {log.relative_to(ROOT)} to reuse")
        text = log.read_text()
        header = re.match(r"^(.*)\n# exit (\d+), (\d+) s\n", text)
        if not header or header.group(1) != " ".join(command):
            raise TwoToneError(f"{log.relative_to(ROOT)} is not the log of run {index} at {level:.2f} dBm a tone")
        seconds = float(header.group(3))
    else:
        started = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        seconds = time.monotonic() - started
        text = " ".join(command) + f"\n# exit {result.returncode}, {seconds:.0f} s\n" + result.stdout + result.stderr
        log.write_text(text)
    try:
        figures = crossings.parse_figures(text, "twotone", CORNER)
    except crossings.CrossingError as error:
        raise TwoToneError(f"run {index} at {level:.2f} dBm a tone: {error}; see {FOLDER}/run{index}.log") from None
    netlists = next((line for line in text.splitlines() if line.startswith("Not a sign-off.")), "")
    return figures, seconds, " ".join(command), netlists


def write_table(runs, details, stop, reuse):
    again = ", tabulated again from the logs of its last search with `--reuse`" if reuse else ""
    lines = ["# Linear-mode two-tone run", "",
             f"Generated by `tune/twotone.py` (`make twotone`){again}, outside CI. Each run is the whole macro on transistors",
             f"(lirem_pa, the strap, lirem_network and a 50 ohm load, linear mode) at {CORNER}, with two tones of equal",
             f"available power at {LOW_HZ / 1e6:g} and {HIGH_HZ / 1e6:g} MHz from a 50 ohm source, 10 ps steps. The",
             "figures come from the output over the 400 ns (two beats) after 600 ns of settling; IMD3 is the worse",
             "third-order product over the weaker tone, and the settling figure is the change in output power from",
             "the first beat of that window to the second. The input is searched for a total output of",
             f"{TARGET_DBM:g} dBm in at most {RUNS} runs: the first step scales it by the output's shortfall, decibel",
             "for decibel, and later steps follow the slope between the last two runs.", "",
             "| Run | Input a tone (dBm) | EMF a tone (mV) | Output (dBm) | Lower product (dBc) | Upper product (dBc) "
             "| IMD3 (dBc) | Settling (dB) | Wall time (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for index, ((level, figures), (seconds, _, _)) in enumerate(zip(runs, details), start=1):
        lines.append(f"| {index} | {level:.2f} | {1e3 * emf_for(level):.1f} | {figures['pout_dbm']:.2f} | "
                     f"{figures['im3_lower_dbc']:.1f} | {figures['im3_upper_dbc']:.1f} | {figures['imd3_dbc']:.1f} | "
                     f"{figures['settle_db']:+.3f} | {seconds:.0f} |")
    best = min(runs, key=lambda run: abs(TARGET_DBM - run[1]["pout_dbm"]))
    level, figures = best
    lines.append("")
    if abs(TARGET_DBM - figures["pout_dbm"]) <= CLOSE_DB:
        lines.append(f"{TARGET_DBM:g} dBm was reached: {figures['pout_dbm']:.2f} dBm with {level:.2f} dBm a tone, "
                     f"and IMD3 is {figures['imd3_dbc']:.1f} dBc there.")
    else:
        most = max(runs, key=lambda run: run[1]["pout_dbm"])
        lines.append(f"{TARGET_DBM:g} dBm was not reached. The most output was {most[1]['pout_dbm']:.2f} dBm, with "
                     f"{most[0]:.2f} dBm a tone, and IMD3 was {most[1]['imd3_dbc']:.1f} dBc there.")
    lines += ["", f"The search stopped because {stop}. The runs took {sum(seconds for seconds, _, _ in details) / 60:.1f} "
              "minutes of wall time, one after another on one core. Commands, from the project's root:", ""]
    lines += [f"- run {index}: `{command}`" for index, (_, command, _) in enumerate(details, start=1)]
    netlists = {line.split("; runs in")[0].replace("Not a sign-off. ", "") for _, _, line in details if line}
    if netlists:
        lines += ["", f"Netlists: signoff reported \"{' / '.join(sorted(netlists))}\" for these runs; the switch stage, the "
                  "driver and the mirror come from their extracted layouts (capacitance only)."]
    (ROOT / TABLE).write_text("\n".join(lines) + "\n")


def search(reuse):
    config = write_config()
    runs, details = [], []
    level = START_DBM
    while level is not None:
        print(f"twotone: run {len(runs) + 1} at {level:.2f} dBm a tone ...", flush=True)
        figures, seconds, command, netlists = run_once(config, len(runs) + 1, level, reuse)
        print(f"twotone: run {len(runs) + 1}: {figures['pout_dbm']:.2f} dBm out, IMD3 {figures['imd3_dbc']:.1f} dBc, "
              f"{seconds:.0f} s", flush=True)
        runs.append((level, figures))
        details.append((seconds, command, netlists))
        level, stop = next_level(runs)
    print(f"twotone: stopped, {stop}", flush=True)
    write_table(runs, details, stop, reuse)
    print(f"twotone: wrote {TABLE}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=["search", "measure"], default="search",
                        help="search runs the macro and writes the table; measure is the deck's post step")
    parser.add_argument("--reuse", action="store_true", help="tabulate the logs of the last search again")
    args = parser.parse_args(argv)
    try:
        if args.step == "measure":
            measure_run()
        else:
            search(args.reuse)
    except (TwoToneError, measure.MeasureError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
