import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402
import iip3_sweep  # noqa: E402
import recorded_runs  # noqa: E402

CORNER = "ss_bcs_rc"
SPARAM_ROWS = ["gain", "s11"]
SPARAM_OUTPUT = f"""sparam {CORNER}: gain_min_db=16.534, s11_max_db=-6.5
row gain, met: 16.5335 dB (at least 12) at {CORNER}
row s11, missed: -6.5 dB (at most -7) at {CORNER}
Not a sign-off. Configured netlists; runs in build/crossings/x/spec
"""
VALUES = f"row,where,value,unit,netlist\ngain,{CORNER},16.5335,dB,configured\ns11,{CORNER},-6.5,dB,configured\n"


def run_folder(tmp_path, bench="sparam", values=VALUES, netlist="* The cells\n* noolin_core, extracted by Magic\n"):
    folder = tmp_path / bench
    (folder / "spec" / bench / CORNER).mkdir(parents=True)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / bench / CORNER / "cells.spice").write_text(netlist)
    return folder


def sparam_run(tmp_path, output=SPARAM_OUTPUT, returncode=1, **folder):
    return recorded_runs.Run("sparam", CORNER, run_folder(tmp_path, **folder), returncode, output)


# CROSSINGS
def test_met_and_missed_rows_keep_their_figures(tmp_path):
    result = crossings.read_run(sparam_run(tmp_path), SPARAM_ROWS)
    assert not result.failed
    assert (result.rows["gain"].status, result.rows["gain"].value) == ("met", 16.5335)
    assert (result.rows["s11"].status, result.rows["s11"].value) == ("missed", -6.5)
    assert result.printed == {"gain_min_db": 16.534, "s11_max_db": -6.5}


def test_bench_that_failed_is_recorded_with_its_error(tmp_path):
    output = (f"trim {CORNER}: the command of bench trim exited with 1: trim: ngspice stopped\n"
              f"row iip3, not measured: 1 of 1 runs gave no value\n")
    run = recorded_runs.Run("trim", CORNER, run_folder(tmp_path, "trim", values=None), 1, output)
    result = crossings.read_run(run, ["iip3", "iip3_stretch"])
    assert result.failed
    assert "trim: ngspice stopped" in result.error
    assert set(result.rows) == {"iip3", "iip3_stretch"}


def test_signoff_that_printed_no_bench_line_is_a_failure(tmp_path):
    run = sparam_run(tmp_path, output="Traceback (most recent call last):\nKeyError: 'x'\n", returncode=2)
    result = crossings.read_run(run, SPARAM_ROWS)
    assert result.failed and "KeyError" in result.error


def test_failed_bench_is_written_as_failed(tmp_path):
    run = sparam_run(tmp_path, output="signoff crashed\n", returncode=2)
    result = crossings.read_run(run, SPARAM_ROWS)
    limits = {"spec": [{"name": "gain", "figure": "sparam.gain_min_db", "min": 12, "unit": "dB"}]}
    corner = {"process": "ss", "vdd": 1.2, "temp": 27, "res": "bcs", "cap": "bcs"}
    text = "\n".join(crossings.crossing_section(CORNER, corner, [result], limits))
    assert "| gain | at least 12 dB | none | failed |" in text
    assert "The sparam bench failed: signoff crashed" in text


@pytest.mark.parametrize("line", [f"row gain, passed: 16.5 dB (at least 12) at {CORNER}",
                                  f"row gain met 16.5 dB at {CORNER}",
                                  "row gain, met: 16.5 dB (at least 12) at tt"])
def test_garbled_row_line_fails(tmp_path, line):
    output = SPARAM_OUTPUT.replace(f"row gain, met: 16.5335 dB (at least 12) at {CORNER}", line)
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(sparam_run(tmp_path, output=output), SPARAM_ROWS)


def test_row_of_a_case_of_its_own_is_passed_over(tmp_path):
    output = SPARAM_OUTPUT + f"row gain_hot, met: 16.1 dB (at least 12) at {CORNER} temp=85\n"
    values = VALUES + f"gain_hot,{CORNER} temp=85,16.1,dB,configured\n"
    result = crossings.read_run(sparam_run(tmp_path, output=output, values=values), SPARAM_ROWS)
    assert set(result.rows) == {"gain", "s11"}
    assert result.rows["gain"].value == 16.5335


def test_expected_row_at_a_case_of_its_own_fails(tmp_path):
    output = SPARAM_OUTPUT.replace(f"(at most -7) at {CORNER}", f"(at most -7) at {CORNER} temp=85")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(sparam_run(tmp_path, output=output), SPARAM_ROWS)
    values = VALUES.replace(f"s11,{CORNER}", f"s11,{CORNER} temp=85")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(sparam_run(tmp_path / "values", values=values), SPARAM_ROWS)


