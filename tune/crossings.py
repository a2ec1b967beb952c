"""Crossing corners"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build") / "crossings"
TABLE = Path("tune") / "crossings.md"

# Resistors and capacitors go low with fast transistors, as at fast_cold, in the first case.
CASES = [
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.62, "vpa": 1.2, "temp": 85, "rc": "low",
     "about": "fast and hot at low supply"},
    {"name": "slow_hot_low_rc", "process": "ss", "vdd": 1.62, "vpa": 1.2, "temp": 85, "rc": "low",
     "about": "slow transistors, low resistors and capacitors, hot"},
    {"name": "slow_cold_low_rc", "process": "ss", "vdd": 1.62, "vpa": 1.2, "temp": -40, "rc": "low",
     "about": "slow transistors, low resistors and capacitors, cold"},
    {"name": "fast_cold_high_rc", "process": "ff", "vdd": 1.98, "vpa": 1.4, "temp": -40, "rc": "high",
     "about": "fast transistors, high resistors and capacitors"},
]

# Each block's shortest bench, fastest first; sw is held to 915 MHz at the case's own PA rail.
BENCHES = [
    {"config": "signoff/lirem_mirror.toml", "bench": "mirror_vg", "at": {}},
    {"config": "signoff/lirem_switch.toml", "bench": "switch_ron", "at": {}},
    {"config": "signoff/lirem_drv.toml", "bench": "drv_edge", "at": {}},
    {"config": "signoff/lirem.toml", "bench": "off", "at": {}},
    {"config": "signoff/lirem.toml", "bench": "stab", "at": {}},
    {"config": "signoff/lirem.toml", "bench": "ref", "at": {}},
    {"config": "signoff/lirem.toml", "bench": "sw", "at": {"fc": 915e6, "vpa": None}},
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<where>(?: \S+=\S+)*): (?P<items>.+)$")
FIGURE_ITEM = re.compile(rf"^(?P<name>\w+)=(?P<value>{NUMBER})(?:\.\.(?P<upper>{NUMBER}))?$")
ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<verdict>[^:]+): (?P<judged>.*)$")
ROW_PLACE = re.compile(r" at (?P<corner>\S+)(?: \S+=\S+)*$")


class CrossingError(Exception):
    pass


def parse_figures(text, bench, corner):
    """The figures that signoff sim printed for one bench at one corner, as a dict of floats.
    A range (name=low..high) keeps both ends as a tuple."""
    lines = [match for match in map(FIGURE_LINE.match, text.splitlines())
             if match and match["bench"] == bench and match["corner"] == corner]
    if not lines:
        raise CrossingError(f"{bench} printed no figures at {corner}")
    if len(lines) > 1:
        raise CrossingError(f"{bench} printed {len(lines)} figure lines at {corner}, expected one")
    figures = {}
    for item in lines[0]["items"].split(", "):
        match = FIGURE_ITEM.match(item.strip())
        if not match:
            raise CrossingError(f"{bench} at {corner}: unreadable figure '{item}'")
        value = float(match["value"])
        figures[match["name"]] = value if match["upper"] is None else (value, float(match["upper"]))
    return figures


def parse_verdicts(text, corner):
    """Signoff's verdict on each row at one corner: row name to (verdict, judged text). A row
    that signoff could not judge names no corner, and counts for the corner that was run."""
    verdicts = {}
    for match in map(ROW_LINE.match, text.splitlines()):
        if not match:
            continue
        place = ROW_PLACE.search(match["judged"])
        if place and place["corner"] != corner:
            continue
        if match["row"] in verdicts:
            raise CrossingError(f"row {match['row']} was judged twice at {corner}")
        judged = match["judged"][:place.start()] if place else match["judged"]
        verdicts[match["row"]] = (match["verdict"].strip(), judged.strip())
    return verdicts


def figure_of(figures, name):
    if name not in figures:
        raise CrossingError(f"no figure {name}")
    value = figures[name]
    if isinstance(value, tuple):
        raise CrossingError(f"{name} is a range, not one figure")
    return value


def read_config(path):
    """A configuration with its included files, as a list of (file, table) pairs."""
    with open(ROOT / path, "rb") as handle:
        table = tomllib.load(handle)
    tables = [(path, table)]
    if "include" in table:
        tables = read_config(table["include"]) + tables
    return tables


def rows_of(config, bench):
    """The rows that judge one bench's figures, each with the file that sets it."""
    rows = []
    for path, table in read_config(config):
        for spec in table.get("spec", []):
            if spec["figure"].split(".", 1)[0] == bench:
                rows.append(dict(spec, file=path))
    if not rows:
        raise CrossingError(f"{config} has no row on {bench}")
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def outside_case(row, at):
    """Why a row's own operating point is not the one run, or None."""
    for name, wanted in row.get("at", {}).items():
        if isinstance(wanted, list) or name not in at:
            continue
        if abs(float(wanted) - at[name]) > 1e-9 * max(1.0, abs(float(wanted))):
            return f"not judged: row set at {name} = {wanted:g}, run at {at[name]:g}"
    return None


