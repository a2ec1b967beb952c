"""Crossing table parser tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tune"))
import crossings  # noqa: E402

LOG = (Path(__file__).resolve().parent / "cases" / "crossings_sim.log").read_text()
OFF_ROW = {"name": "off_current", "figure": "off.ioff_ua", "max": 10, "unit": "uA"}
VDS_ROW = {"name": "sw_vds_peak", "figure": "sw.vds_peak_v", "max": 5.5, "unit": "V",
           "at": {"fc": [868e6, 915e6], "vpa": 1.4}}


def test_known_figure_line():
    figures = crossings.parse_figures(LOG, "off", "fast_hot_low")
    assert figures["ioff_ua"] == pytest.approx(116.35)
    assert figures["idrv_sw"] == pytest.approx(-1.1605e-4)
    assert len(figures) == 9


def test_range_kept_apart_from_figures():
    figures = crossings.parse_figures(LOG, "drv_edge", "fast_hot_low")
    assert figures["rise_low"] == pytest.approx((2.8605e-7, 2.9383e-7))
    assert crossings.figure_of(figures, "drv_fall_ps") == pytest.approx(101.41)
    with pytest.raises(crossings.CrossingError):
        crossings.figure_of(figures, "rise_low")


def test_figure_line_with_operating_point():
    figures = crossings.parse_figures(LOG, "sw", "fast_hot_low")
    assert figures["pout_dbm"] == pytest.approx(15.977)
    assert figures["vds_peak_v"] == pytest.approx(3.522)


def test_verdicts_on_both_bounds_and_points():
    verdicts = crossings.parse_verdicts(LOG, "fast_hot_low")
    assert verdicts["off_current"][0] == "missed on the schematic"
    assert verdicts["mirror_vg_sw"] == ("missed", "0.8243169 V (at least 0.85, at most 1)")
    assert verdicts["mirror_vg_lin"][0] == "met"
    assert verdicts["sw_pss"][0] == "met on the schematic"
    assert crossings.parse_verdicts(LOG, "fast_cold") == {}


def test_row_signoff_could_not_judge():
    line = ("row off_current, not measured: ioff_ua is 0.0012731 against at most 10 uA, so it seems not to be "
            "printed in uA; if it is right, give the [[bench]] as_printed = [\"ioff_ua\"]")
    verdicts = crossings.parse_verdicts(LOG.replace(LOG.splitlines()[1], line), "fast_hot_low")
    assert verdicts["off_current"][0] == "not measured"
    figures = crossings.parse_figures(LOG, "off", "fast_hot_low")
    status, text = crossings.judge_cell(OFF_ROW, "fast_hot_low", figures, verdicts, {}, None)
    assert status == "failed" and "not measured" in text


def test_garbled_figure_fails():
    garbled = LOG.replace("ioff_ua=116.35", "ioff_ua=11b.35")
    with pytest.raises(crossings.CrossingError, match="unreadable"):
        crossings.parse_figures(garbled, "off", "fast_hot_low")
    cut = LOG.replace("ioff_lin_ua=116.35, ", "ioff_lin_ua=, ")
    with pytest.raises(crossings.CrossingError, match="unreadable"):
        crossings.parse_figures(cut, "off", "fast_hot_low")


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.parse_figures(LOG, "ref", "fast_hot_low")
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.parse_figures(LOG, "off", "slow_hot_low_rc")
    figures = crossings.parse_figures(LOG.replace(", ioff_ua=116.35", ""), "off", "fast_hot_low")
    with pytest.raises(crossings.CrossingError, match="no figure ioff_ua"):
        crossings.figure_of(figures, "ioff_ua")


def test_repeated_figure_line_fails():
    first = LOG.splitlines()[0]
    with pytest.raises(crossings.CrossingError, match="2 figure lines"):
        crossings.parse_figures(LOG + first + "\n", "off", "fast_hot_low")


def test_cells_mark_missed_met_and_failed():
    figures = crossings.parse_figures(LOG, "off", "fast_hot_low")
    verdicts = crossings.parse_verdicts(LOG, "fast_hot_low")
    assert crossings.judge_cell(OFF_ROW, "fast_hot_low", figures, verdicts, {}, None) == ("missed", "116.3 uA, **missed**")
    assert crossings.judge_cell(OFF_ROW, "fast_hot_low", figures, {}, {}, None)[0] == "failed"
    assert crossings.judge_cell(OFF_ROW, "fast_hot_low", {}, verdicts, {}, None)[0] == "failed"
    assert crossings.judge_cell(OFF_ROW, "fast_hot_low", figures, verdicts, {}, "ngspice error")[0] == "failed"
    met = {"off_current": ("met on the schematic", "1.2 uA (at most 10)")}
    assert crossings.judge_cell(OFF_ROW, "fast_hot_low", figures, met, {}, None)[0] == "met"
    other = {"off_current": ("failed", "no figure")}
    assert crossings.judge_cell(OFF_ROW, "fast_hot_low", figures, other, {}, None)[0] == "failed"


def test_row_at_another_supply_not_judged():
    figures = crossings.parse_figures(LOG, "sw", "fast_hot_low")
    verdicts = crossings.parse_verdicts(LOG, "fast_hot_low")
    status, text = crossings.judge_cell(VDS_ROW, "fast_hot_low", figures, verdicts, {"fc": 915e6, "vpa": 1.2}, None)
    assert status == "not judged" and "vpa = 1.4" in text
    assert crossings.judge_cell(VDS_ROW, "fast_hot_low", figures, verdicts, {"fc": 915e6, "vpa": 1.4}, None)[0] == "met"


def test_limits_read_through_includes():
    rows = {row["name"]: row for row in crossings.rows_of("signoff/lirem.toml", "sw")}
    assert rows["sw_pout"]["file"] == "signoff/lirem.limits.toml"
    assert crossings.limit_text(rows["sw_pout"]) == "at least 16 dBm"
    assert crossings.limit_text(rows["sw_vds_peak"]) == "at most 5.5 V"
    mirror = {row["name"]: row for row in crossings.rows_of("signoff/lirem_mirror.toml", "mirror_vg")}
    assert crossings.limit_text(mirror["mirror_vg_sw"]) == "0.85 to 1 V"
    with pytest.raises(crossings.CrossingError):
        crossings.rows_of("signoff/lirem.toml", "nobench")


def test_row_set_at_typical_not_judged():
    figures = crossings.parse_figures(LOG, "sw", "fast_hot_low")
    row = {"name": "sw_pout", "figure": "sw.pout_dbm", "min": 16, "unit": "dBm", "corners": ["tt"]}
    verdicts = crossings.parse_verdicts(LOG, "fast_hot_low")
    status, text = crossings.judge_cell(row, "fast_hot_low", figures, verdicts, {}, None)
    assert status == "not judged" and "tt only" in text
    assert crossings.judge_cell(row, "tt", figures, verdicts, {}, None)[0] == "missed"