def test_missing_row_fails(tmp_path):
    output = "\n".join(line for line in SPARAM_OUTPUT.splitlines() if not line.startswith("row s11"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(sparam_run(tmp_path, output=output), SPARAM_ROWS)


@pytest.mark.parametrize("values", [None, VALUES.replace("-6.5,dB", "low,dB"),
                                    VALUES.replace(f"s11,{CORNER}", "s11,tt"), "row,value\n"])
def test_missing_or_garbled_figures_fail(tmp_path, values):
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(sparam_run(tmp_path, values=values), SPARAM_ROWS)


def test_schematic_netlist_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(sparam_run(tmp_path, netlist="* The cells\n.subckt noolin_core\n"), SPARAM_ROWS)


def test_limit_text_names_both_sides():
    assert crossings.limit_text({"min": 12, "unit": "dB"}) == "at least 12 dB"
    assert crossings.limit_text({"max": 4.0, "unit": "dB", "stretch": True}) == "at most 4 dB (stretch)"


# IIP3 AGAINST CODE
def trim_log(rows=None, picked="picked code 5, model 17.51 dBm; search took 213 s, ngspice CPU 212.6 s"):
    rows = rows if rows is not None else [
        f"{code:4d}  {10 + code - 0.5 * max(code - 6, 0) ** 1.5:7.2f}  {10.0:7.2f}  {12.0:7.2f}  {9 + code / 2:7.2f}  {9.5:7.2f}  {11.0:7.2f}"
        for code in range(16)]
    return "\n".join(["corner tt; ls 2.25 nH", picked, "code  two-tone (dBm)  low  high  model (dBm)  low  high",
                      *rows, "whole bench took 2100 s, ngspice CPU 2090 s"]) + "\n"


def test_trim_log_gives_every_code():
    curve = iip3_sweep.read_trim_log(trim_log(), "tt")
    assert curve.picked == 5 and curve.predicted_at_pick == 17.51
    assert sorted(curve.two_tone) == list(range(16))
    assert curve.two_tone[3] == 13.0 and curve.predicted[3] == 10.5
    assert curve.two_tone[10] == pytest.approx(10 + 10 - 0.5 * 8, abs=0.005)


@pytest.mark.parametrize("broken", ["drop", "garble", "twice", "nan", "pick", "end"])
def test_garbled_trim_log_fails(broken):
    rows = [f"{code:4d}  {10.0 + code:7.2f}  {10.0:7.2f}  {12.0:7.2f}  {9.0:7.2f}  {8.0:7.2f}  {9.0:7.2f}" for code in range(16)]
    picked = "picked code 5, model 17.51 dBm; search took 213 s"
    if broken == "drop":
        del rows[7]
    elif broken == "garble":
        rows[7] = "   7  fit failed"
    elif broken == "twice":
        rows[8] = rows[7]
    elif broken == "nan":
        rows[7] = "   7      nan     nan     nan    9.00    8.00    9.00"
    elif broken == "pick":
        picked = "picked code five"
    text = trim_log(rows, picked)
    if broken == "end":
        text = text.replace("whole bench took 2100 s, ngspice CPU 2090 s\n", "")
    with pytest.raises(iip3_sweep.SweepError):
        iip3_sweep.read_trim_log(text, "tt")


@pytest.mark.parametrize("values, best", [({0: 20.0, 3: 1.0, 9: 4.5}, 9), ({0: 20.0, 3: 4.5, 9: 1.0}, 3)])
def test_highest_two_tone_leaves_code_0_out(values, best):
    assert iip3_sweep.best_code(values) == best


def test_tie_goes_to_the_lower_code():
    assert iip3_sweep.best_code({12: 3.0, 4: 3.0, 1: 1.0}) == 4


@pytest.mark.parametrize("values", [{}, {0: 3.0}, {2: 1.0, 3: math.nan}])
def test_nothing_to_rank_fails(values):
    with pytest.raises(iip3_sweep.SweepError):
        iip3_sweep.best_code(values)


@pytest.mark.parametrize("picked, loss", [(9, 0.75), (10, 0.0), (3, 4.0)])
def test_pick_loss_against_the_highest_two_tone(picked, loss):
    curve = iip3_sweep.Curve("tt", picked=picked, two_tone={0: 20.0, 3: 10.0, 9: 13.25, 10: 14.0})
    assert iip3_sweep.pick_loss(curve) == pytest.approx(loss)


def test_pick_without_two_tone_fails():
    with pytest.raises(iip3_sweep.SweepError):
        iip3_sweep.pick_loss(iip3_sweep.Curve("tt", picked=5, two_tone={3: 10.0, 9: 13.0}))


def test_saved_run_reads_its_log(tmp_path):
    folder = tmp_path / "tt"
    folder.with_suffix(".log").write_text("signoff sim tools/recorded_runs.toml curve --corner tt\ntrim tt: code=7\n")
    run = iip3_sweep.saved_run(folder, "tt")
    assert run.corner == "tt" and run.output == "trim tt: code=7\n"


def test_saved_run_of_another_corner_or_missing_fails(tmp_path):
    folder = tmp_path / "tt"
    with pytest.raises(iip3_sweep.SweepError, match="was not written"):
        iip3_sweep.saved_run(folder, "tt")
    folder.with_suffix(".log").write_text("signoff sim tools/recorded_runs.toml curve --corner ss_hot\n")
    with pytest.raises(iip3_sweep.SweepError, match="another bench or corner"):
        iip3_sweep.saved_run(folder, "tt")


def test_trim_log_table_ends_at_the_gain_and_noise_line():
    text = trim_log().replace("whole bench took", "at 7.25 GHz, code 5: gain 17.7 dB\nwhole bench took")
    curve = iip3_sweep.read_trim_log(text, "tt")
    assert sorted(curve.two_tone) == list(range(16))


def test_rows_include_the_projects_own():
    rows = crossings.all_rows()
    assert [row["name"] for row in crossings.limit_rows("wake", rows)] == ["off_current", "wake_time", "wake_gain"]
    assert [row["name"] for row in crossings.limit_rows("startup", rows)] == ["startup_current", "startup_time"]
    assert "model_pd_improvement" not in [row["name"] for row in crossings.limit_rows("trim", rows)]
