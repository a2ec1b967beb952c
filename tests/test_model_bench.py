"""Model bench measurement tests"""

import math
import subprocess
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402
from model.params import load  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def trapezoid_gate(frequency, low, high, rise, fall, flat, cycles=12, step=1e-12):
    """Gate waveform: ramp up over rise, hold for flat, ramp down over fall, rest low."""
    period = 1 / frequency
    time = np.arange(0.0, cycles * period, step)
    phase = time % period
    gate = np.full_like(time, low)
    up = phase < rise
    gate[up] = low + (high - low) * phase[up] / rise
    held = (phase >= rise) & (phase < rise + flat)
    gate[held] = high
    down = (phase >= rise + flat) & (phase < rise + flat + fall)
    gate[down] = high - (high - low) * (phase[down] - rise - flat) / fall
    return time, gate


def test_spice_numbers():
    assert model_bench.spice_number("2.3n") == pytest.approx(2.3e-9)
    assert model_bench.spice_number("870e6") == pytest.approx(8.7e8)
    assert model_bench.spice_number("1meg") == pytest.approx(1e6)
    assert model_bench.spice_number("0.05") == pytest.approx(0.05)
    with pytest.raises(BenchError):
        model_bench.spice_number("fast")


def test_network_parameters_follow_the_netlist():
    found = model_bench.network_parameters(os.path.join(ROOT, "ip/lirem_network.sp"))
    assert found == pytest.approx({"f0_hz": 870e6, "qpass": 20, "qloaded": 0.5, "rloss_ohm": 2.418, "rmatch_ohm": 13.5,
                                   "ldc_h": 2.3e-9})
    with pytest.raises(BenchError, match="no lirem_network subcircuit with a .param line"):
        model_bench.network_parameters(os.path.join(CASES, "network_without_params.sp"))


def test_element_values_and_strap():
    assert model_bench.element_value(os.path.join(ROOT, "benches/sw.sp"), "rvpa") == pytest.approx(0.05)
    assert model_bench.element_value(os.path.join(ROOT, "benches/sw.sp"), "rload") == pytest.approx(50)
    with pytest.raises(BenchError, match="no element rnone"):
        model_bench.element_value(os.path.join(ROOT, "benches/sw.sp"), "rnone")
    strap = os.path.join(ROOT, "benches/strap.sp")
    cold, hot = model_bench.strap_resistance(strap, 27), model_bench.strap_resistance(strap, 85)
    assert hot > cold > 0.01


def test_on_conductance_of_a_triode_line():
    gate = np.arange(0.0, 1.81, 0.01)
    drain = 0.05 * np.clip(2.0 * (gate - 0.6), 1e-9, None)
    ron, threshold = model_bench.on_conductance(gate, drain, 1.6)
    assert ron == pytest.approx(0.5, rel=1e-3)
    assert threshold == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(BenchError, match="does not rise"):
        model_bench.on_conductance(gate, drain[::-1], 1.6)
    with pytest.raises(BenchError, match="does not reach"):
        model_bench.on_conductance(gate, drain, 1.9)


def test_drive_figures_of_a_trapezoid():
    # overdrive above 0.7 V: 0 to 1.0 V in 100 ps on the rise, 1.0 V to 0 in 50 ps on the fall
    frequency = 900e6
    time, gate = trapezoid_gate(frequency, 0.2, 1.7, 150e-12, 75e-12, 400e-12)
    figures = model_bench.drive_figures(time, gate, frequency, 0.7)
    print(figures)
    assert figures["rise_s"] == pytest.approx(100e-12, rel=0.03)
    assert figures["fall_s"] == pytest.approx(50e-12, rel=0.03)
    assert figures["gate_high_v"] == pytest.approx(1.7, abs=0.02)
    assert figures["gate_low_v"] == pytest.approx(0.2, abs=0.01)
    period = 1 / frequency
    mean = 0.2 + 1.5 * (0.5 * 150e-12 + 400e-12 + 0.5 * 75e-12) / period
    assert figures["gate_mean_v"] == pytest.approx(mean, abs=0.01)
    conducting = 100e-12 + 400e-12 + 50e-12
    assert figures["duty"] == pytest.approx(conducting * frequency, abs=0.01)

    # the edges swap with the waveform
    time, gate = trapezoid_gate(frequency, 0.2, 1.7, 75e-12, 150e-12, 400e-12)
    swapped = model_bench.drive_figures(time, gate, frequency, 0.7)
    assert swapped["rise_s"] == pytest.approx(50e-12, rel=0.03)
    assert swapped["fall_s"] == pytest.approx(100e-12, rel=0.03)


