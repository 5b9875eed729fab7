import math
import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import iip3  # noqa: E402
import power_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 1e-12


def two_tone(tones=(0.2, 0.3), products=(1e-3, 2e-4), stop=12e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    signal = 0.05 + sum(a * np.cos(2 * math.pi * f * time) for a, f in zip(tones, iip3.TONES))
    signal = signal + sum(a * np.cos(2 * math.pi * f * time + 0.4) for a, f in zip(products, iip3.PRODUCTS))
    return time, signal


def one_tone(amplitude, stop=10e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, amplitude * np.sin(2 * math.pi * power_sweep.ONE_TONE * time) + 0.02


def readings(points):
    return [power_sweep.OneTone(pin, pin + gain) for pin, gain in points]


# LEVELS
def test_one_volt_peak_delivers_ten_dbm_into_fifty_ohm():
    assert power_sweep.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert power_sweep.dbm(2.0) - power_sweep.dbm(1.0) == pytest.approx(6.0206, abs=1e-4)


def test_no_level_for_a_missing_line():
    with pytest.raises(power_sweep.SweepError):
        power_sweep.dbm(0.0)
    with pytest.raises(power_sweep.SweepError):
        power_sweep.dbm(math.nan)


def test_single_tone_level_of_a_known_sine():
    reading = power_sweep.one_tone_level(*one_tone(0.3), -10.0)
    assert reading.output_dbm == pytest.approx(power_sweep.dbm(0.3), abs=1e-3)
    assert reading.gain_db == pytest.approx(power_sweep.dbm(0.3) + 10.0, abs=1e-3)
    doubled = power_sweep.one_tone_level(*one_tone(0.6), -10.0)
    assert doubled.output_dbm - reading.output_dbm == pytest.approx(6.0206, abs=1e-3)


def test_single_tone_window_must_be_covered():
    with pytest.raises(iip3.WaveformError):
        power_sweep.one_tone_level(*one_tone(0.3, stop=8e-9), -10.0)


def test_two_tone_levels_take_the_weaker_tone_and_the_stronger_product():
    for tones, products in (((0.2, 0.3), (1e-3, 2e-4)), ((0.3, 0.2), (2e-4, 1e-3))):
        reading = power_sweep.two_tone_levels(*two_tone(tones, products), -20.0)
        assert reading.fundamental_dbm == pytest.approx(power_sweep.dbm(0.2), abs=1e-3)
        assert reading.third_dbm == pytest.approx(power_sweep.dbm(1e-3), abs=1e-3)


def test_two_tone_intercept_is_the_lower_side():
    # 7.1 GHz against 7.2 GHz: 0.2 V and 1 mV, 7.4 GHz against 7.3 GHz: 0.3 V and 0.2 mV
    reading = power_sweep.two_tone_levels(*two_tone(), -20.0)
    low = -20.0 + (power_sweep.dbm(0.2) - power_sweep.dbm(1e-3)) / 2
    assert reading.iip3_dbm == pytest.approx(low, abs=1e-3)


# COMPRESSION
def test_compression_point_of_a_known_curve():
    # flat 17 dB up to -10 dBm, then 0.5 dB less gain per dB, so 1 dB down at -8 dBm
    points = readings([(-20, 17.0), (-12, 17.0), (-9, 16.5), (-7, 15.5), (-5, 14.5)])
    point = power_sweep.compression_point(points)
    assert point.input_dbm == pytest.approx(-8.0, abs=1e-9)
    assert point.output_dbm == pytest.approx(-8.0 + 16.0, abs=1e-9)
    assert point.small_signal_gain_db == 17.0


def test_compression_point_in_any_order():
    points = readings([(-20, 17.0), (-12, 17.0), (-9, 16.5), (-7, 15.5), (-5, 14.5)])
    shuffled = points[:]
    random.Random(3).shuffle(shuffled)
    for order in (shuffled, list(reversed(points))):
        assert power_sweep.compression_point(order).input_dbm == pytest.approx(-8.0, abs=1e-9)


def test_compression_point_is_the_first_fall_after_expansion():
    points = readings([(-30, 17.0), (-20, 17.4), (-10, 16.5), (-6, 15.0), (0, 15.5), (2, 12.0)])
    point = power_sweep.compression_point(points)
    assert point.input_dbm == pytest.approx(-10 + 4 * 0.5 / 1.5, abs=1e-9)


def test_two_db_point_differs_from_one_db_point():
    points = readings([(-20, 17.0), (-12, 17.0), (-9, 16.5), (-7, 15.5), (-5, 14.5)])
    assert power_sweep.compression_point(points, drop_db=2.0).input_dbm == pytest.approx(-6.0, abs=1e-9)


def test_no_compression_within_the_sweep():
    assert power_sweep.compression_point(readings([(-30, 17.0), (-20, 16.9), (-10, 16.4)])) is None


@pytest.mark.parametrize("points", [
    [(-30, 17.0), (-20, 16.0)],
    [(-30, 17.0), (-30, 16.9), (-10, 15.0)],
    [(-30, 17.0), (-20, math.nan), (-10, 15.0)],
])
def test_too_few_repeated_or_broken_readings_fail(points):
    with pytest.raises(power_sweep.SweepError):
        power_sweep.compression_point(readings(points))


# RUN FOLDERS
def run(tmp_path, tones=2, log=None, netlist="* The cells\n* noolin_core, extracted by Magic\n", files=None):
    folder = tmp_path / "spec" / power_sweep.BENCH / f"tt_code_6.0_tones_{tones}.0"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.log").write_text(log if log is not None else
                                    f"code_applied = 6.000000073e+00\ntones_applied = {tones}.0e+00\n"
                                    f"{power_sweep.DONE}\n")
    for name, (time, signal) in (files or {}).items():
        lines = [" time v(out)"] + [f" {t:.15e} {v:.15e}" for t, v in zip(time, signal)]
        (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def test_run_is_read_at_every_power(tmp_path):
    folder = run(tmp_path, files={"two_tone_-20.txt": two_tone(), "two_tone_-35.txt": two_tone((0.05, 0.06), (1e-5, 1e-5))})
    assert power_sweep.run_folder(tmp_path) == folder
    found = power_sweep.read_run(folder, 6, 2)
    assert [reading.pin_dbm for reading in found] == [-35.0, -20.0]
    assert found[1].fundamental_dbm == pytest.approx(power_sweep.dbm(0.2), abs=1e-3)


def test_run_of_another_code_fails(tmp_path):
    folder = run(tmp_path, files={"two_tone_-20.txt": two_tone()})
    with pytest.raises(power_sweep.SweepError, match="code_applied"):
        power_sweep.read_run(folder, 0, 2)


def test_unfinished_run_fails(tmp_path):
    folder = run(tmp_path, log="code_applied = 6\ntones_applied = 2\n", files={"two_tone_-20.txt": two_tone()})
    with pytest.raises(power_sweep.SweepError, match="stops"):
        power_sweep.read_run(folder, 6, 2)


def test_schematic_run_fails(tmp_path):
    folder = run(tmp_path, netlist="* The cells\n* noolin_core, schematic\n", files={"two_tone_-20.txt": two_tone()})
    with pytest.raises(power_sweep.SweepError, match="extracted"):
        power_sweep.read_run(folder, 6, 2)


def test_run_without_waveforms_fails(tmp_path):
    with pytest.raises(power_sweep.SweepError, match="no two_tone"):
        power_sweep.read_run(run(tmp_path), 6, 2)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(power_sweep.SweepError, match="0 runs"):
        power_sweep.run_folder(tmp_path)


@pytest.mark.parametrize("case", ["power_sweep_garbled.txt", "power_sweep_ragged.txt"])
def test_garbled_waveform_fails(tmp_path, case):
    folder = run(tmp_path)
    (folder / "two_tone_-20.txt").write_text((CASES / case).read_text())
    with pytest.raises(iip3.WaveformError):
        power_sweep.read_run(folder, 6, 2)


def test_post_prints_levels_and_compression(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    for level, amplitude in ((-20, 0.1), (-10, 0.316), (-5, 0.4), (0, 0.5)):
        time, signal = one_tone(amplitude)
        lines = [" time v(out)"] + [f" {t:.15e} {v:.15e}" for t, v in zip(time, signal)]
        (folder / f"one_tone_{level}.txt").write_text("\n".join(lines) + "\n")
    printed = dict(line.split(" = ") for line in power_sweep.post(folder))
    assert float(printed["output_dbm_m20"]) == pytest.approx(power_sweep.dbm(0.1), abs=1e-3)
    assert "output_dbm_p0" in printed
    assert -10 < float(printed["p1db_input_dbm"]) < -5


def test_post_with_both_kinds_fails(tmp_path):
    folder = run(tmp_path, files={"two_tone_-20.txt": two_tone(), "one_tone_-20.txt": one_tone(0.1)})
    with pytest.raises(power_sweep.SweepError, match="expected one kind"):
        power_sweep.post(folder)


# DOCUMENT
def test_report_states_the_compression_point_or_its_absence():
    two = {6: [power_sweep.TwoTone(-20.0, (-3.0, -3.1), (-70.0, -72.0), 14.5)],
           0: [power_sweep.TwoTone(-20.0, (-3.5, -3.4), (-60.0, -61.0), 8.0)]}
    one = readings([(-20, 17.0), (-10, 16.5), (-5, 15.0)])
    text = power_sweep.report(two, one, power_sweep.compression_point(one), (6, 0), "make power-sweep", "commit abc1234", "now")
    assert "| input-referred 1-dB compression point | -8.33 dBm |" in text
    assert "| -20 | -3.10 | -70.00 | 14.50 | -3.50 | -60.00 | 8.00 |" in text
    flat = readings([(-20, 17.0), (-10, 16.9), (-5, 16.6)])
    text = power_sweep.report(two, flat, None, (6, 0), "make power-sweep", "commit abc1234", "now")
    assert "lies above -5 dBm and is not measured" in text


def test_report_names_a_trimmed_code_apart_from_the_default(monkeypatch):
    monkeypatch.setattr(power_sweep.trim, "default_code", lambda: 10)
    assert power_sweep.trimmed_words(10) == "The default code is 10"
    assert power_sweep.trimmed_words(7) == "The trimmed code of this run is 7, where the default code is 10"
    two = {7: [power_sweep.TwoTone(-20.0, (-3.0, -3.1), (-70.0, -72.0), 14.5)],
           0: [power_sweep.TwoTone(-20.0, (-3.5, -3.4), (-60.0, -61.0), 8.0)]}
    one = readings([(-20, 17.0), (-10, 16.5), (-5, 15.0)])
    text = power_sweep.report(two, one, None, (7, 0), "make power-sweep", "commit abc1234", "now")
    assert "The trimmed code of this run is 7, where the default code is 10, and code 0 turns M1b off." in text
    assert "The default code is 7" not in text
