"""Lirem model bench"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("lirem_ref", "lirem_mirror", "lirem_predrv", "lirem_drv", "lirem_switch")
COMPARE_HZ = 900e6
ON_VDS = 0.05
CHARGE_STEP_V = 0.1
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def assignments(text):
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", text)}


def network_parameters(path):
    """Default parameters of lirem_network, from its .subckt and first .param lines."""
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    subckt = next((line for line in lines if line.lower().startswith(".subckt lirem_network")), None)
    params = next((line for line in lines if line.lower().startswith(".param")), None)
    if subckt is None or params is None:
        raise BenchError(f"{path}: no lirem_network subcircuit with a .param line")
    found = {**assignments(subckt), **assignments(params)}
    names = {"f0": "f0_hz", "qpass": "qpass", "qloaded": "qloaded", "rloss": "rloss_ohm", "rmatch": "rmatch_ohm", "ldc": "ldc_h"}
    missing = sorted(set(names) - set(found))
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return {key: spice_number(found[name]) for name, key in names.items()}


def element_value(path, name):
    """Value of a two-terminal element line such as 'rvpa vpa_src vpa 0.05'."""
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 4 and fields[0].lower() == name:
                return spice_number(fields[3])
    raise BenchError(f"{path}: no element {name}")


def logical_lines(path):
    """Lines of a SPICE file with continuation lines joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
    return lines


def subcircuit(path, name):
    """Element lines of one subcircuit."""
    inside, found = False, None
    for line in logical_lines(path):
        fields = line.lower().split()
        if fields[:2] == [".subckt", name]:
            inside, found = True, []
        elif inside and fields[:1] == [".ends"]:
            return found
        elif inside and fields and not line.startswith("*"):
            found.append(line)
    raise BenchError(f"{path}: no subcircuit {name}")


def switch_stage(path):
    """Switch width, Cc and shunt MIM units of lirem_switch, which must share one MIM unit size."""
    instances = {}
    for line in subcircuit(path, "lirem_switch"):
        fields = line.split()
        instances[fields[0].lower()] = assignments(line)
    for name in ("xswitch", "xcc1", "xcshunt"):
        if name not in instances:
            raise BenchError(f"{path}: lirem_switch has no {name}")
    switch, coupling, shunt = instances["xswitch"], instances["xcc1"], instances["xcshunt"]
    if "w" not in switch or any(key not in part for part in (coupling, shunt) for key in ("w", "l", "m")):
        raise BenchError(f"{path}: the switch needs w, and Cc and the shunt need w, l and m")
    unit = {key: spice_number(coupling[key]) for key in ("w", "l")}
    if unit != {key: spice_number(shunt[key]) for key in ("w", "l")}:
        raise BenchError(f"{path}: Cc and the shunt are built from MIM units of different sizes")
    return {"width_um": spice_number(switch["w"]), "cc_units": spice_number(coupling["m"]),
            "units": spice_number(shunt["m"]), "unit_w_um": unit["w"], "unit_l_um": unit["l"]}


def drain_wiring(path):
    """Wiring capacitance from DRAIN to VSS in the netlist's lirem_switch: extracted capacitors, none on a schematic."""
    total = 0.0
    for line in subcircuit(path, "lirem_switch"):
        fields = line.split()
        if fields[0].lower().startswith("c") and len(fields) >= 4 and {fields[1].lower(), fields[2].lower()} == {"drain", "vss"}:
            total += spice_number(fields[3])
    return total


def strap_resistance(path, temperature):
    with open(path) as handle:
        found = assignments(handle.read())
    if "rstrap" not in found or "tcstrap" not in found:
        raise BenchError(f"{path}: no rstrap and tcstrap")
    return spice_number(found["rstrap"]) * (1 + spice_number(found["tcstrap"]) * (temperature - 27))