def test_drive_figures_fail_without_switching():
    time = np.arange(0.0, 12 / 900e6, 1e-12)
    with pytest.raises(BenchError, match="conducts"):
        model_bench.drive_figures(time, np.full_like(time, 0.3), 900e6, 0.7)


def test_charge_of_a_linear_capacitor():
    time = np.linspace(0.0, 80e-9, 4001)
    voltage = 8.0 * time / 80e-9
    current = np.full_like(time, 10e-12 * 8.0 / 80e-9)
    volts, charges = model_bench.charge_table(time, voltage, current)
    assert volts[0] == 0 and volts[-1] == pytest.approx(8.0)
    assert np.interp(3.0, volts, charges) == pytest.approx(30e-12, rel=1e-3)
    with pytest.raises(BenchError, match="monotonically"):
        model_bench.charge_table(time, voltage[::-1], current)


def test_swing_capacitance_of_a_linear_capacitor_and_a_step():
    time = np.linspace(0.0, 80e-9, 4001)
    voltage = 2.0 * time / 80e-9
    current = np.full_like(time, 11e-12 * 2.0 / 80e-9)
    assert model_bench.swing_capacitance(time, voltage, current, 0.3, 1.5) == pytest.approx(11e-12, rel=1e-3)

    # 5 pF below 1 V and 15 pF above: the swing takes the charge-weighted mean
    stepped = np.where(voltage < 1.0, 5e-12, 15e-12) * 2.0 / 80e-9
    expected = (5e-12 * 0.5 + 15e-12 * 0.5) / 1.0
    assert model_bench.swing_capacitance(time, voltage, stepped, 0.5, 1.5) == pytest.approx(expected, rel=0.01)
    with pytest.raises(BenchError, match="does not cover"):
        model_bench.swing_capacitance(time, voltage, current, 0.3, 2.5)


def test_switch_stage_follows_the_netlist(tmp_path):
    stage = model_bench.switch_stage(os.path.join(ROOT, "ip/lirem_switch.sp"))
    assert stage == {"width_um": 7000, "cc_units": 33, "units": 2, "unit_w_um": 30, "unit_l_um": 30}
    with open(os.path.join(ROOT, "ip/lirem_switch.sp")) as handle:
        text = handle.read()
    odd = tmp_path / "switch.sp"
    odd.write_text(text.replace("xcshunt DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
                                "xcshunt DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=30"))
    with pytest.raises(BenchError, match="different sizes"):
        model_bench.switch_stage(str(odd))
    odd.write_text(text.replace("xcc1 ", "xcc2 "))
    with pytest.raises(BenchError, match="no xcc1"):
        model_bench.switch_stage(str(odd))


def test_drain_wiring_sums_the_extracted_capacitors(tmp_path):
    assert model_bench.drain_wiring(os.path.join(CASES, "merge_array.spice")) == pytest.approx(2.5e-12)
    assert model_bench.drain_wiring(os.path.join(ROOT, "ip/lirem_switch.sp")) == 0.0
    extra = tmp_path / "cells.spice"
    with open(os.path.join(CASES, "merge_array.spice")) as handle:
        text = handle.read()
    extra.write_text(text.replace("Cw0 DRAIN VSS 2.5e-12\n", "Cw0 DRAIN VSS 2.5e-12\nCw1 VSS DRAIN 1.5f\nCw2 DRAIN gate 9p\n"))
    assert model_bench.drain_wiring(str(extra)) == pytest.approx(2.5015e-12)
    with pytest.raises(BenchError, match="no subcircuit lirem_switch"):
        model_bench.drain_wiring(os.path.join(CASES, "network_without_params.sp"))