def judge_cell(row, case, figures, verdicts, at, failure):
    """One table cell as (status, text): the figure and signoff's verdict, a failure, or why the
    row is not judged at this case."""
    if failure:
        return "failed", f"**failed** ({failure})"
    name = row["figure"].split(".", 1)[1]
    try:
        value = figure_of(figures, name)
    except CrossingError as error:
        return "failed", f"**failed** ({error})"
    unit = f" {row['unit']}" if row.get("unit") else ""
    shown = f"{value:.4g}{unit}"
    reason = outside_case(row, at)
    if "corners" in row and case not in row["corners"]:
        reason = f"not judged: row set at {', '.join(row['corners'])} only"
    if reason:
        return "not judged", f"{shown}, {reason}"
    if row["name"] not in verdicts:
        return "failed", f"{shown}, **failed** (signoff printed no verdict)"
    verdict = verdicts[row["name"]][0]
    word = verdict.split()[0]
    if word == "met":
        return "met", f"{shown}, met"
    if word == "missed":
        return "missed", f"{shown}, **missed**"
    return "failed", f"{shown}, **failed** (signoff: {verdict}, {verdicts[row['name']][1]})"


def write_configs():
    """Scratch configurations that include each committed one and add the cases as corners."""
    folder = ROOT / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    scratch = {}
    for config in sorted({entry["config"] for entry in BENCHES}):
        stem = Path(config).stem
        lines = [f'include = "{config}"', f'name = "{stem}_crossings"', ""]
        for case in CASES:
            lines += ["[[corner]]", f'name = "{case["name"]}"', f'process = "{case["process"]}"',
                      f"vdd = {case['vdd']}", f"temp = {case['temp']}",
                      f'res = "{case["rc"]}"', f'cap = "{case["rc"]}"', f"params = {{vpa = {case['vpa']}}}", ""]
        path = FOLDER / f"{stem}.toml"
        (ROOT / path).write_text("\n".join(lines))
        result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            sys.exit(f"crossings: signoff validate {path} failed:\n{result.stdout}{result.stderr}")
        scratch[config] = path
    return scratch


def run_at(entry, case):
    at = {}
    for name, value in entry["at"].items():
        at[name] = case[name] if value is None else value
    return at


def run_one(scratch, entry, case, reuse):
    """Run one bench at one case and return its output and wall time."""
    bench, name = entry["bench"], case["name"]
    log = ROOT / FOLDER / name / f"{bench}.log"
    if reuse:
        if not log.exists():
            return "", 0.0, f"no log {log.relative_to(ROOT)}"
        text = log.read_text()
        found = re.search(r"^# wall time (\S+) s$", text, re.MULTILINE)
        return text, float(found.group(1)) if found else 0.0, None
    command = ["signoff", "sim", str(scratch[entry["config"]]), bench, "--corner", name, "-j", "1",
               "--out", str(FOLDER / name / bench)]
    for key, value in run_at(entry, case).items():
        command += ["--at", f"{key}={value:g}"]
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    log.write_text(f"# {' '.join(command)}\n# exit {result.returncode}\n# wall time {seconds:.0f} s\n{text}")
    return text, seconds, None


