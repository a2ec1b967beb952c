"""Class-E point sweep tests"""

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tune"))
import sweep  # noqa: E402

POINT = {"fingers": 280, "cc": 33, "units": 2, "shift": 85, "qloaded": 0.5, "rmatch": 13.5, "ldc": 2.3e-9, "f0": 870e6}


def branch_resistance(qloaded, rmatch, rloss, f0):
    """Real part of lirem_network's series branch into the 50 ohm load at f0, from its .param lines."""
    w0 = 2 * math.pi * f0
    qmatch = math.sqrt(50 / rmatch - 1)
    cm, lmatch = qmatch / (w0 * 50), qmatch * rmatch / w0
    lres = qloaded * (rmatch + rloss) / w0
    c0 = 1 / (w0 * w0 * lres)
    lser = lres + lmatch
    arm = 1 / (1j * w0 * cm) + 1 / (w0 * cm * 20)
    series = 1 / (1j * w0 * c0) + 1 / (w0 * c0 * 20) + 1j * w0 * lser + w0 * lser / 20
    return (series + 1 / (1 / arm + 1 / 50)).real


@pytest.mark.parametrize("qloaded, rmatch", [(0.5, 13.5), (2.0, 12.5)])
def test_rloss_is_the_branch_loss(qloaded, rmatch):
    rloss = sweep.rloss_for(qloaded, rmatch, 870e6)
    print(f"qloaded {qloaded}, rmatch {rmatch}: rloss {rloss:.4f} ohm")
    assert branch_resistance(qloaded, rmatch, rloss, 870e6) == pytest.approx(rmatch + rloss, rel=1e-6)

    # a higher loaded Q stores more reactance, so loses more
    assert sweep.rloss_for(2.0, rmatch, 870e6) > sweep.rloss_for(0.5, rmatch, 870e6) + 1.0


def test_figures_of_one_run():
    text = ("sweep output\n"
            "sw slow_hot f0=870000000.0 fc=915000000.0 vpa=1.2: pout_dbm=16.39, pae_pct=30.66, vds_peak_v=3.091\n"
            "sw tt f0=870000000.0 fc=915000000.0 vpa=1.3: pout_dbm=17.9, pae_pct=33.1, vds_peak_v=3.5\n")
    figures = sweep.parse_figures(text, "sw", "slow_hot")
    assert figures == {"pout_dbm": 16.39, "pae_pct": 30.66, "vds_peak_v": 3.091}
    assert sweep.parse_figures(text, "sw", "tt")["pout_dbm"] == 17.9


@pytest.mark.parametrize("text", [
    "",
    "ron slow_hot f0=870000000.0 vpa=1.2: ngspice: Error: indexing a scalar (rload)\n",
    "sw slow_hot vpa=1.2: pout_dbm=16.39, pae_pct=nan\n",
    "sw slow_hot vpa=1.2: pout_dbm=16.39\nsw slow_hot vpa=1.2: pout_dbm=16.41\n",
])
def test_a_run_without_one_readable_line_fails(text):
    assert sweep.parse_figures(text, "sw", "slow_hot") == {}


def test_judge_names_each_miss():
    good = {("sw", "slow_hot", 915e6): {"pout_dbm": 16.4, "pae_pct": 30.6},
            ("sw", "slow_hot", 868e6): {"pout_dbm": 16.6, "pae_pct": 31.7},
            ("sw", "slow_cold", 915e6): {"pout_dbm": 17.1, "pae_pct": 35.0},
            ("sw", "fast_cold", 868e6): {"vds_peak_v": 4.48},
            ("ron", "slow_hot", 0): {"ratio": 14.9},
            ("restart", "tt", 868e6): {"vds_peak_v": 4.65},
            ("restart", "fast_cold", 868e6): {"vds_peak_v": 4.71}}
    assert sweep.judge(good) == []

    # one bound missed at a time, on either side of its aim
    low_pout = {**good, ("sw", "slow_hot", 868e6): {"pout_dbm": 16.2, "pae_pct": 31.7}}
    assert sweep.judge(low_pout) == ["pout_dbm slow_hot 868"]
    high_restart = {**good, ("restart", "fast_cold", 868e6): {"vds_peak_v": 5.45}}
    assert sweep.judge(high_restart) == ["restart fast_cold"]
    failed = {**good, ("ron", "slow_hot", 0): {}}
    assert sweep.judge(failed) == ["ratio"]


def test_scaled_switch_follows_the_finger_count(tmp_path, monkeypatch):
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (tmp_path / "build" / "tune").mkdir()
    (tmp_path / "ip").mkdir()
    (extracted / "lirem_switch.merged.spice").write_text(
        ".subckt lirem_switch VSS DRV VG IREP VREP DRAIN\n"
        "Cw2 DRAIN VSS 2.4e-12\n"
        "Cw6 DRV gate 2.9e-12\n"
        "Cw9 IREP vrep_int 2e-15\n"
        "X0 DRAIN gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7000 l=0.5 nf=280 ad=1015 pd=7081.2 as=1022.25 ps=7131.78\n"
        "X10 DRV gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33\n"
        "X273 DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2\n"
        ".ends lirem_switch\n")
    (tmp_path / "ip" / "lirem_switch.sp").write_text((ROOT / "ip" / "lirem_switch.sp").read_text())
    monkeypatch.setattr(sweep, "ROOT", tmp_path)

    sweep.scaled_switch({**POINT, "fingers": 560, "cc": 66, "units": 0})
    text = (tmp_path / "build" / "tune" / "switch_f560_c66_s0_r85.spice").read_text()
    print(text)
    assert "w=14000 l=0.5 nf=560 ad=2030" in text
    assert "Cw2 DRAIN VSS 4.8e-12" in text
    assert "Cw6 DRV gate 5.8e-12" in text
    assert "Cw9 IREP vrep_int 2e-15" in text
    assert "m=66" in text
    assert "X273" not in text
    schematic = (tmp_path / "build" / "tune" / "switch_f560_c66_s0_r85.sch.spice").read_text()
    assert "w=14000 l=0.5 nf=560" in schematic and "xcshunt" not in schematic
