"""Two-tone measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tune"))
import twotone  # noqa: E402
from twotone import TwoToneError  # noqa: E402

LOW, HIGH = 897.5e6, 902.5e6


def record(low=0.5, high=0.45, lower=0.01, upper=0.02, span=400e-9, start=600e-9, step=10e-12, growth=0.0):
    """Two tones and their third-order products in volts, with a second harmonic and a DC offset;
    growth raises the whole output linearly by that fraction over the record."""
    time = start + np.arange(int(round(span / step)) + 1) * step
    voltage = (low * np.sin(2 * math.pi * LOW * time) + high * np.sin(2 * math.pi * HIGH * time + 0.3)
               + lower * np.cos(2 * math.pi * (2 * LOW - HIGH) * time) + upper * np.sin(2 * math.pi * (2 * HIGH - LOW) * time + 1)
               + 0.1 * np.sin(2 * math.pi * 2 * LOW * time))
    return time, (voltage + 0.02) * (1 + growth * (time - start) / span)


def dbm(volts):
    return 10 * math.log10(volts**2 / 100 / 1e-3)


def test_two_tones_with_known_products():
    figures = twotone.two_tone_figures(*record(), LOW, HIGH)
    print(figures)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10((0.5**2 + 0.45**2) / 100 / 1e-3), abs=1e-3)
    assert figures["low_dbm"] == pytest.approx(dbm(0.5), abs=1e-3)
    assert figures["high_dbm"] == pytest.approx(dbm(0.45), abs=1e-3)
    assert figures["im3_lower_dbc"] == pytest.approx(20 * math.log10(0.01 / 0.5), abs=1e-3)
    assert figures["im3_upper_dbc"] == pytest.approx(20 * math.log10(0.02 / 0.45), abs=1e-3)
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(0.02 / 0.45), abs=1e-3)
    assert abs(figures["settle_db"]) < 0.01

    # the worse product is picked with the products swapped, and against the weaker tone
    swapped = twotone.two_tone_figures(*record(lower=0.02, upper=0.01), LOW, HIGH)
    assert swapped["im3_lower_dbc"] == pytest.approx(20 * math.log10(0.02 / 0.5), abs=1e-3)
    assert swapped["imd3_dbc"] == pytest.approx(20 * math.log10(0.02 / 0.45), abs=1e-3)
    louder = twotone.two_tone_figures(*record(low=0.45, high=0.5, lower=0.02, upper=0.01), LOW, HIGH)
    assert louder["imd3_dbc"] == pytest.approx(20 * math.log10(0.02 / 0.45), abs=1e-3)

    # output still growing shows in the settling figure
    growing = twotone.two_tone_figures(*record(growth=0.02), LOW, HIGH)
    assert growing["settle_db"] == pytest.approx(20 * math.log10(1.015 / 1.005), abs=0.01)


def test_window_must_hold_whole_cycles_and_two_beats():
    with pytest.raises(TwoToneError, match="shorter than two beats"):
        twotone.two_tone_figures(*record(span=200e-9), LOW, HIGH)
    with pytest.raises(TwoToneError, match="not a whole number"):
        twotone.two_tone_figures(*record(span=500e-9), LOW, HIGH)
    with pytest.raises(TwoToneError, match="two rising frequencies"):
        twotone.two_tone_figures(*record(), HIGH, LOW)
    with pytest.raises(TwoToneError, match="one of them is missing"):
        twotone.two_tone_figures(*record(low=0.0), LOW, HIGH)


def test_missing_or_garbled_window_fails(tmp_path):
    with pytest.raises(twotone.measure.MeasureError, match="no such file"):
        twotone.read_window(str(tmp_path / "twotone_window.txt"))
    time, voltage = record()
    path = tmp_path / "twotone_window.txt"
    rows = [f"{t:.8e} {LOW:.8e} {t:.8e} {HIGH:.8e} {t:.8e} {v:.8e}" for t, v in zip(time, voltage)]
    path.write_text("\n".join(rows) + "\n")
    found = twotone.read_window(str(path))
    assert found[2:] == (LOW, HIGH)
    path.write_text("\n".join(row.rsplit(" ", 2)[0] for row in rows) + "\n")
    with pytest.raises(twotone.measure.MeasureError, match="columns"):
        twotone.read_window(str(path))
    path.write_text("\n".join(rows[:200] + [row.replace(f"{HIGH:.8e}", "9.1e+08") for row in rows[200:]]) + "\n")
    with pytest.raises(TwoToneError, match="not one positive value"):
        twotone.read_window(str(path))


def test_post_step_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert twotone.main(["measure"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_search_steps():
    # first step decibel for decibel, then along the measured slope, within the largest step
    assert twotone.next_level([(-20.0, {"pout_dbm": 5.0})]) == (pytest.approx(-15.0), "")
    assert twotone.next_level([(-20.0, {"pout_dbm": -5.0})]) == (pytest.approx(-12.0), "")
    runs = [(-20.0, {"pout_dbm": 5.0}), (-15.0, {"pout_dbm": 7.5})]
    assert twotone.next_level(runs) == (pytest.approx(-15.0 + 2.5 / 0.5), "")

    # stop when close, saturated, out of runs or at the top input, and say why
    assert twotone.next_level([(-20.0, {"pout_dbm": 9.95})]) == (None, "the output is within 0.1 dB of 10 dBm")
    level, why = twotone.next_level([(-20.0, {"pout_dbm": 5.0}), (-15.0, {"pout_dbm": 5.3})])
    assert level is None and why.startswith("the output saturates: it rose 0.30 dB over the last 5.00 dB")
    runs = [(level, {"pout_dbm": 5.0 + 0.5 * index}) for index, level in enumerate((-20, -18, -16, -14))]
    assert twotone.next_level(runs) == (None, "the 4 runs are used up")
    level, why = twotone.next_level([(-20.0, {"pout_dbm": 5.0}), (twotone.TOP_DBM, {"pout_dbm": 8.0})])
    assert level is None and "at its top" in why
    assert twotone.emf_for(-20.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-5))