def prepare(deck, folder, header, netlist, params=()):
    """Copy a bench deck into folder with the corner's header and cells and absolute includes."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    given = {name.lower() for name, _ in params}
    body = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            if os.path.splitext(os.path.basename(fields[1]))[0] in CELLS:
                continue
            line = f".include {os.path.join(ROOT, fields[1])}"

        # a value given here replaces the deck's own default, which ngspice would keep otherwise
        if fields and fields[0].lower() == ".param" and set(assignments(line)) & given:
            continue
        body.append(line)
    top = [lines[0], f".include {header}", f".include {netlist}"] + [f".param {name}={value:.9g}" for name, value in params]
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write("\n".join(top + body) + "\n")
    return path


def run_ngspice(deck, folder, minutes):
    """Run a deck in batch; any ngspice error or a time-out fails the bench."""
    log = os.path.splitext(deck)[0] + ".log"
    name = os.path.basename(deck)
    started = time.time()
    print(f"model bench: running {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no result within {minutes} minutes") from None
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)}), see {log}")
    print(f"model bench: {name} done in {time.time() - started:.0f} s", flush=True)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}


def on_conductance(gate, drain, gate_high, vds=ON_VDS):
    """R_on at the coupled gate level and the gate voltage where the conductance extrapolates to zero.

    The conductance is fitted with a line over the 0.3 V below the gate level, which is the
    triode law that the model's conductance ramp assumes.
    """
    conductance = drain / vds
    if not (gate[0] <= gate_high - 0.3 and gate_high <= gate[-1]):
        raise BenchError(f"the conductance sweep does not reach {gate_high:.3f} V")
    fitted = (gate >= gate_high - 0.3) & (gate <= gate_high)
    slope, intercept = np.polyfit(gate[fitted], conductance[fitted], 1)
    g_high = float(np.interp(gate_high, gate, conductance))
    if not (slope > 0 and g_high > 0):
        raise BenchError("the switch conductance does not rise with its gate")
    return 1 / g_high, -intercept / slope


def drive_figures(time, gate, frequency, threshold, cycles=10):
    """Conduction duty, gate levels and linear-ramp edge times over the last cycles.

    The high level is the median of the overdrive (gate less threshold) over its upper half, the
    low level the median of the gate below the middle of its swing. An edge is the time the overdrive takes from 10 % to 90 % of the high level, over 0.8: the ramp
    of the same slope from zero to the high level.
    """
    period = 1 / frequency
    start = time[-1] - cycles * period
    grid, samples = measure.window(time, gate, start, time[-1])
    overdrive = samples - threshold
    on = overdrive > 0
    duty = float(np.mean(on))
    if not 0.05 < duty < 0.95:
        raise BenchError(f"the switch conducts {100 * duty:.1f} % of the period")
    upper = overdrive > 0.5 * overdrive.max()
    high = float(np.median(overdrive[upper]))
    lower = samples < 0.5 * (samples.max() + samples.min())
    gate_low = float(np.median(samples[lower]))

    def crossings(level, rising):
        above = overdrive > level
        index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
        fraction = (level - overdrive[index]) / (overdrive[index + 1] - overdrive[index])
        return grid[index] + fraction * (grid[index + 1] - grid[index])

    edges = {}
    for name, rising in (("rise_s", True), ("fall_s", False)):
        low, top = crossings(0.1 * high, rising), crossings(0.9 * high, rising)
        first, second = (low, top) if rising else (top, low)
        spans = []
        for moment in first:
            later = second[second > moment]
            if len(later) and later[0] - moment < period / 2:
                spans.append(later[0] - moment)
        if len(spans) < cycles - 2:
            raise BenchError(f"only {len(spans)} gate {name[:4]} edges in {cycles} cycles")
        edges[name] = float(np.mean(spans)) / 0.8
    return {"duty": duty, "gate_high_v": threshold + high, "gate_low_v": gate_low, "gate_mean_v": float(np.mean(samples)), **edges}


def charge_table(time, voltage, current, step=CHARGE_STEP_V):
    """Drain charge against drain voltage from a ramp, on an even voltage grid from 0 V."""
    if np.any(np.diff(voltage) < 0):
        raise BenchError("the drain ramp does not rise monotonically")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    top = math.floor(voltage[-1] / step + 1e-9) * step
    volts = np.arange(0.0, top + step / 2, step)
    charges = np.interp(volts, voltage, charge)
    charges -= charges[0]
    if np.any(np.diff(charges) <= 0):
        raise BenchError("the drain charge does not rise with the drain voltage")
    return volts, charges


def swing_capacitance(time, voltage, current, low, high):
    """Charge taken from low to high over the swing, from a ramp: the large-signal capacitance."""
    if not 0 <= low < high <= voltage[-1]:
        raise BenchError(f"the ramp to {voltage[-1]:.3g} V does not cover {low:.3g} to {high:.3g} V")
    volts, charges = charge_table(time, voltage, current, step=0.01)
    return float(np.interp(high, volts, charges) - np.interp(low, volts, charges)) / (high - low)


def supply_powers(steady, frequency):
    """VDRV and VBIAS power over the last window, and the VDRV source's mean voltage."""
    _, last = measure.last_windows(steady["time"], frequency)
    return {f"p{rail}_w": measure.supply_power(steady["time"], steady[f"{rail}_v"], steady[f"{rail}_i"], *last)
            for rail in ("vdrv", "vbias")} | {"vdrv_v": measure.mean_over(steady["time"], steady["vdrv_v"], *last)}


