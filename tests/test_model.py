"""Lirem model tests"""

import math
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from model import linear
from model.classe import ModelError, solve_design
from model.linear import OutOfReach, Transfer
from model.loaded import band, loaded
from model.macro import flatness_db, switched, sweep
from model.params import ParamError, load

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def design_case(name):
    with open(os.path.join(CASES, "model_design.toml"), "rb") as handle:
        cases = {case["name"]: case for case in tomllib.load(handle)["case"]}
    return cases[name]


def solve_case(case):
    return solve_design(case["q"], 2 * case["duty"], case["m_on"], case["m_off"])


def params_text():
    with open(os.path.join(CASES, "model_params.toml")) as handle:
        return handle.read()


def write(tmp_path, text):
    path = tmp_path / "params.toml"
    path.write_text(text)
    return str(path)


# the five tests of the model

def test_rf_choke_power():
    case = design_case("rf_choke")
    result = solve_case(case)
    print(f"RF choke: K_P = {result['K_P']:.5f}, K_C = {result['K_C']:.5f}, K_X = {result['K_X']:.5f}")
    for name, value in case["expect"].items():
        assert result[name] == pytest.approx(value, rel=2e-3), name


def test_finite_feed_power():
    case = design_case("finite_feed")
    result = solve_case(case)
    print(f"q = 1.412: K_P = {result['K_P']:.5f}, K_C = {result['K_C']:.5f}, K_L = {result['K_L']:.5f}")
    # the solver gives 1.3632 against the published 1.365
    for name, value in case["expect"].items():
        assert result[name] == pytest.approx(value, rel=3e-3), name
    assert abs(result["K_X"]) < 0.01
    assert result["resistive_check"] == pytest.approx(1.0, abs=1e-4)


def test_finite_feed_switches_at_zero_voltage_and_slope():
    case = design_case("finite_feed")
    design = solve_case(case)

    # the same design as a circuit with a nearly ideal switch and a high loaded Q
    circuit = loaded(design, 1e4, 1e-6, 1e9, 1.0)
    print(f"turn-on at {circuit['v_switch']:.2e} V_DD, slope {circuit['slope_switch']:.2e} omega V_DD, "
          f"peak {circuit['v_peak']:.3f} V_DD")
    assert abs(circuit["v_switch"]) < 0.01
    assert abs(circuit["slope_switch"]) < 0.01
    assert circuit["v_peak"] == pytest.approx(3.647, rel=0.01)
    assert circuit["P_out"] == pytest.approx(design["K_P"], rel=0.01)

    # a switch held on for 70 % of the period turns on away from zero voltage
    late = loaded(design, 1e4, 1e-6, 1e9, 1.4)
    assert abs(late["v_switch"]) > 0.1 or abs(late["slope_switch"]) > 0.1


