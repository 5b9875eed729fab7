import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import diff_two_tone  # noqa: E402

AMPLITUDE = 0.05
LOG = "two-tone high code 8 written\npick_high = 8\npick_low = 3\ndiff two-tone done\n"


def expected(a1, a3, amplitude=AMPLITUDE, pin=-20.0):
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    product = abs(3 / 4 * a3 * amplitude ** 3)
    return pin + 10 * math.log10(fundamental / product)


def write(folder, mode, code, a3, a1=3.0):
    time = np.arange(0, 12.1e-9, 1e-12)
    x = (AMPLITUDE * np.cos(2 * math.pi * 7.2e9 * time + 0.3)
         + AMPLITUDE * np.cos(2 * math.pi * 7.3e9 * time + 1.1))
    signal = a1 * x + a3 * x ** 3
    rows = [" time out"] + [f" {t:.12e} {v:.12e}" for t, v in zip(time, signal)]
    (folder / f"two_tone_{mode}_code{code}.txt").write_text("\n".join(rows) + "\n")


def run_folder(tmp_path, cubics, log=LOG):
    (tmp_path / "run.log").write_text(log)
    for (mode, code), a3 in cubics.items():
        write(tmp_path, mode, code, a3)
    return tmp_path


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


CUBICS = {("high", 8): -0.1, ("high", 7): -0.2, ("high", 9): -0.4, ("high", 0): -0.8,
          ("low", 3): -0.05, ("low", 2): -0.1, ("low", 4): -0.1, ("low", 0): -0.2}


# KNOWN ANSWERS
def test_pick_neighbours_and_code_zero(tmp_path):
    folder = run_folder(tmp_path, CUBICS)
    found = figures(diff_two_tone.figures(folder, diff_two_tone.picks(LOG)))
    assert found["iip3_high_dbm"] == pytest.approx(expected(3.0, -0.1), abs=0.02)
    assert found["iip3_high_code0_dbm"] == pytest.approx(expected(3.0, -0.8), abs=0.02)
    # an eighth of the cubic is 9.03 dB of IIP3
    assert found["improvement_high_db"] == pytest.approx(9.03, abs=0.05)
    assert found["improvement_low_db"] == pytest.approx(6.02, abs=0.05)
    assert found["iip3_low_less_high_db"] == pytest.approx(3.01, abs=0.05)


def test_margin_is_against_the_better_neighbour_in_both_orders(tmp_path):
    (tmp_path / "one").mkdir()
    folder = run_folder(tmp_path / "one", CUBICS)
    first = figures(diff_two_tone.figures(folder, diff_two_tone.picks(LOG)))
    swapped = dict(CUBICS)
    swapped[("high", 7)], swapped[("high", 9)] = CUBICS[("high", 9)], CUBICS[("high", 7)]
    (tmp_path / "two").mkdir()
    second = figures(diff_two_tone.figures(run_folder(tmp_path / "two", swapped), diff_two_tone.picks(LOG)))
    # the better neighbour has twice the pick's cubic, 3.01 dB below
    assert first["pick_margin_high_db"] == pytest.approx(3.01, abs=0.05)
    assert second["pick_margin_high_db"] == pytest.approx(3.01, abs=0.05)


def test_a_neighbour_above_the_pick_gives_a_negative_margin(tmp_path):
    cubics = dict(CUBICS)
    cubics[("low", 4)] = -0.025
    found = figures(diff_two_tone.figures(run_folder(tmp_path, cubics), diff_two_tone.picks(LOG)))
    assert found["pick_margin_low_db"] == pytest.approx(-3.01, abs=0.05)


# FAILURES
def test_missing_waveform_fails(tmp_path):
    cubics = dict(CUBICS)
    del cubics[("low", 0)]
    folder = run_folder(tmp_path, cubics)
    with pytest.raises(diff_two_tone.TwoToneError, match="low mode, code 0"):
        diff_two_tone.figures(folder, diff_two_tone.picks(LOG))


def test_garbled_waveform_fails(tmp_path):
    folder = run_folder(tmp_path, CUBICS)
    path = folder / "two_tone_high_code9.txt"
    path.write_text(path.read_text().replace("e-12", "e-1x", 3))
    with pytest.raises(diff_two_tone.TwoToneError, match="high mode, code 9"):
        diff_two_tone.figures(folder, diff_two_tone.picks(LOG))


@pytest.mark.parametrize("log, message", [
    ("pick_high = 8\npick_low = 3\n", "did not finish"),
    ("pick_high = 8\ndiff two-tone done\n", "no code for the low mode"),
    ("pick_high = 8\npick_high = 9\npick_low = 3\ndiff two-tone done\n", "twice"),
    ("pick_high = 15\npick_low = 3\ndiff two-tone done\n", "no neighbour"),
])
def test_unreadable_log_fails(log, message):
    with pytest.raises(diff_two_tone.TwoToneError, match=message):
        diff_two_tone.picks(log)


def test_command_fails_without_a_run_folder(tmp_path):
    assert diff_two_tone.main([str(tmp_path / "absent")]) == 1
    assert diff_two_tone.main([str(tmp_path)]) == 1