def test_supply_powers_of_steady_rails():
    frequency = 900e6
    time = np.arange(0.0, 30 / frequency, 1e-12)
    steady = {"time": time, "vdrv_v": np.full_like(time, 1.62), "vbias_v": np.full_like(time, 1.62),
              "vdrv_i": -0.030 * (1 + np.sin(2 * np.pi * frequency * time)), "vbias_i": np.full_like(time, -60e-6)}
    powers = model_bench.supply_powers(steady, frequency)
    assert powers["pvdrv_w"] == pytest.approx(1.62 * 0.030, rel=1e-3)
    assert powers["pvbias_w"] == pytest.approx(1.62 * 60e-6, rel=1e-6)
    assert powers["vdrv_v"] == pytest.approx(1.62)
    steady["vdrv_i"] = -steady["vdrv_i"]
    with pytest.raises(model_bench.measure.MeasureError, match="swapped source"):
        model_bench.supply_powers(steady, frequency)


def test_efficiency_error_either_side():
    assert model_bench.efficiency_error(51.0, 49.0) == pytest.approx(2.0)
    assert model_bench.efficiency_error(49.0, 51.0) == pytest.approx(2.0)


def test_written_parameters_load(tmp_path):
    params = load(os.path.join(CASES, "model_params.toml"))
    sections = {"corner": params.pop("corner")}
    for section, entries in params.items():
        sections[section] = {}
        for key, value in entries.items():
            if isinstance(value, tuple):
                names = {"charge": ("voltage_v", "charge_c"), "drain": ("gate_v", "drain_a"),
                         "transfer": ("input_v", "gate_v", "phase_deg")}[key]
                sections[section].update(zip(names, value))
            else:
                sections[section][key] = value
    corner = sections.pop("corner")
    path = str(tmp_path / "written.toml")
    model_bench.write_params(path, corner, sections)
    again = load(path)
    assert again["corner"] == "tt"
    assert again["switch"]["ron_ohm"] == params["switch"]["ron_ohm"]
    assert again["drive"]["pdrv_w"] == params["drive"]["pdrv_w"]
    assert np.allclose(again["linear"]["drain"][1], params["linear"]["drain"][1])
    assert np.allclose(again["chain"]["transfer"][1], params["chain"]["transfer"][1])
    assert not math.isnan(again["band"]["points"])


def test_prepared_deck_takes_the_given_parameter(tmp_path):
    deck = model_bench.prepare("benches/model_chain.sp", str(tmp_path), "/corner/header.spice", "/corner/cells.spice",
                               [("bias_v", 0.884)])
    with open(deck) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("* Lirem")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    params = [line for line in lines if line.lower().startswith(".param") and "bias_v" in line]
    assert params == [".param bias_v=0.884"]
    assert ".param fc=900e6" in lines
    includes = [line for line in lines if line.startswith(".include")]
    assert not any(line.endswith(("lirem_switch.sp", "lirem_drv.sp", "lirem_predrv.sp")) for line in includes)
    assert f".include {os.path.join(ROOT, 'ip/lirem_network.sp')}" in includes


def test_cycle_phasors_of_a_known_signal():
    # 0.3 V at 40 degrees with a second harmonic and a drifting mean, from an odd start time
    frequency = 900e6
    time = np.arange(0.37e-9, 0.37e-9 + 20 / frequency, 10e-12)
    angle = 2 * np.pi * frequency * time
    values = 0.5 + 2e6 * time + 0.3 * np.cos(angle + np.radians(40)) + 0.05 * np.cos(2 * angle + 0.2)
    cycles = model_bench.cycle_phasors(time, values, frequency)
    print(f"cycle phasors: {cycles['amplitude'][:3]} V, {cycles['phase_deg'][:3]} degrees")
    assert len(cycles["time"]) == 17
    assert cycles["amplitude"] == pytest.approx(np.full(17, 0.3), rel=1e-4)
    assert cycles["phase_deg"] == pytest.approx(np.full(17, 40.0), abs=0.01)
    assert cycles["mean"] == pytest.approx(0.5 + 2e6 * cycles["time"], abs=1e-5)

    # the sign of the phase and the size of the amplitude are kept
    swapped = model_bench.cycle_phasors(time, 0.6 * np.cos(angle - np.radians(40)), frequency)
    assert swapped["amplitude"] == pytest.approx(np.full(17, 0.6), rel=1e-4)
    assert swapped["phase_deg"] == pytest.approx(np.full(17, -40.0), abs=0.01)
    with pytest.raises(BenchError, match="fewer than two cycles"):
        model_bench.cycle_phasors(time[:350], values[:350], frequency)


