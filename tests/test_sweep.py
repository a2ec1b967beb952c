"""Model sweep tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model.classe import ModelError
from model.macro import network_values, series_impedance, settled_rloss, switched
from model.network import Waveforms
from model.params import ParamError, load
from model.stage import drive_at, shunt_table, stage_at
from model import sweep

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(CASES, "model_params.toml")


def corner_file(tmp_path, corner, replace=()):
    with open(PARAMS) as handle:
        text = handle.read().replace('corner = "tt"', f'corner = "{corner}"')
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"model_params_{corner}.toml"
    path.write_text(text)
    return str(path)


def run_model(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True, text=True)


# output power at the fundamental

def test_fundamental_of_a_known_wave():
    period = 2e-9
    times = [np.linspace(0.0, 0.7e-9, 300), np.linspace(0.7e-9, period, 500)]
    omega = 2 * math.pi / period
    values = [0.5 + 3 * np.cos(omega * t) + np.cos(2 * omega * t) for t in times]
    waves = Waveforms(None, times, [], [], period)
    assert abs(waves.fundamental(values)) == pytest.approx(3.0, rel=1e-4)


# the switch stage at another width

def test_width_scales_ron_charge_edges_and_drive():
    params = load(PARAMS)
    double = drive_at(params, 14000)
    print({key: f"{value:.5g}" for key, value in double.items()})

    # Cc doubles with the width, so the gate levels stay and R_on halves
    assert double["cc_units"] == 66
    assert double["coupling"] == pytest.approx(60.06 / 71.06, rel=1e-6)
    assert double["gate_high_v"] == pytest.approx(1.6, abs=1e-9)
    assert double["ron_ohm"] == pytest.approx(0.25, rel=1e-9)

    # the series load doubles, so do the edges; the threshold sits at 0.45 / 1.3 of the swing
    assert double["rise_s"] == pytest.approx(120e-12, rel=1e-9)
    assert double["fall_s"] == pytest.approx(180e-12, rel=1e-9)
    assert double["duty"] == pytest.approx(0.5 + 0.9e9 * (90e-12 - 0.45 / 0.85 * 60e-12), rel=1e-6)

    # the added load's charge over DRV's 1.3 V / 0.8452 swing, from 1.8 V, at 900 MHz
    load_f = 60.06e-12 * 11e-12 / 71.06e-12
    power = double["drive_energy_j"] * 0.9e9
    assert power == pytest.approx(0.085 + load_f * (1.3 / (60.06 / 71.06)) * 1.8 * 0.9e9, rel=1e-6)


def test_coupling_ratio_moves_the_gate_level():
    params = load(PARAMS)
    params = {**params, "drive": {**params["drive"], "cc_units": 1}}

    # 10500 um takes round(1.5) = 2 units: the coupling ratio rises from 1.82 / 12.82 to 3.64 / 20.14
    wider = drive_at(params, 10500)
    ratio = (3.64 / 20.14) / (1.82 / 12.82)
    assert wider["gate_high_v"] == pytest.approx(0.95 + 0.65 * ratio, rel=1e-9)
    assert wider["ron_ohm"] == pytest.approx(0.5 * 7000 / 10500 * 0.85 / (0.95 + 0.65 * ratio - 0.75), rel=1e-9)


def test_shunt_follows_width_and_units():
    params = load(PARAMS)

    # the table at 3 V holds 31 pC: 6.1 pF of MIM and wiring, so 12.7 pC of the switch's own
    volts, charges = shunt_table(params, 14000, 0)
    assert np.interp(3.0, volts, charges) == pytest.approx(2 * 12.7e-12 + 2 * 2.46e-12 * 3, rel=1e-9)
    volts, charges = shunt_table(params, 7000, 3)
    assert np.interp(3.0, volts, charges) == pytest.approx(31e-12 + 1.82e-12 * 3, rel=1e-9)
    with pytest.raises(ModelError, match="whole number"):
        shunt_table(params, 7000, 1.5)


def test_stage_at_the_file_width_is_the_file():
    params = load(PARAMS)
    same = stage_at(params)
    for section, key in (("switch", "ron_ohm"), ("drive", "duty"), ("drive", "rise_s"), ("drive", "fall_s"),
                         ("drive", "pdrv_w")):
        assert same[section][key] == pytest.approx(params[section][key], rel=1e-12), key
    assert np.allclose(same["shunt"]["charge"][1], params["shunt"]["charge"][1], rtol=1e-12, atol=1e-24)


def test_gate_that_no_longer_crosses_the_threshold_fails():
    params = load(PARAMS)
    params = {**params, "drive": {**params["drive"], "cc_units": 1}, "switch": {**params["switch"], "threshold_v": 1.5}}
    with pytest.raises(ModelError, match="no longer crosses"):
        drive_at(params, 9000)


# the network

def test_settled_rloss_equals_the_losses_it_sizes_for():
    params = load(PARAMS)
    network = {**params["network"], "qloaded": 2.0, "rmatch_ohm": 12.5}
    rloss = settled_rloss(network)

    # closed form: the resonator's C0 and L losses are 2 qloaded (rmatch + rloss) / qpass, plus the
    # series L-match inductor's and the match capacitor's share
    omega = 2 * math.pi * 870e6
    qmatch = math.sqrt(50 / 12.5 - 1)
    cm = qmatch / (omega * 50)
    match = 1 / (1 / 50 + 1 / (1 / (omega * cm * 20) + 1 / (1j * omega * cm)))
    closed = (2 * 2.0 * 12.5 + qmatch * 12.5 + 20 * (match.real - 12.5)) / (20 - 2 * 2.0)
    print(f"rloss {rloss:.4f} ohm, closed form {closed:.4f} ohm")
    assert rloss == pytest.approx(closed, rel=1e-6)
    values = network_values({**network, "rloss_ohm": rloss})
    assert series_impedance(values, 870e6).real == pytest.approx(12.5 + rloss, rel=1e-9)

    # a lower loaded Q holds less series inductance, so less loss
    assert settled_rloss({**network, "qloaded": 0.7}) < rloss - 2


def test_figures_count_pae_from_every_rail():
    params = stage_at(load(PARAMS))
    found = sweep.figures(params, 915e6)
    result = switched(params, 915e6)
    dc = result["pdc_w"] + 0.085 * 915 / 900 + 1.1e-4
    assert found["pae_pct"] == pytest.approx(100 * (result["pout_w"] - 1e-3) / dc, rel=1e-9)
    assert found["ratio"] == pytest.approx(series_impedance(network_values(params["network"]), 915e6).real / 0.554,
                                           rel=1e-9)
    assert found["peak_1v4_v"] > found["peak_v"] * 1.3 / 1.4 * 1.02


def test_anchor_compares_the_file_point_with_its_transistor_run(tmp_path):
    params = load(PARAMS)
    found = sweep.anchor(params)
    model = sweep.figures(stage_at(params), 900e6)
    assert found["pout_db"] == pytest.approx(model["pout_dbm"] - 17.2, rel=1e-9)
    assert found["pae_pts"] == pytest.approx(model["pae_pct"] - 28.0, rel=1e-9)
    assert "transistors 17.20 dBm, 49.2 %, PAE 28.0 %" in found["text"]
    with pytest.raises(ParamError, match="transistor.pae_pct is missing"):
        load(corner_file(tmp_path, "tt", [("pae_pct = 28.0\n", "")]))


# picking the worst and the best

def test_worst_takes_either_order_and_unsolved_points():
    assert sweep.worst([16.1, 16.5], min) == 16.1
    assert sweep.worst([16.5, 16.1], min) == 16.1
    assert sweep.worst([5.1, 5.4], max) == 5.4
    assert sweep.worst([5.4, 5.1], max) == 5.4
    assert sweep.worst([5.4, None], max) is None
    with pytest.raises(ModelError):
        sweep.worst([], min)


def passing(**changes):
    entry = {"pout_dbm": 16.5, "pae_pct": 31.0, "ratio": 15.0, "peak_1v4_v": 5.0}
    entry.update(changes)
    return entry


@pytest.mark.parametrize("where", [("slow_hot", 868e6), ("slow_hot", 915e6), ("slow_cold", 868e6), ("slow_cold", 915e6)])
def test_verdict_misses_at_any_slow_point(where):
    corners = {"slow_hot": None, "slow_cold": None, "fast_cold": None}
    frequencies = [868e6, 915e6]
    results = {(0, corner, frequency): passing() for corner in corners for frequency in frequencies}
    assert sweep.verdict(results, 0, corners, frequencies) == (True, "meets")
    results[(0, *where)] = passing(pae_pct=29.9)
    assert sweep.verdict(results, 0, corners, frequencies) == (False, "misses pae_pct")
    results[(0, *where)] = {"error": "no output power"}
    met, text = sweep.verdict(results, 0, corners, frequencies)
    assert not met and "pout_dbm" in text


def test_verdict_less_the_gap_takes_each_corner_own_gap():
    corners = {"slow_hot": None, "slow_cold": None, "fast_cold": None}
    frequencies = [868e6, 915e6]
    results = {(0, corner, frequency): passing() for corner in corners for frequency in frequencies}
    for frequency in frequencies:
        results[(0, "slow_cold", frequency)] = passing(pout_dbm=16.9)

    # slow_hot has 0.2 dB over 16.3 dBm and slow_cold 0.6 dB, so only one order of the gaps passes
    for hot, cold, met in ((0.15, 0.55, True), (0.55, 0.15, False)):
        offsets = {"slow_hot": {"pout_dbm": hot, "pae_pct": 0.0}, "slow_cold": {"pout_dbm": cold, "pae_pct": 0.0}}
        assert sweep.verdict(results, 0, corners, frequencies, offsets)[0] is met, (hot, cold)
    offsets = {"slow_hot": {"pout_dbm": 0.0, "pae_pct": 1.1}}
    assert sweep.verdict(results, 0, corners, frequencies, offsets) == (False, "misses pae_pct")


@pytest.mark.parametrize("frequency", [868e6, 915e6])
def test_verdict_takes_the_fast_cold_peak_at_either_frequency(frequency):
    corners = {"slow_hot": None, "slow_cold": None, "fast_cold": None}
    results = {(0, corner, f): passing() for corner in corners for f in (868e6, 915e6)}
    results[(0, "fast_cold", frequency)] = passing(peak_1v4_v=5.31)
    assert sweep.verdict(results, 0, corners, [868e6, 915e6]) == (False, "misses peak_1v4_v")

    # a slow corner's peak is not judged
    results[(0, "fast_cold", frequency)] = passing()
    results[(0, "slow_cold", frequency)] = passing(peak_1v4_v=6.0)
    assert sweep.verdict(results, 0, corners, [868e6, 915e6])[0]


def test_verdict_without_a_corner_is_not_judged():
    results = {(0, corner, f): passing() for corner in ("slow_hot", "fast_cold") for f in (868e6, 915e6)}
    met, text = sweep.verdict(results, 0, {"slow_hot": None, "fast_cold": None}, [868e6, 915e6])
    assert met is None and "slow_cold" in text


def test_ranking_and_best_in_either_order():
    for order in ((0, 1), (1, 0)):
        results = {}
        for index, pae in zip(order, (32.0, 28.0)):
            for corner in ("slow_hot", "slow_cold"):
                for frequency in (868e6, 915e6):
                    results[(index, corner, frequency)] = {"pae_pct": pae, "pout_dbm": 40 - pae}
        # the worse of the two slow corners ranks a point
        results[(order[0], "slow_cold", 915e6)]["pae_pct"] = 27.0
        assert sweep.ranked(results, 2) == [order[1], order[0]]
        assert sweep.best_at(results, "slow_hot", 915e6, "pae_pct") == order[0]
        assert sweep.best_at(results, "slow_hot", 915e6, "pout_dbm") == order[1]


# the command

def test_sweep_prints_every_point_and_writes_the_table(tmp_path):
    hot = corner_file(tmp_path, "slow_hot", [("vpa_v = 1.3", "vpa_v = 1.2"), ("ron_ohm = 0.5\n", "ron_ohm = 0.95\n")])
    table = tmp_path / "sweep.md"
    result = run_model("sweep", PARAMS, hot, "--qloaded", "0.7,2", "--units", "1", "--freq", "915",
                       "--table", str(table))
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith(("tt ", "slow_hot "))]
    assert len(rows) == 2 * 2
    assert {row[0] for row in rows} == {"tt", "slow_hot"}
    assert "width check (slow_hot, 915 MHz, 7000 to 9100 um): model" in result.stdout
    text = table.read_text().splitlines()
    assert text[0] == "# Class-E model sweep"
    assert text[2].startswith("Generated by `python3 -m model sweep ") and PARAMS in text[2] and hot in text[2]
    assert sum(line.startswith("| 0.7 ") or line.startswith("| 2 ") for line in text) == 2
    assert all(line.endswith("| not judged | not judged |") for line in text if line.startswith(("| 0.7 ", "| 2 ")))


def test_width_check_needs_the_recorded_width(tmp_path):
    hot = load(corner_file(tmp_path, "slow_hot", [("width_um = 7000.0", "width_um = 9100.0")]))
    check = sweep.width_check(hot)
    assert not check["held"] and "width: step on transistors only" in check["text"]
    assert sweep.width_check(load(PARAMS)) is None


@pytest.mark.parametrize("args, message", [
    (["--qloaded", "0.7,x"], "'x' in '0.7,x' is not a number"),
    (["--units", "1.5"], "unit counts must be whole numbers"),
    (["--rmatch", "12,nan"], "is not finite"),
    (["--width", "7000,0"], "every value must be positive"),
])
def test_sweep_refuses_a_garbled_list(args, message):
    result = run_model("sweep", PARAMS, *args)
    assert result.returncode == 2
    assert message in result.stderr


def test_sweep_refuses_a_missing_or_old_file(tmp_path):
    result = run_model("sweep", str(tmp_path / "absent.toml"))
    assert result.returncode == 1 and "no such parameter file" in result.stderr

    # a file from the bench before the drive entries
    old = corner_file(tmp_path, "slow_hot", [("pdrv_w = 0.085\n", "")])
    result = run_model("sweep", old)
    assert result.returncode == 1 and "drive.pdrv_w is missing" in result.stderr
    with pytest.raises(ParamError, match="corner is missing"):
        load(corner_file(tmp_path, "tt", [('corner = "tt"\n', "")]))

    # two files for one corner
    result = run_model("sweep", PARAMS, PARAMS)
    assert result.returncode == 1 and "two parameter files for corner tt" in result.stderr


def test_unsolvable_point_is_reported_not_dropped(tmp_path):
    result = run_model("sweep", PARAMS, "--qloaded", "11", "--freq", "915")
    assert result.returncode == 0, result.stderr
    assert "unsolved: qloaded 11 needs qpass above 22" in result.stdout
    result = run_model("sweep", PARAMS, "--rmatch", "60", "--freq", "915")
    assert result.returncode == 0, result.stderr
    assert "unsolved: an L-match cannot bring 50 ohm down to 60 ohm" in result.stdout