def output_conductance(drain, current, vds, span=0.2):
    """Slope of the drain current over +/- span about vds, from a line fit."""
    fitted = np.abs(drain - vds) <= span
    if np.count_nonzero(fitted) < 5:
        raise BenchError(f"the output sweep has too few points near {vds:.3f} V")
    slope = float(np.polyfit(drain[fitted], current[fitted], 1)[0])
    if not slope >= 0:
        raise BenchError(f"the switch's output conductance at {vds:.3f} V is negative ({slope:.3g} S)")
    return slope


def efficiency_error(model_pct, transistor_pct):
    """Points between the model's drain efficiency and the transistor bench's, either side."""
    return abs(model_pct - transistor_pct)


def complex_interp(points, grid, values):
    return np.interp(points, grid, values.real) + 1j * np.interp(points, grid, values.imag)


def sliding_mean(time, values, width):
    """Mean of values over width centred on each time of a uniform grid, where the record allows."""
    step = time[1] - time[0]
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * step)])
    inside = (time - width / 2 >= time[0]) & (time + width / 2 <= time[-1])
    upper = complex_interp(time[inside] + width / 2, time, integral)
    lower = complex_interp(time[inside] - width / 2, time, integral)
    return time[inside], (upper - lower) / width


def cycle_phasors(time, values, frequency):
    """Mean, fundamental amplitude and phase (degrees, of a cosine) at the middle of each RF cycle.

    The record is demodulated at the frequency and averaged twice over one period, a triangular
    window two periods wide. Its double zeros at every harmonic null a drifting mean and ramping
    harmonics, and its symmetry reads a ramping amplitude at the window's middle. A single
    one-period average misreads a ramping amplitude by a share of its change over the period that
    depends on the phase, and a fit with a line term lets the harmonics into the fundamental.
    """
    period = 1 / frequency
    grid, samples = measure.window(time, values, time[0], time[-1])
    first, last = math.ceil(grid[0] / period + 1), math.floor(grid[-1] / period - 1)
    if last - first < 2:
        raise BenchError(f"the record from {time[0]:.4g} to {time[-1]:.4g} s holds fewer than two cycles away from its ends")
    demodulated = samples * np.exp(-2j * math.pi * frequency * grid)
    centres = period * (np.arange(first, last) + 0.5)
    found = {}
    for name, signal in (("mean", samples.astype(complex)), ("phasor", demodulated)):
        once_time, once = sliding_mean(grid, signal, period)
        twice_time, twice = sliding_mean(once_time, once, period)
        found[name] = complex_interp(centres, twice_time, twice)
    phasor = 2 * found["phasor"]

    # cycles are counted from time zero, so the phases share it
    return {"time": centres, "mean": found["mean"].real, "amplitude": np.abs(phasor),
            "phase_deg": np.degrees(np.angle(phasor))}


