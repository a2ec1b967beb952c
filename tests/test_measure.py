"""Transient figure tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FC = 868e6
STEP = 2e-12


def record(columns, cycles=20):
    """Uniform time grid over whole cycles and a dict of column arrays from callables of time."""
    time = np.arange(0, cycles / FC + STEP / 2, STEP)
    data = {"time": time}
    for name, value in columns.items():
        data[name] = value(time) + 0 * time
    return data


def write_table(path, data, names):
    columns = []
    for name in names:
        columns += [data["time"], data[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def switched_record(amplitude=1.0, early_amplitude=None, vpa=1.3, ipa=0.1, idrv=0.02, ibias=60e-6):
    early = amplitude if early_amplitude is None else early_amplitude
    middle = 10 / FC

    def rfout(t):
        envelope = np.where(t < middle, early, amplitude)
        return envelope * np.sin(2 * math.pi * FC * t + 0.3)

    return record({
        "fc": lambda t: FC,
        "rfout": rfout,
        "drain": lambda t: 1 + np.cos(2 * math.pi * FC * t),
        "gate": lambda t: 0.8 + np.sin(2 * math.pi * FC * t),
        "vrep": lambda t: 0.8,
        "vpa_v": lambda t: vpa,
        "vpa_i": lambda t: -ipa * (1 + 0.5 * np.sin(2 * math.pi * FC * t)),
        "vdrv_v": lambda t: 1.8,
        "vdrv_i": lambda t: -idrv,
        "vbias_v": lambda t: 1.8,
        "vbias_i": lambda t: -ibias,
    })


def test_sine_power_into_load():
    figures = measure.switched_figures(switched_record(amplitude=2.0), FC, 50, 0)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(2.0**2 / 100 / 1e-3), abs=0.01)


def test_harmonic_is_not_counted():
    data = switched_record(amplitude=1.0)
    data["rfout"] = data["rfout"] + 0.5 * np.sin(3 * 2 * math.pi * FC * data["time"])
    figures = measure.switched_figures(data, FC, 50, 0)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_efficiency_pae_and_rails():
    figures = measure.switched_figures(switched_record(amplitude=1.0, vpa=1.3, ipa=0.1), FC, 50, 0)
    pout = 1.0 / 100
    assert figures["eff_pct"] == pytest.approx(100 * pout / 0.13, rel=1e-3)
    total = 0.13 + 1.8 * 0.02 + 1.8 * 60e-6
    assert figures["pdc_mw"] == pytest.approx(1e3 * total, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (pout - 1e-3) / total, rel=1e-3)
    assert figures["ibias_ua"] == pytest.approx(60, rel=1e-3)


def test_settling_error_in_both_orders():
    rising = measure.switched_figures(switched_record(amplitude=1.0, early_amplitude=0.9), FC, 50, 0)
    falling = measure.switched_figures(switched_record(amplitude=0.9, early_amplitude=1.0), FC, 50, 0)
    expected = 20 * math.log10(1.0 / 0.9)
    assert rising["pss_error_db"] == pytest.approx(expected, abs=0.01)
    assert falling["pss_error_db"] == pytest.approx(expected, abs=0.01)
    settled = measure.switched_figures(switched_record(), FC, 50, 0)
    assert settled["pss_error_db"] < 1e-3


def test_swapped_supply_sign_fails():
    data = switched_record()
    data["vpa_i"] = -data["vpa_i"]
    with pytest.raises(measure.MeasureError):
        measure.switched_figures(data, FC, 50, 0)


def test_idle_currents():
    data = switched_record(ipa=0.02, idrv=0.005, ibias=50e-6)
    figures = measure.idle_figures(data, data["time"][0], data["time"][-1])
    assert figures["idle_vpa_ma"] == pytest.approx(20, rel=1e-2)
    assert figures["idle_vdrv_ma"] == pytest.approx(5, rel=1e-3)
    assert figures["idle_vbias_ma"] == pytest.approx(0.05, rel=1e-3)


def test_switching_point():
    figures = measure.switching_figures(switched_record(), FC)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.5)
    # the gate rises through VREP at phase 0, where the drain stands at its maximum of 2 V
    assert figures["vds_on_v"] == pytest.approx(2.0, abs=0.01)


def test_switching_point_follows_the_rising_edge_and_the_overdrive():
    data = switched_record()
    data["gate"] = 0.8 - np.sin(2 * math.pi * FC * data["time"])
    falling = measure.switching_figures(data, FC)
    assert falling["vds_on_v"] == pytest.approx(0.0, abs=0.01)
    data["gate"] = 1.3 + np.sin(2 * math.pi * FC * data["time"])
    wide = measure.switching_figures(data, FC)
    assert wide["duty_pct"] == pytest.approx(100 * (0.5 + math.asin(0.5) / math.pi), abs=0.5)
    data["vrep"] = data["vrep"] + 1.0
    narrow = measure.switching_figures(data, FC)
    assert narrow["duty_pct"] == pytest.approx(100 * (0.5 - math.asin(0.5) / math.pi), abs=0.5)


def test_switch_that_never_turns_on_fails():
    data = switched_record()
    data["vrep"] = data["vrep"] + 5
    with pytest.raises(measure.MeasureError):
        measure.switching_figures(data, FC)


def test_linear_gain():
    available_dbm = -20
    amplitude = 0.1
    data = record({"fc": lambda t: FC, "rfout": lambda t: amplitude * np.cos(2 * math.pi * FC * t)})
    figures = measure.linear_figures(data, FC, 50, available_dbm)
    expected = 10 * math.log10(amplitude**2 / 100 / 1e-3) - available_dbm
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


def test_window_outside_record_fails():
    data = switched_record()
    with pytest.raises(measure.MeasureError):
        measure.switched_figures(data, FC / 2, 50, 0)


def test_command_prints_figures(tmp_path, capsys):
    data = switched_record(amplitude=2.0)
    write_table(tmp_path / "sw_steady.txt", data, measure.STEADY_COLUMNS)
    write_table(tmp_path / "sw_idle.txt", data, measure.SWITCHED_COLUMNS)
    assert measure.main(["sw", "--folder", str(tmp_path), "--available-dbm", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pout_dbm"]) == pytest.approx(16.02, abs=0.01)
    assert set(printed) >= {"eff_pct", "pae_pct", "pdc_mw", "ibias_ua", "pss_error_db", "idle_vpa_ma",
                            "duty_pct", "vds_on_v"}


def test_steady_only_needs_no_idle_file(tmp_path, capsys):
    write_table(tmp_path / "sw_steady.txt", switched_record(), measure.STEADY_COLUMNS)
    assert measure.main(["sw", "--folder", str(tmp_path), "--available-dbm", "0", "--steady-only"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "idle_vpa_ma" not in printed and "vds_on_v" in printed


def test_missing_file_fails(tmp_path):
    assert measure.main(["sw", "--folder", str(tmp_path), "--available-dbm", "0"]) == 1


def test_garbled_file_fails(tmp_path):
    data = switched_record()
    write_table(tmp_path / "sw_idle.txt", data, measure.SWITCHED_COLUMNS)
    (tmp_path / "sw_steady.txt").write_text("time rfout\n1 2 3\nnot a number\n")
    assert measure.main(["sw", "--folder", str(tmp_path), "--available-dbm", "0"]) == 1


def test_short_column_count_fails(tmp_path):
    data = switched_record()
    write_table(tmp_path / "sw_idle.txt", data, measure.SWITCHED_COLUMNS)
    write_table(tmp_path / "sw_steady.txt", data, measure.STEADY_COLUMNS[:-1])
    assert measure.main(["sw", "--folder", str(tmp_path), "--available-dbm", "0"]) == 1


def test_time_running_backwards_fails(tmp_path):
    data = switched_record()
    data["time"] = data["time"][::-1].copy()
    write_table(tmp_path / "lin_steady.txt", data, ["fc", "rfout"])
    assert measure.main(["lin", "--folder", str(tmp_path), "--available-dbm", "-20"]) == 1


def rapp(input_dbm, gain_db=20.0, saturation_dbm=10.0):
    """Output in dBm of a Rapp limiter of smoothness 2 in power terms."""
    small_signal = 10 ** ((input_dbm + gain_db - saturation_dbm) / 10)
    return input_dbm + gain_db - 5 * np.log10(1 + small_signal**2)


def rapp_point(compression_db, gain_db=20.0, saturation_dbm=10.0):
    """Input and output in dBm where the limiter is compression_db below its small-signal gain."""
    small_signal = math.sqrt(10 ** (compression_db / 5) - 1)
    input_dbm = 10 * math.log10(small_signal) + saturation_dbm - gain_db
    return input_dbm, input_dbm + gain_db - compression_db


def test_compression_of_a_known_limiter():
    levels = np.arange(-30, 10.01, 0.25)
    assert measure.compression_point(levels, rapp(levels), 20.0) == pytest.approx(rapp_point(1.0), abs=0.02)


def test_compression_in_both_orders():
    levels = np.arange(-30, 10.01, 0.25)
    rising = measure.compression_point(levels, rapp(levels), 20.0)
    falling = measure.compression_point(levels[::-1], rapp(levels[::-1]), 20.0)
    shuffled = np.random.default_rng(1).permutation(len(levels))
    mixed = measure.compression_point(levels[shuffled], rapp(levels[shuffled]), 20.0)
    assert falling == pytest.approx(rising, abs=1e-9)
    assert mixed == pytest.approx(rising, abs=1e-9)


def test_compression_follows_the_reference_gain():
    levels = np.arange(-30, 10.01, 0.25)
    # 1 dB below a 19 dB reference is 2 dB below the limiter's small-signal gain
    assert measure.compression_point(levels, rapp(levels), 19.0) == pytest.approx(rapp_point(2.0), abs=0.02)


def test_no_compression_fails():
    levels = np.arange(-30, -15.01, 0.25)
    with pytest.raises(measure.MeasureError, match="no 1 dB compression"):
        measure.compression_point(levels, rapp(levels), 20.0)


def ramp_record(cycles=200, first_dbm=-20.0, top_dbm=10.0):
    """Source amplitude rising linear in dB and the limiter's output into 50 ohm."""
    time = np.arange(0, cycles / FC + STEP / 2, STEP)
    level = first_dbm + (top_dbm - first_dbm) * time / time[-1]
    envelope = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (rapp(level) / 10))
    return {"time": time, "envelope": envelope, "rfout": amplitude * np.sin(2 * math.pi * FC * time)}


