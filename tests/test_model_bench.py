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
    assert found == pytest.approx({"f0_hz": 870e6, "qpass": 20, "qloaded": 2, "rloss_ohm": 4.5, "rmatch_ohm": 12.5,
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


def test_efficiency_error_either_side():
    assert model_bench.efficiency_error(51.0, 49.0) == pytest.approx(2.0)
    assert model_bench.efficiency_error(49.0, 51.0) == pytest.approx(2.0)


def test_written_parameters_load(tmp_path):
    params = load(os.path.join(CASES, "model_params.toml"))
    sections = {}
    for section, entries in params.items():
        sections[section] = {}
        for key, value in entries.items():
            if isinstance(value, tuple):
                names = {"charge": ("voltage_v", "charge_c"), "drain": ("gate_v", "drain_a")}[key]
                sections[section][names[0]], sections[section][names[1]] = value
            else:
                sections[section][key] = value
    path = str(tmp_path / "written.toml")
    model_bench.write_params(path, sections)
    again = load(path)
    assert again["switch"]["ron_ohm"] == params["switch"]["ron_ohm"]
    assert np.allclose(again["linear"]["drain"][1], params["linear"]["drain"][1])
    assert not math.isnan(again["band"]["points"])


def test_prepared_deck_takes_the_given_parameter(tmp_path):
    deck = model_bench.prepare("benches/model_switch.sp", str(tmp_path), "/corner/header.spice", "/corner/cells.spice",
                               [("bias_v", 0.884)])
    with open(deck) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("* Lirem")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    params = [line for line in lines if line.lower().startswith(".param") and "bias_v" in line]
    assert params == [".param bias_v=0.884"]
    includes = [line for line in lines if line.startswith(".include")]
    assert not any(line.endswith(("lirem_switch.sp", "lirem_drv.sp", "lirem_predrv.sp")) for line in includes)
    assert f".include {os.path.join(ROOT, 'ip/lirem_network.sp')}" in includes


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