def chain_transfer(time, emf, gate, frequency, floor=0.02, hold_cycles=10):
    """The chain's transfer from its ramp: gate amplitude and phase against the input amplitude.

    The record starts with a hold at the mean drive, ramps down to near zero and up again. Its
    first and last hold_cycles of the hold must agree (settled); the table is the rising ramp
    above floor times its top input.
    """
    source = cycle_phasors(time, emf, frequency)
    switch = cycle_phasors(time, gate, frequency)
    inputs = source["amplitude"]
    held = np.nonzero(np.abs(inputs - inputs[0]) > 1e-3 * inputs[0])[0]
    hold = held[0] if len(held) else len(inputs)
    if hold < 2 * hold_cycles:
        raise BenchError(f"the drive holds for {hold} cycles before the ramp, fewer than {2 * hold_cycles}")
    early, late = slice(0, hold_cycles), slice(hold - hold_cycles, hold)
    drift = {
        "amplitude": float(np.mean(switch["amplitude"][late]) / np.mean(switch["amplitude"][early]) - 1),
        "phase_deg": float(np.mean(switch["phase_deg"][late]) - np.mean(switch["phase_deg"][early])),
        "mean_v": float(np.mean(switch["mean"][late]) - np.mean(switch["mean"][early])),
    }
    if abs(drift["amplitude"]) > 5e-3 or abs(drift["phase_deg"]) > 0.5 or abs(drift["mean_v"]) > 3e-3:
        raise BenchError(f"the gate has not settled at the mean drive: over the hold its amplitude moves "
                         f"{100 * drift['amplitude']:.2f} %, its phase {drift['phase_deg']:.2f} degrees and its "
                         f"mean {1e3 * drift['mean_v']:.1f} mV")
    bottom = int(np.argmin(inputs))
    rising = np.arange(bottom, len(inputs))
    rising = rising[inputs[rising] >= floor * inputs[-1]]
    if len(rising) < 8 or not np.all(np.diff(inputs[rising]) > 0) or inputs[-1] <= inputs[0]:
        raise BenchError("the drive does not ramp up steadily from near zero past its hold level")
    phase = np.degrees(np.unwrap(np.radians(switch["phase_deg"][rising] - source["phase_deg"][rising])))
    return {"input_v": inputs[rising], "gate_v": switch["amplitude"][rising], "phase_deg": phase, "drift": drift}


def toml_list(values):
    return "[" + ", ".join(f"{v:.9g}" for v in values) + "]"


def write_params(path, corner, sections):
    with open(path, "w") as handle:
        handle.write("# Lirem model parameters, written by benches/model_bench.py from block simulations\n")
        handle.write(f'corner = "{corner}"\n')
        for section, entries in sections.items():
            handle.write(f"\n[{section}]\n")
            for key, value in entries.items():
                text = toml_list(value) if isinstance(value, (list, np.ndarray)) else f"{value:.9g}"
                handle.write(f"{key} = {text}\n")