def test_swapped_switch_resistances_change_the_result():
    normal = solve_design(1.412, 1.0, 0.01, 1000.0)
    assert normal["eta"] == pytest.approx(0.9543, abs=1e-3)
    with pytest.raises(ModelError):
        solve_design(1.412, 1.0, 1000.0, 0.01)

    # at 35 % duty the loaded circuit swapped conducts for 65 %
    design = solve_design(1.412, 0.7, 0.01, 1000.0)
    kept = loaded(design, 5.0, 0.01, 1000.0, 0.7)
    swapped = loaded(design, 5.0, 1000.0, 0.01, 0.7)
    print(f"35 % duty: eta {100 * kept['eta']:.2f} % kept, {100 * swapped['eta']:.2f} % swapped")
    assert kept["eta"] - swapped["eta"] > 0.2


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ParamError, match="not a readable parameter file"):
        load(os.path.join(CASES, "model_params_garbled.toml"))
    result = subprocess.run([sys.executable, "-m", "model", "macro", os.path.join(CASES, "model_params_garbled.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a readable parameter file" in result.stderr


# more of the parameter file

def test_parameter_file_reads():
    params = load(os.path.join(CASES, "model_params.toml"))
    assert params["switch"]["ron_ohm"] == 0.5
    assert params["shunt"]["charge"][1][2] == pytest.approx(22e-12)


@pytest.mark.parametrize("old, new, message", [
    ("ron_ohm = 0.5\n", "", "switch.ron_ohm is missing"),
    ("duty = 0.5\n", "duty = 1.5\n", "drive.duty = 1.5 lies outside"),
    ("ron_ohm = 0.5\nroff_ohm = 1.0e7\n", "ron_ohm = 1.0e7\nroff_ohm = 0.5\n", "switch.ron_ohm = 1e\\+07 lies outside"),
    ("[band]\n", "[bands]\n", "section \\[band\\] is missing"),
    ("rise_s = 60e-12\n", "rise_s = \"fast\"\n", "drive.rise_s: 'fast' is not a finite number"),
    ("6.0, 7.0]\ncharge_c", "6.0, 5.0]\ncharge_c", "shunt.voltage_v does not increase"),
    ("fit_span_v = 0.5\n", "fit_span_v = 0.5\nfit_spam_v = 0.5\n", "unknown entries fit_spam_v"),
    ("source_ohm = 50.0\n", "source_ohm = 50.0\nfrequency_hz = 8.0e8\n", "not a readable parameter file"),
    ("[chain]\nfrequency_hz = 9.0e8", "[chain]\nfrequency_hz = 8.0e8", "chain.frequency_hz must equal linear.frequency_hz"),
    ("phase_deg = [0.0, 0.0, ", "phase_deg = [0.0, ", "differ in length"),
    ("\ngate_v = [0.05, ", "\ngate_v = [-0.05, ", "must be positive amplitudes"),
])
def test_bad_parameter_fails_and_names_it(tmp_path, old, new, message):
    text = params_text()
    assert old in text
    with pytest.raises(ParamError, match=message):
        load(write(tmp_path, text.replace(old, new)))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParamError, match="no such parameter file"):
        load(str(tmp_path / "absent.toml"))


# the macro

def test_macro_figures_from_a_parameter_file():
    params = load(os.path.join(CASES, "model_params.toml"))
    result = switched(params, 9e8)
    print(f"900 MHz: {result['pout_dbm']:.2f} dBm, {result['eff_pct']:.1f} %, peak {result['vds_peak_v']:.2f} V")
    assert 14 < result["pout_dbm"] < 20
    assert 35 < result["eff_pct"] < 80
    assert 2.5 * 1.3 < result["vds_peak_v"] < 4.0 * 1.3

    # a worse switch costs efficiency
    worse = {**params, "switch": {**params["switch"], "ron_ohm": 2.0}}
    assert switched(worse, 9e8)["eff_pct"] < result["eff_pct"] - 5

    # a slow fall costs more than a fast one
    slow = {**params, "drive": {**params["drive"], "fall_s": 200e-12}}
    assert switched(slow, 9e8)["eff_pct"] < result["eff_pct"]

    frequencies, results = sweep(params)
    assert len(results) == 5
    assert flatness_db(results) == pytest.approx(max(r["pout_dbm"] for r in results) - min(r["pout_dbm"] for r in results))


def test_flatness_takes_the_spread_in_either_order():
    assert flatness_db([{"pout_dbm": 17.0}, {"pout_dbm": 16.2}]) == pytest.approx(0.8)
    assert flatness_db([{"pout_dbm": 16.2}, {"pout_dbm": 17.0}]) == pytest.approx(0.8)


def test_model_cli_prints_the_figures():
    result = subprocess.run([sys.executable, "-m", "model", "macro", os.path.join(CASES, "model_params.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("model_eff_pct", "model_pout_dbm", "flat_db", "imd3_dbc"):
        assert f"\n{name} = " in result.stdout
    design = subprocess.run([sys.executable, "-m", "model", "design"], cwd=ROOT, capture_output=True, text=True)
    assert design.returncode == 0 and "K_P = 1.363" in design.stdout


# linear mode

def polynomial_only(params):
    """IMD3 and input a tone as the model gave them before the chain's transfer: the output stage's
    polynomial on two real tones at bins 9 and 10, the chain a constant gain."""
    coefficients, _ = linear.fit(*params["linear"]["drain"], params["linear"]["bias_v"], params["linear"]["fit_span_v"])
    factor = linear.load_factor(params, params["linear"]["frequency_hz"])
    theta = 2 * math.pi * np.arange(2048) / 2048

    def tones(amplitude):
        swing = amplitude * (np.cos(9 * theta) + np.cos(10 * theta))
        current = sum(c * swing ** (n + 1) for n, c in enumerate(coefficients))
        spectrum = 2 * np.abs(np.fft.rfft(current)) / 2048
        return spectrum[[9, 10]], spectrum[[8, 11]]

    target = 1e-3 * 10 ** (params["linear"]["target_dbm"] / 10)
    amplitude = brentq(lambda a: factor * 0.5 * float(np.sum(tones(a)[0] ** 2)) - target, 1e-6, 0.25, xtol=1e-12)
    fundamental, products = tones(amplitude)
    return 20 * math.log10(products.max() / fundamental.min()), amplitude


def test_linear_chain_gives_the_polynomial_only_answer():
    params = load(os.path.join(CASES, "model_params.toml"))
    old_imd3, gate = polynomial_only(params)
    result = linear.imd3(params)
    print(f"linear chain: {result['imd3_dbc']:.4f} dBc against {old_imd3:.4f} dBc, {result['input_dbm_per_tone']:.3f} dBm a tone")
    assert result["imd3_dbc"] == pytest.approx(old_imd3, abs=1e-4)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=1e-6)
    assert result["gate_peak_v"] == pytest.approx(2 * gate, rel=1e-6)

    # the case's chain gives 5 V of gate a volt of EMF: each tone's EMF is gate / 5, available EMF^2 / 400 ohm
    assert result["input_dbm_per_tone"] == pytest.approx(10 * math.log10((gate / 5) ** 2 / 400 / 1e-3), abs=1e-6)
    again = linear.imd3(params, Transfer.linear(5.0, 0.16))
    assert again["imd3_dbc"] == pytest.approx(result["imd3_dbc"], abs=1e-6)


def test_first_zone_of_a_cubic_two_tone():
    # i = g1 v + g3 v^3 with two tones of a: tones g1 a + 9/4 g3 a^3, products 3/4 g3 a^3
    coefficients = [0.2, 0.0, -0.5, 0.0, 0.0, 0.0]
    fundamental, products, peak = linear.two_tone(coefficients, Transfer.linear(1.0, 1.0), 0.1)
    assert fundamental == pytest.approx([0.2 * 0.1 - 9 / 4 * 0.5 * 1e-3] * 2, rel=1e-9)
    assert products == pytest.approx([3 / 4 * 0.5 * 1e-3] * 2, rel=1e-9)
    assert peak == pytest.approx(0.2)
    doubled = linear.two_tone(coefficients, Transfer.linear(2.0, 1.0), 0.1)
    assert doubled[1] == pytest.approx([3 / 4 * 0.5 * 8e-3] * 2, rel=1e-9)


def limiter(level, top=0.16, points=33):
    inputs = np.linspace(top / points, top, points)
    return Transfer(inputs, np.minimum(5 * inputs, level), np.zeros(points))


def test_hard_limiter_below_the_target_fails():
    params = load(os.path.join(CASES, "model_params.toml"))
    with pytest.raises(OutOfReach, match=r"10 dBm is out of reach: the output saturates at") as caught:
        linear.imd3(params, limiter(0.1))
    print(f"limiter at 0.1 V: {caught.value}")
    assert -3 < caught.value.reached_dbm < 0

    # a higher limit reaches further, and one above the need changes nothing
    with pytest.raises(OutOfReach) as higher:
        linear.imd3(params, limiter(0.15))
    assert higher.value.reached_dbm > caught.value.reached_dbm + 2
    assert linear.imd3(params, limiter(1.0))["imd3_dbc"] == pytest.approx(linear.imd3(params)["imd3_dbc"], abs=1e-6)

    # half a decibel below its most the limiter still solves, with far worse IMD3 than the linear chain
    lower = {**params, "linear": {**params["linear"], "target_dbm": caught.value.reached_dbm - 0.5}}
    limited, plain = linear.imd3(lower, limiter(0.1)), linear.imd3(lower)
    assert limited["pout_dbm"] == pytest.approx(caught.value.reached_dbm - 0.5, abs=1e-6)
    assert limited["imd3_dbc"] > plain["imd3_dbc"] + 30


def test_measured_range_that_ends_first_fails():
    params = load(os.path.join(CASES, "model_params.toml"))
    with pytest.raises(OutOfReach, match=r"within the top of the chain's measured input range: .* still rising") as caught:
        linear.imd3(params, Transfer.linear(5.0, 0.05))
    assert caught.value.reached_dbm < 10
    louder = {**params, "linear": {**params["linear"], "target_dbm": 14.0}}
    with pytest.raises(OutOfReach, match="the edge of the fitted span"):
        linear.imd3(louder, Transfer.linear(2.0, 2.0))


def test_transfer_in_reversed_order():
    params = load(os.path.join(CASES, "model_params.toml"))
    inputs = np.linspace(0.005, 0.16, 32)
    gates = 5 * inputs * (1 - inputs / 0.5)
    phases = 160 + 30 * inputs / 0.16
    forward = linear.imd3(params, Transfer(inputs, gates, phases))
    backward = linear.imd3(params, Transfer(inputs[::-1], gates[::-1], phases[::-1]))
    assert backward["imd3_dbc"] == pytest.approx(forward["imd3_dbc"], abs=1e-9)
    assert backward["input_dbm_per_tone"] == pytest.approx(forward["input_dbm_per_tone"], abs=1e-9)
    with pytest.raises(ModelError, match="neither rise nor fall"):
        Transfer(np.concatenate([inputs[:5], inputs[:5]]), np.ones(10), np.zeros(10))


def test_reversed_table_in_a_parameter_file_fails(tmp_path):
    text = params_text()
    table = text[text.index("[chain]"):]
    flipped = "\n".join(f"{line.split(' = ')[0]} = [{', '.join(reversed(line.split(' = ')[1].strip('[]').split(', ')))}]"
                         if line.startswith(("input_v", "gate_v", "phase_deg")) else line for line in table.splitlines())
    assert flipped != table
    with pytest.raises(ParamError, match="chain.input_v does not increase"):
        load(write(tmp_path, text.replace(table, flipped)))


def test_am_pm_enters_and_a_constant_phase_does_not():
    params = load(os.path.join(CASES, "model_params.toml"))
    inputs = np.linspace(0.005, 0.16, 32)
    gates = 5 * inputs
    flat = linear.imd3(params, Transfer(inputs, gates, np.zeros(32)))["imd3_dbc"]
    turned = linear.imd3(params, Transfer(inputs, gates, np.full(32, 123.0)))["imd3_dbc"]
    bending = linear.imd3(params, Transfer(inputs, gates, 40 * inputs / 0.16))["imd3_dbc"]
    print(f"AM-PM: {flat:.2f} dBc flat, {bending:.2f} dBc with 40 degrees over the range")
    assert turned == pytest.approx(flat, abs=1e-9)
    assert bending > flat + 3


def test_model_cli_reports_an_unreached_target(tmp_path):
    text = params_text()
    gates = [min(5 * 0.01 * (i + 1), 0.1) for i in range(16)]
    start = text.index("gate_v = [0.05")
    end = text.index("]", start) + 1
    path = write(tmp_path, text[:start] + "gate_v = [" + ", ".join(f"{g:.2f}" for g in gates) + "]" + text[end:])
    result = subprocess.run([sys.executable, "-m", "model", "macro", path], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-400:])
    assert result.returncode == 0, result.stderr
    assert "\nlinear mode not measured: 10 dBm is out of reach: the output saturates at" in result.stdout
    assert "imd3_dbc" not in result.stdout
    reached = float(result.stdout.split("lin_pout_dbm = ")[1].split()[0])
    assert -3 < reached < 0
    assert "\nmodel_eff_pct = " in result.stdout


# the solvers against known answers

def test_table_3_2_design_set():
    case = design_case("table_3_2")
    result = solve_case(case)
    for name, value in case["expect"].items():
        assert result[name] == pytest.approx(value, rel=3e-3), name


def test_network_solver_matches_time_stepping():
    """The loaded circuit at Q_0 = 2, against 150 cycles of an ODE integrator from rest."""
    design = solve_design(1.412, 1.0, 0.01, 1000.0)
    circuit = loaded(design, 2.0, 0.01, 1000.0, 1.0)
    k_l, k_c = design["K_L"], design["K_C"]
    l1, c1 = circuit["L_1"], circuit["C_1"]
    g_on, g_off = k_c / 0.01, k_c / 1000.0

    def derivative(t, x):
        v, i_l, i_1, v_1 = x
        g = g_on if t % (2 * math.pi) < math.pi else g_off
        return [(i_l - g * v - i_1) / k_c, (1 - v) / k_l, (v - v_1 - i_1) / l1, i_1 / c1]

    state = [0.0, 0.0, 0.0, 0.0]
    period = 2 * math.pi
    for cycle in range(150):
        for half in (0, 1):
            span = (cycle * period + half * math.pi, cycle * period + (half + 1) * math.pi)
            state = solve_ivp(derivative, span, state, method="LSODA", rtol=1e-9, atol=1e-12).y[:, -1]
    final = solve_ivp(derivative, (150 * period, 151 * period), state, method="LSODA", rtol=1e-9, atol=1e-12,
                      dense_output=True, max_step=period / 2000)
    grid = np.linspace(150 * period, 151 * period, 20001)
    v, i_l, i_1, _ = final.sol(grid)

    # output at the fundamental of the load current, R = 1
    fundamental = 2 * np.trapezoid(i_1 * np.exp(-1j * grid), grid) / period
    eta = 0.5 * abs(fundamental) ** 2 / (np.trapezoid(i_l, grid) / period)
    total = np.trapezoid(i_1**2, grid) / np.trapezoid(i_l, grid)
    print(f"Q_0 = 2: eta {100 * circuit['eta']:.3f} % solved, {100 * eta:.3f} % stepped, "
          f"{100 * total:.3f} % with the harmonics")
    assert circuit["eta"] == pytest.approx(eta, abs=1e-3)
    assert circuit["P_load"] / circuit["P_out"] == pytest.approx(total / eta, abs=1e-3)
    assert total - eta > 0.03


def test_table_3_2_loaded_efficiency():
    design = solve_design(1.412, 1.0, 0.01, 1000.0)
    assert loaded(design, 2.0, 0.01, 1000.0, 1.0)["eta"] == pytest.approx(0.9194, abs=2e-3)


# the design network over frequency

def test_band_at_the_design_frequency_is_the_loaded_solution():
    design = solve_design(1.412, 1.0, 0.01, 1000.0)
    circuit = loaded(design, 2.0, 0.01, 1000.0, 1.0)
    rows = band(design, 2.0, 0.01, 1000.0, 1.0, np.linspace(0.8, 1.2, 5))
    middle = rows[2]
    assert middle["w_ratio"] == pytest.approx(1.0)
    assert middle["eta_pct"] == pytest.approx(100 * circuit["eta"], abs=1e-9)
    assert middle["K_P"] == pytest.approx(circuit["P_out"], rel=1e-12)
    assert middle["v_peak"] == pytest.approx(circuit["v_peak"], rel=1e-12)
    assert rows[0]["v_peak"] > middle["v_peak"] > rows[-1]["v_peak"]


@pytest.mark.parametrize("q0, low, high", [(1.0, 0.92, 1.58), (2.0, 0.82, 1.46), (5.0, 0.86, 1.30)])
def test_band_of_80_percent_matches_table_3_5(q0, low, high):
    """The thesis' table 3.5: drain efficiency of at least 80 % from low to high omega_0, m_on = 0.005."""
    design = solve_design(1.412, 1.0, 0.005, 1000.0)
    edges = band(design, q0, 0.005, 1000.0, 1.0, [low - 0.02, low, high, high + 0.02])
    print(f"Q_0 = {q0:g}: " + ", ".join(f"{row['w_ratio']:.2f} {row['eta_pct']:.1f} %" for row in edges))
    assert [row["eta_pct"] >= 80 for row in edges] == [False, True, True, False]


def test_design_band_prints_one_line_a_point():
    result = subprocess.run([sys.executable, "-m", "model", "design", "--m-on", "0.01", "--m-off", "1000", "--q0", "2",
                             "--band", "0.9:1.1:3"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    header = lines.index(next(line for line in lines if line.split() == ["w_ratio", "eta_pct", "K_P", "v_peak"]))
    rows = [[float(field) for field in line.split()] for line in lines[header + 1:]]
    assert [row[0] for row in rows] == [0.9, 1.0, 1.1]
    assert rows[1][1] == pytest.approx(91.94, abs=0.01)


@pytest.mark.parametrize("given, message", [
    ("1.2:0.8:5", "LOW below HIGH"),
    ("0.8:1.2:1", "POINTS must be 2 or more"),
    ("0.8:1.2:x", "not LOW:HIGH:POINTS with numbers"),
    ("0.8:1.2", "is not LOW:HIGH:POINTS"),
    ("0:1.2:5", "must be positive"),
])
def test_design_band_refuses_a_bad_range(given, message):
    result = subprocess.run([sys.executable, "-m", "model", "design", "--m-on", "0.01", "--q0", "2", "--band", given],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "w_ratio" not in result.stdout


def test_design_band_needs_a_loaded_q():
    result = subprocess.run([sys.executable, "-m", "model", "design", "--m-on", "0.01", "--band", "0.8:1.2:5"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "needs --q0" in result.stderr