def write_linear_files(folder, ramp):
    steady_amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (rapp(-20.0) / 10))
    steady = record({"fc": lambda t: FC, "rfout": lambda t: steady_amplitude * np.sin(2 * math.pi * FC * t)})
    write_table(folder / "lin_steady.txt", steady, ["fc", "rfout"])
    write_table(folder / "lin_ramp.txt", ramp, measure.RAMP_COLUMNS)


def test_command_prints_compression(tmp_path, capsys):
    write_linear_files(tmp_path, ramp_record())
    assert measure.main(["lin", "--folder", str(tmp_path), "--available-dbm", "-20"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the -20 dBm reference already sits 0.02 dB into compression
    reference = rapp(-20.0) + 20.0
    input_level, output_level = rapp_point(1.0 + 20.0 - reference)
    assert float(printed["gain_db"]) == pytest.approx(reference, abs=0.01)
    assert float(printed["ip1db_dbm"]) == pytest.approx(input_level, abs=0.05)
    assert float(printed["op1db_dbm"]) == pytest.approx(output_level, abs=0.05)


def test_ramp_that_never_compresses_fails(tmp_path, capsys):
    write_linear_files(tmp_path, ramp_record(top_dbm=-15.0))
    assert measure.main(["lin", "--folder", str(tmp_path), "--available-dbm", "-20"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no 1 dB compression" in captured.err


def test_missing_ramp_fails(tmp_path):
    write_linear_files(tmp_path, ramp_record())
    (tmp_path / "lin_ramp.txt").unlink()
    assert measure.main(["lin", "--folder", str(tmp_path), "--available-dbm", "-20"]) == 1


def test_garbled_ramp_fails(tmp_path):
    write_linear_files(tmp_path, ramp_record())
    lines = (tmp_path / "lin_ramp.txt").read_text().splitlines()
    lines[len(lines) // 2] = "1.1e-10 0.2 garbled"
    (tmp_path / "lin_ramp.txt").write_text("\n".join(lines))
    assert measure.main(["lin", "--folder", str(tmp_path), "--available-dbm", "-20"]) == 1