def run_model(params_path, folder):
    result = subprocess.run([sys.executable, "-m", "model", "macro", params_path], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model failed: {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        if not re.match(r"^\w+ = ", line):
            print(line)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)}
    for name in ("model_eff_pct", "model_pout_dbm", "flat_db", "lin_pout_dbm"):
        if name not in figures:
            raise BenchError(f"the model printed no {name}")

    # IMD3 is left out, and model_imd3 not measured, only where the model says why
    unreached = re.search(r"^linear mode not measured: (.+)$", result.stdout, re.MULTILINE)
    if "imd3_dbc" not in figures:
        if not unreached:
            raise BenchError("the model printed no imd3_dbc")
        print(f"model bench: no imd3_dbc, {unreached.group(1)}", file=sys.stderr)
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    temperature = float(environment("SIGNOFF_TEMP"))
    vpa = float(environment("SIGNOFF_VPA"))
    corner = environment("SIGNOFF_CORNER")

    # transistor switched-mode bench at the comparison frequency
    deck = prepare("benches/sw.sp", folder, header, netlist, [("fc", COMPARE_HZ)])
    run_ngspice(deck, folder, 9)
    steady = measure.read_columns(os.path.join(folder, "sw_steady.txt"), measure.STEADY_COLUMNS)
    transistor = measure.switched_figures(steady, COMPARE_HZ, 50.0, 0.0)

    # linear-mode bias from the bias blocks
    bias = run_ngspice(prepare("benches/model_bias.sp", folder, header, netlist), folder, 3)
    if "bias_v" not in bias or "bias_early_v" not in bias:
        raise BenchError("model_bias.sp printed no bias")
    if abs(bias["bias_v"] - bias["bias_early_v"]) > 2e-3:
        raise BenchError(f"the linear-mode bias moves {bias['bias_v'] - bias['bias_early_v']:.4f} V in its last microsecond")

    # switch sweeps and drain charge
    stage = switch_stage(os.path.join(ROOT, "ip/lirem_switch.sp"))
    given = [("bias_v", bias["bias_v"]), ("unit_w", stage["unit_w_um"]), ("unit_l", stage["unit_l_um"])]
    run_ngspice(prepare("benches/model_switch.sp", folder, header, netlist, given), folder, 3)
    # wrdata's first column is the sweep or time, which read_columns calls time
    swept = {name: measure.read_columns(os.path.join(folder, f"model_{name}.txt"), columns)
             for name, columns in (("on", ["id"]), ("transfer", ["id"]), ("charge", ["v", "i"]), ("output", ["id"]),
                                   ("gate", ["v", "i", "unit_v", "unit_i"]))}
    gate_on, drain_on = swept["on"]["time"], swept["on"]["id"]
    gate_pa, drain_pa = swept["transfer"]["time"], swept["transfer"]["id"]
    ramp_time, ramp_voltage, ramp_current = swept["charge"]["time"], swept["charge"]["v"], swept["charge"]["i"]
    drain_out, current_out = swept["output"]["time"], swept["output"]["id"]

    # drive at the switch gate, in the transistor bench
    coarse = drive_figures(steady["time"], steady["gate"], COMPARE_HZ, float(np.mean(steady["vrep"])))
    ron, threshold = on_conductance(gate_on, drain_on, coarse["gate_high_v"])
    drive = drive_figures(steady["time"], steady["gate"], COMPARE_HZ, threshold)
    off_current = float(np.interp(float(np.min(steady["gate"])), gate_pa, drain_pa))
    roff = min(vpa / max(off_current, 1e-15), 1e12)
    volts, charges = charge_table(ramp_time, ramp_voltage, ramp_current)
    gds = output_conductance(drain_out, current_out, vpa)

    # switch stage: gate charge over the measured swing, MIM unit, drain wiring, supply powers
    gate = swept["gate"]
    cgate = swing_capacitance(gate["time"], gate["v"], gate["i"], drive["gate_low_v"], drive["gate_high_v"])
    unit = swing_capacitance(gate["time"], gate["unit_v"], gate["unit_i"], 0.0, float(gate["unit_v"][-1]))
    powers = supply_powers(steady, COMPARE_HZ)

    # linear chain's transfer from its ramp at the two-tone's envelope slope
    run_ngspice(prepare("benches/model_chain.sp", folder, header, netlist, [("bias_v", bias["bias_v"]), ("fc", COMPARE_HZ)]), folder, 3)
    ramp = measure.read_columns(os.path.join(folder, "model_chain.txt"), ["emf", "gate"])
    chain = chain_transfer(ramp["time"], ramp["emf"], ramp["gate"], COMPARE_HZ)
    drift = chain["drift"]
    print(f"model bench: chain settled within {100 * drift['amplitude']:+.2f} % and {drift['phase_deg']:+.2f} degrees "
          f"of gate amplitude and phase, {1e3 * drift['mean_v']:+.1f} mV of gate mean", flush=True)

    params_path = os.path.join(folder, "model_params.toml")
    write_params(params_path, corner, {
        "supply": {"vpa_v": vpa, "rsupply_ohm": element_value(os.path.join(ROOT, "benches/sw.sp"), "rvpa"),
                   "vdrv_v": powers["vdrv_v"]},
        "switch": {"ron_ohm": ron, "roff_ohm": roff, "rstrap_ohm": strap_resistance(os.path.join(ROOT, "benches/strap.sp"), temperature),
                   "width_um": stage["width_um"], "threshold_v": threshold, "cgate_f": cgate},
        "drive": {"frequency_hz": COMPARE_HZ, "duty": drive["duty"], "rise_s": drive["rise_s"], "fall_s": drive["fall_s"],
                  "gate_low_v": drive["gate_low_v"], "gate_high_v": drive["gate_high_v"], "gate_mean_v": drive["gate_mean_v"],
                  "cc_units": stage["cc_units"], "pdrv_w": powers["pvdrv_w"], "pbias_w": powers["pvbias_w"]},
        "shunt": {"voltage_v": volts, "charge_c": charges, "units": stage["units"], "unit_f": unit,
                  "wiring_f": drain_wiring(netlist)},
        "network": {**network_parameters(os.path.join(ROOT, "ip/lirem_network.sp")),
                    "rload_ohm": element_value(os.path.join(ROOT, "benches/sw.sp"), "rload")},
        "band": {"fmin_hz": 0.8e9, "fmax_hz": 1.0e9, "points": 11, "compare_hz": COMPARE_HZ},
        "transistor": {"pout_dbm": transistor["pout_dbm"], "eff_pct": transistor["eff_pct"], "pae_pct": transistor["pae_pct"]},
        "linear": {"frequency_hz": COMPARE_HZ, "bias_v": bias["bias_v"], "fit_span_v": 0.5, "target_dbm": 10.0, "gds_s": gds,
                   "gate_v": gate_pa, "drain_a": drain_pa},
        "chain": {"frequency_hz": COMPARE_HZ, "source_ohm": element_value(os.path.join(ROOT, "benches/model_chain.sp"), "rsource"),
                  "input_v": chain["input_v"], "gate_v": chain["gate_v"], "phase_deg": chain["phase_deg"]},
    })
    model = run_model(params_path, folder)

    figures = {
        "eff_error_pts": efficiency_error(model["model_eff_pct"], transistor["eff_pct"]),
        "flat_db": model["flat_db"],
        "model_pout_dbm": model["model_pout_dbm"],
        "model_eff_pct": model["model_eff_pct"],
        "sw_pout_dbm": transistor["pout_dbm"],
        "sw_eff_pct": transistor["eff_pct"],
        "ron_ohm": ron,
        "vth_v": threshold,
        "duty_pct": 100 * drive["duty"],
        "rise_ps": 1e12 * drive["rise_s"],
        "fall_ps": 1e12 * drive["fall_s"],
        "lin_bias_v": bias["bias_v"],
        "lin_gds_ms": 1e3 * gds,
        "cgate_pf": 1e12 * cgate,
        "cgate_ff_per_um": 1e15 * cgate / stage["width_um"],
        "mim_unit_pf": 1e12 * unit,
        "pdrv_mw": 1e3 * powers["pvdrv_w"],
        "lin_pout_dbm": model["lin_pout_dbm"],
        "chain_gate_top_v": float(chain["gate_v"][-1]),
    }
    if "imd3_dbc" in model:
        figures["imd3_dbc"] = model["imd3_dbc"]
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