def chain_record(frequency=900e6, drift=0.0, ramp=True):
    """A chain ramp as the deck writes it: hold at 0.16 V, down to zero and up to 0.3125 V at 2.5 V/us.

    The gate is 0.18 V tanh(input / 0.05 V) at 160 degrees plus 20 degrees at the top, behind the
    input's sine, about 0.88 V; drift raises its amplitude over the hold by that fraction.
    """
    hold, slope = 30e-9, 0.25 / 100e-9
    time = np.arange(0.0, hold + (0.16 + 0.3125) / slope, 10e-12)
    if ramp:
        envelope = np.where(time < hold, 0.16, np.abs(0.16 - slope * (time - hold)))
    else:
        envelope = np.full_like(time, 0.16)
    gate_amplitude = 0.18 * np.tanh(envelope / 0.05) * (1 + drift * np.clip(time / hold, 0, 1))
    phase = np.radians(160 + 20 * envelope / 0.3125)
    angle = 2 * np.pi * frequency * time
    return time, envelope * np.sin(angle), 0.88 + gate_amplitude * np.sin(angle + phase)


def test_chain_transfer_of_a_known_chain():
    time, emf, gate = chain_record()
    table = model_bench.chain_transfer(time, emf, gate, 900e6)
    inputs = table["input_v"]
    print(f"chain table: {len(inputs)} rows from {inputs[0]:.4f} to {inputs[-1]:.4f} V, drift {table['drift']}")
    assert inputs[0] == pytest.approx(0.02 * 0.3125, abs=0.004)
    assert inputs[-1] == pytest.approx(0.3125, abs=0.006)
    assert np.all(np.diff(inputs) > 0)
    assert table["gate_v"] == pytest.approx(0.18 * np.tanh(inputs / 0.05), rel=2e-3)
    assert table["phase_deg"] == pytest.approx(160 + 20 * inputs / 0.3125, abs=0.05)
    assert abs(table["drift"]["amplitude"]) < 1e-4

    # a gate still moving over the hold, a hold too short to tell, and a drive that never ramps fail
    with pytest.raises(BenchError, match="has not settled"):
        model_bench.chain_transfer(*chain_record(drift=0.02), 900e6)
    late = time > 25e-9
    with pytest.raises(BenchError, match="holds for 3 cycles"):
        model_bench.chain_transfer(time[late], emf[late], gate[late], 900e6)
    with pytest.raises(BenchError, match="does not ramp up"):
        model_bench.chain_transfer(*chain_record(ramp=False), 900e6)


def test_chain_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model_bench.measure.MeasureError, match="no such file"):
        model_bench.measure.read_columns(str(tmp_path / "model_chain.txt"), ["emf", "gate"])
    garbled = tmp_path / "model_chain.txt"
    garbled.write_text("\n".join(f"{i}e-11 0.1 {i}e-11" for i in range(40)) + "\n")
    with pytest.raises(model_bench.measure.MeasureError, match="columns"):
        model_bench.measure.read_columns(str(garbled), ["emf", "gate"])


def test_output_conductance_of_a_line():
    drain = np.arange(0.5, 2.51, 0.01)
    assert model_bench.output_conductance(drain, 0.011 + 0.005 * (drain - 1.3), 1.3) == pytest.approx(0.005, rel=1e-6)
    with pytest.raises(BenchError, match="negative"):
        model_bench.output_conductance(drain, 0.011 - 0.005 * (drain - 1.3), 1.3)
    with pytest.raises(BenchError, match="too few points"):
        model_bench.output_conductance(drain, drain, 3.0)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches/model_bench.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