def last_words(text, count=2):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    return " / ".join(lines[-count:]) if lines else "no output"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="tabulate the logs of the last run again")
    args = parser.parse_args()

    # write and check the scratch configurations
    scratch = write_configs()
    total = len(CASES) * len(BENCHES)
    print(f"crossings: {total} runs, {len(CASES)} cases of {len(BENCHES)} benches, one core", flush=True)

    # run every bench at every case
    results = {}
    started = time.monotonic()
    count = 0
    for case in CASES:
        for entry in BENCHES:
            count += 1
            bench = entry["bench"]
            print(f"crossings: {count}/{total} {bench} at {case['name']} ...", flush=True)
            text, seconds, failure = run_one(scratch, entry, case, args.reuse)
            figures, verdicts = {}, {}
            if not failure:
                try:
                    figures = parse_figures(text, bench, case["name"])
                    verdicts = parse_verdicts(text, case["name"])
                except CrossingError as error:
                    failure = f"{error}: {last_words(text)}"
            results[(bench, case["name"])] = (figures, verdicts, seconds, failure)
            summary = failure or ", ".join(f"{row} {verdict[0]}" for row, verdict in verdicts.items())
            print(f"crossings: {count}/{total} {bench} at {case['name']} took {seconds:.0f} s: {summary}", flush=True)
    elapsed = time.monotonic() - started
    if args.reuse:
        elapsed = sum(result[2] for result in results.values())

    # tabulate
    configs = sorted({entry["config"] for entry in BENCHES})
    included = sorted({path for config in configs for path, _ in read_config(config)})
    lines = ["# Crossing corners", "",
             "Generated by `tune/crossings.py` (`make crossings`) from " + ", ".join(f"`{path}`" for path in included) + ".",
             f"Each bench ran once a case with `signoff sim` on a scratch configuration in `{FOLDER}` that",
             "includes its committed configuration and adds the cases below as corners. Each run simulates",
             "the drawn blocks that its configuration names from their extracted netlists (capacitance only)",
             "and the other blocks from their schematics, as the end of its log says. The verdicts are",
             "signoff's own. A run that failed, printed no figure or was not judged by signoff is marked failed.", "",
             "| Case | Crossing | Transistors | VDRV (V) | VPA (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|---|---|"]
    for case in CASES:
        lines.append(f"| {case['name']} | {case['about']} | {case['process']} | {case['vdd']:g} | {case['vpa']:g} | "
                     f"{case['temp']} | {case['rc']} |")
    lines += ["", "| Bench | Row | Set in | Limit | " + " | ".join(case["name"] for case in CASES) + " |",
              "|" + "---|" * (4 + len(CASES))]
    counts = {"met": 0, "missed": 0, "failed": 0, "not judged": 0}
    for entry in BENCHES:
        bench = entry["bench"]
        for row in rows_of(entry["config"], bench):
            cells = []
            for case in CASES:
                figures, verdicts, _, failure = results[(bench, case["name"])]
                status, cell = judge_cell(row, case["name"], figures, verdicts, run_at(entry, case), failure)
                counts[status] += 1
                cells.append(cell)
            lines.append(f"| {bench} | {row['name']} | `{row['file']}` | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines += ["", f"Of {sum(counts.values())} row verdicts, {counts['met']} were met, {counts['missed']} missed and "
              f"{counts['failed']} failed. The other {counts['not judged']} rows are set at another corner or PA rail and are shown "
              "for reference. Every figure printed, with each run's wall time:", "",
              "| Bench | Case | Wall time (s) | Figures |", "|---|---|---|---|"]
    for entry in BENCHES:
        for case in CASES:
            figures, _, seconds, failure = results[(entry["bench"], case["name"])]
            shown = ", ".join(f"{name} = {value:.5g}" for name, value in figures.items() if not isinstance(value, tuple))
            lines.append(f"| {entry['bench']} | {case['name']} | {seconds:.0f} | {shown or '**failed** (' + failure + ')'} |")
    seconds = sum(result[2] for result in results.values())
    lines += ["", f"The {total} runs took {seconds / 60:.1f} minutes of wall time, one after another on one core."]
    (ROOT / TABLE).write_text("\n".join(lines).rstrip() + "\n")
    print(f"crossings: wrote {TABLE}: {counts['met']} met, {counts['missed']} missed, {counts['failed']} failed, "
          f"{counts['not judged']} not judged, {elapsed / 60:.1f} minutes", flush=True)
    return 1 if counts["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
