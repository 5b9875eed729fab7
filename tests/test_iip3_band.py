import math
import re
import subprocess
import sys
import threading
import time as clock
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import iip3  # noqa: E402
import iip3_band  # noqa: E402
import recorded_runs  # noqa: E402
import spice  # noqa: E402

RUN_LOG = (CASES / "iip3_band_run.log").read_text()
DECK = (".include circuits/noolin.sp\nXdut rfin out vdd 0 code0 code1 code2 code3 en noolin\n"
        ".control\ntran 2p 12n\n.endc\n")
EXTRACTED = "* The cells of bench two_tone_band\n* noolin_core, extracted by Magic\n"
NOOLIN = iip3_band.MACROS["noolin"]
DIFF = iip3_band.MACROS["noolin_diff"]
SINGLE = NOOLIN.modes[0]
AMPLITUDE = 0.05
# 2 ps, 1 ps, 0.5 ps and 0.25 ps in the keys
PS = dict(zip((2, 1, 0.5, 0.25), iip3_band.STEPS))


def cubic_waveform(lower, step, a3=-0.8, seed=1):
    """A two-tone of known IIP3 through 3 x + a3 x^3, on steps of at most step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4 * step, step, int(12.1e-9 / (0.4 * step)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 12.1e-9]
    x = (AMPLITUDE * np.cos(2 * math.pi * lower * time + 0.3)
         + AMPLITUDE * np.cos(2 * math.pi * (lower + iip3_band.SPACING) * time + 1.1))
    return time, 3.0 * x + a3 * x ** 3


def expected_cubic(a3, pin):
    fundamental = abs(3.0 * AMPLITUDE + 9 / 4 * a3 * AMPLITUDE ** 3)
    return pin + 10 * math.log10(fundamental / abs(3 / 4 * a3 * AMPLITUDE ** 3))


def run_log(code, frequency, pin, step, seconds=68.3325, text=RUN_LOG):
    text = text.replace("code_applied = 7.206278230414e-08", f"code_applied = {code:.12e}")
    text = text.replace("frequency_ghz_applied = 6.000000000000e+00", f"frequency_ghz_applied = {frequency / 1e9:.12e}")
    text = text.replace("pin_dbm_applied = -2.00000000000e+01", f"pin_dbm_applied = {pin:.11e}")
    text = text.replace("step_ps_applied = 2.000000000000e+00", f"step_ps_applied = {step * 1e12:.12e}")
    return text.replace("= 68.3325", f"= {seconds}")


def write_waveform(path, time, signal, column="v(out)"):
    rows = [f" time {column}"] + [f" {t:.15e} {v:.15e}" for t, v in zip(time, signal)]
    path.write_text("\n".join(rows) + "\n")


def fake_run(job, a3=-0.8, log=None, netlist=EXTRACTED, waveform=True, output=None, returncode=0, column="v(out)",
             deck=DECK):
    """What signoff leaves for a job: the run folder under its --out folder and the log beside it."""
    folder = Path(job.folder) / "spec" / job.bench / f"{job.corner}_code_{job.at['code']}"
    folder.mkdir(parents=True)
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
    at = job.at
    settings = "".join(f".param {name}={value}\n" for name, value in at.items())
    (folder / "run.sp").write_text(f"* run at {job.corner}\n{settings}.include cells.spice\n{deck}"
                                   f"{settings}.param signoff_spare0=0\n.end\n")
    mode = "".join(f"{name}_applied = {value}\n" for name, value in at.items() if name not in iip3_band.APPLIED)
    (folder / "run.log").write_text(log if log is not None else
                                    run_log(at["code"], at["frequency"], at["pin"], at["step"]) + mode)
    if waveform:
        write_waveform(folder / iip3_band.WAVEFORM, *cubic_waveform(at["frequency"], at["step"], a3), column)
    if output is None:
        output = f"{job.bench} {job.corner} code={at['code']}: code_applied={at['code']}, iip3_dbm=1.5\n"
    recorded_runs.log_file(job.folder).write_text(" ".join(job.command()) + "\n" + output)
    return recorded_runs.Run(job.bench, job.corner, Path(job.folder), returncode, output)


def reading(low, high):
    return iip3.Reading(min(low, high), low, high, (0.0, 0.0), (-60.0, -60.0))


# THE MACRO TABLE
def test_single_ended_macro_runs_codes_10_and_0_at_four_corners():
    assert list(iip3_band.MACROS) == ["noolin", "noolin_diff"]
    assert NOOLIN.modes == (iip3_band.Mode("", (), 10, (7,)),)
    assert NOOLIN.off == 0 and NOOLIN.extracted and NOOLIN.config == "tools/recorded_runs.toml"
    assert NOOLIN.corners == ("tt", "ss_hot", "ss_cold", "ff_cold")
    assert iip3_band.Record(NOOLIN, NOOLIN.modes[0]).small_codes == (10, 0, 7)
    bench = [entry for entry in recorded_runs.load(NOOLIN.config)["bench"] if entry["name"] == NOOLIN.bench]
    assert len(bench) == 1 and bench[0]["deck"] == "benches/two_tone_band.sp"


def test_differential_macro_runs_both_modes_on_the_schematic_at_tt():
    assert DIFF.corners == ("tt",) and not DIFF.extracted and DIFF.signal == "out_diff"
    assert [(mode.at, mode.trimmed) for mode in DIFF.modes] == [((("gain_mode", 1),), "code_high"),
                                                               ((("gain_mode", 0),), "code_low")]
    assert DIFF.config is None and DIFF.base == "signoff/noolin_diff.toml"
    assert (ROOT / DIFF.deck).is_file() and (ROOT / DIFF.codes_file).is_file()


def test_band_job_command(tmp_path):
    job = iip3_band.band_job(NOOLIN, NOOLIN.modes[0], "ss_hot", 0, 6.0e9, tmp_path)
    folder = tmp_path / "noolin" / "band" / "ss_hot_code_0_6000mhz"
    assert job.command() == ["signoff", "sim", "tools/recorded_runs.toml", "two_tone_band", "--corner", "ss_hot",
                             "--at", "code=0", "--at", "frequency=6000000000", "--at", "pin=-20",
                             "--at", "step=2e-12", "-j", "1", "--out", str(folder)]


def test_differential_job_runs_its_written_configuration(tmp_path):
    mode = iip3_band.replace(DIFF.modes[1], trimmed=9)
    job = iip3_band.small_job(DIFF, mode, 9, PS[0.25], tmp_path)
    words = job.command()
    config = tmp_path / "noolin_diff.toml"
    assert words[2:4] == [str(config), "two_tone_band"]
    assert words[words.index("--out") + 1] == str(tmp_path / "noolin_diff/gain_mode_0/small/code_9_250fs")
    assert " ".join(words[4:-4]) == ("--corner tt --at code=9 --at frequency=7200000000 --at pin=-35 "
                                     "--at step=2.5e-13 --at gain_mode=0")
    iip3_band.write_config(DIFF, tmp_path)
    written = tomllib.loads(config.read_text())
    assert written["include"] == "signoff/noolin_diff.toml"
    assert written["bench"] == [{"name": "two_tone_band", "deck": "benches/diff_two_tone_band.sp", "minutes": 20,
                                 "post": "python3 tools/iip3_band.py --post --macro noolin_diff"}]
    assert iip3_band.band_job(NOOLIN, NOOLIN.modes[0], "tt", 10, 6.0e9, tmp_path).config == "tools/recorded_runs.toml"


# CODES OF THE MODES
def diff_with_codes(tmp_path, text):
    path = tmp_path / "codes.sp"
    if text is not None:
        path.write_text(text)
    return iip3_band.replace(DIFF, codes_file=str(path))


def test_codes_are_read_for_each_mode(tmp_path):
    macro = iip3_band.resolve(diff_with_codes(tmp_path, ".param code_high=11\n.param code_low=4\n.param gain_mode=1\n"))
    assert [(mode.name, mode.trimmed) for mode in macro.modes] == [("high gain", 11), ("low gain", 4)]
    macro = iip3_band.resolve(diff_with_codes(tmp_path, ".param code_low=11\n.param code_high=4\n"))
    assert [mode.trimmed for mode in macro.modes] == [4, 11]
    assert iip3_band.resolve(NOOLIN) is NOOLIN


def test_the_committed_codes_are_numbers():
    assert all(isinstance(mode.trimmed, int) and 0 <= mode.trimmed <= 15 for mode in iip3_band.resolve(DIFF).modes)


@pytest.mark.parametrize("text, words", [
    (None, "was not found"),
    (".param code_high=11\n", "code_low 0 times"),
    (".param code_high=11\n.param code_low=4\n.param code_low=5\n", "code_low 2 times"),
    (".param code_high=1l\n.param code_low=4\n", "to 1l, which is no code"),
    (".param code_high=16\n.param code_low=4\n", "to 16, which is no code"),
    (".param code_high={code}\n.param code_low=4\n", "which is no code"),
])
def test_missing_or_garbled_codes_fail(tmp_path, text, words):
    with pytest.raises(iip3_band.BandError, match=words):
        iip3_band.resolve(diff_with_codes(tmp_path, text))


# CONVERGENCE
@pytest.mark.parametrize("figures, following", [
    ({}, PS[2]),
    ({PS[2]: 13.77}, PS[1]),
    # the first three steps run even where two of them agree
    ({PS[2]: 13.78, PS[1]: 13.80}, PS[0.5]),
    ({PS[2]: 13.77, PS[1]: 13.50, PS[0.5]: 13.23}, PS[0.25]),
    ({PS[2]: 13.23, PS[1]: 13.50, PS[0.5]: 13.77}, PS[0.25]),
    ({PS[2]: 13.77, PS[1]: 13.23, PS[0.5]: 13.19}, None),
    ({PS[2]: 13.23, PS[1]: 13.77, PS[0.5]: 13.81}, None),
    # 0.1 dB is not less than 0.1 dB
    ({PS[2]: 13.0, PS[1]: 13.5, PS[0.5]: 13.625}, PS[0.25]),
    ({PS[2]: 13.77, PS[1]: 13.50, PS[0.5]: 13.23, PS[0.25]: 13.00}, None),
    ({PS[2]: 13.77, PS[1]: None, PS[0.5]: 13.2}, None),
    ({PS[2]: 13.77, PS[0.5]: 13.2}, None),
])
def test_next_step(figures, following):
    assert iip3_band.next_step(figures) == following


def test_convergence_reads_the_finest_step_against_its_double():
    result = iip3_band.convergence({PS[2]: 13.77, PS[1]: 13.5, PS[0.5]: 13.23, PS[0.25]: 13.17})
    assert (result.step, result.iip3_dbm) == (PS[0.25], 13.17)
    assert result.difference_db == pytest.approx(-0.06)
    assert result.converged
    result = iip3_band.convergence({PS[2]: 12.44, PS[1]: 12.7, PS[0.5]: 12.93, PS[0.25]: 13.1})
    assert result.difference_db == pytest.approx(0.17) and not result.converged
    result = iip3_band.convergence({PS[2]: 12.44, PS[1]: 12.5, PS[0.5]: 12.55})
    assert result.step == PS[0.5] and result.converged


@pytest.mark.parametrize("figures", [{}, {PS[2]: 13.0}, {PS[2]: 13.78, PS[1]: 13.8},
                                     {PS[2]: 13.0, PS[1]: 13.0, PS[0.5]: None},
                                     {PS[2]: None, PS[1]: 13.0, PS[0.5]: 13.0}, {PS[2]: 13.0, PS[0.5]: 13.0}])
def test_no_convergence_without_the_first_steps(figures):
    assert iip3_band.convergence(figures) is None


# ONE RUN
@pytest.mark.parametrize("frequency, a3", [(6.0e9, -0.8), (8.4e9, 0.8)])
def test_run_reads_a_known_answer(tmp_path, frequency, a3):
    job = iip3_band.band_job(NOOLIN, SINGLE, "ss_hot", 0, frequency, tmp_path)
    fake_run(job, a3)
    outcome = iip3_band.read_job(job, NOOLIN)
    assert outcome.error is None
    assert outcome.iip3_dbm == pytest.approx(expected_cubic(a3, -20), abs=0.01)
    assert outcome.seconds == 68.3325


def test_small_tone_run_at_a_quarter_picosecond(tmp_path):
    job = iip3_band.small_job(NOOLIN, SINGLE, 7, PS[0.25], tmp_path)
    fake_run(job)
    outcome = iip3_band.read_job(job, NOOLIN)
    assert outcome.iip3_dbm == pytest.approx(expected_cubic(-0.8, -35), abs=0.01)


def broken(tmp_path, **settings):
    job = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 7.2e9, tmp_path)
    fake_run(job, **settings)
    return iip3_band.read_job(job, NOOLIN)


@pytest.mark.parametrize("settings, words", [
    ({"netlist": "* The cells of bench two_tone_band\n.subckt noolin_core\n"}, "is not the extracted core"),
    ({"netlist": None}, "is not the extracted core"),
    ({"waveform": False}, "no such waveform file"),
    ({"log": run_log(10, 7.2e9, -20, 2e-12).replace(iip3_band.DONE, "")}, "stops before the end"),
    ({"log": run_log(10, 7.2e9, -20, 2e-12, text=(CASES / "iip3_band_run_garbled.log").read_text())},
     "no pin_dbm_applied"),
    ({"log": run_log(10, 7.2e9, -20, 2e-12).replace("Total analysis time", "Analysis time")}, "analysis time 0 times"),
    ({"log": run_log(7, 7.2e9, -20, 2e-12)}, "code_applied 7, expected 10"),
    ({"log": run_log(10, 7.3e9, -20, 2e-12)}, "frequency_ghz_applied 7.3, expected 7.2"),
    ({"log": run_log(10, 7.2e9, -35, 2e-12)}, "pin_dbm_applied -35, expected -20"),
    ({"log": run_log(10, 7.2e9, -20, 1e-12)}, "step_ps_applied 1, expected 2"),
    ({"output": "two_tone_band tt code=10.0: the post of bench two_tone_band exited with 1\n"}, "reads no IIP3"),
    ({"output": "Not a sign-off.\n"}, "printed 0 result lines"),
])
def test_broken_run_gives_its_reason(tmp_path, settings, words):
    outcome = broken(tmp_path, **settings)
    assert outcome.reading is None and outcome.iip3_dbm is None
    assert words in outcome.error


def test_garbled_waveform_fails(tmp_path):
    job = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 7.2e9, tmp_path)
    fake_run(job, waveform=False)
    folder = iip3_band.run_folder(job)
    (folder / iip3_band.WAVEFORM).write_text((CASES / "iip3_garbled.txt").read_text())
    assert "unreadable number" in iip3_band.read_job(job, NOOLIN).error


def test_waveform_at_other_tones_fails(tmp_path):
    job = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 7.2e9, tmp_path)
    fake_run(job)
    write_waveform(iip3_band.run_folder(job) / iip3_band.WAVEFORM, *cubic_waveform(6.0e9, 2e-12))
    assert "tone is missing" in iip3_band.read_job(job, NOOLIN).error


def test_steps_wider_than_asked_fail(tmp_path):
    job = iip3_band.small_job(NOOLIN, SINGLE, 10, PS[1], tmp_path)
    fake_run(job)
    write_waveform(iip3_band.run_folder(job) / iip3_band.WAVEFORM, *cubic_waveform(7.2e9, 2e-12))
    assert "time step" in iip3_band.read_job(job, NOOLIN).error


def test_log_of_another_command_and_a_missing_log_fail(tmp_path):
    job = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 7.2e9, tmp_path)
    fake_run(job)
    other = iip3_band.band_job(NOOLIN, SINGLE, "tt", 0, 7.2e9, tmp_path)
    log = recorded_runs.log_file(job.folder)
    log.write_text(" ".join(other.command()) + "\n" + log.read_text().partition("\n")[2])
    assert "holds another command" in iip3_band.read_job(job, NOOLIN).error
    log.unlink()
    assert "was not written" in iip3_band.read_job(job, NOOLIN).error


def test_two_run_folders_fail(tmp_path):
    job = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 7.2e9, tmp_path)
    fake_run(job)
    (Path(job.folder) / "spec" / job.bench / "tt_other").mkdir()
    assert "holds 2 runs" in iip3_band.read_job(job, NOOLIN).error


# POST SCRIPT
def test_post_prints_the_figure_and_both_sides(tmp_path):
    job = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 8.4e9, tmp_path)
    fake_run(job)
    folder = iip3_band.run_folder(job)
    printed = spice.values("\n".join(iip3_band.post(folder, NOOLIN)))
    assert printed["iip3_dbm"] == pytest.approx(expected_cubic(-0.8, -20), abs=0.01)
    assert printed["iip3_dbm"] == min(printed["iip3_low_dbm"], printed["iip3_high_dbm"])
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "iip3_band.py"), "--post", "--macro", "noolin"],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert spice.values(result.stdout)["iip3_dbm"] == pytest.approx(printed["iip3_dbm"], abs=1e-3)


def test_post_of_a_broken_run_fails(tmp_path):
    job = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 8.4e9, tmp_path)
    fake_run(job, waveform=False)
    with pytest.raises(iip3.WaveformError):
        iip3_band.post(iip3_band.run_folder(job), NOOLIN)
    (iip3_band.run_folder(job) / "run.log").unlink()
    with pytest.raises(iip3_band.BandError, match="was not written"):
        iip3_band.post(iip3_band.run_folder(job), NOOLIN)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "iip3_band.py"), "--post", "--macro", "noolin"],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path / "none")})
    assert result.returncode == 1 and "SIGNOFF_DIR names no folder" in result.stderr


# RUNNING
def test_opened_jobs_go_ahead_of_the_waiting_ones():
    order = []

    def simulate(job):
        order.append(job)
        return None

    opened = {"a": ["a2"], "a2": ["a3"]}
    iip3_band.run_jobs(["a", "b", "c"], lambda job, run: opened.get(job, []), 1, simulate)
    assert order == ["a", "a2", "a3", "b", "c"]


def test_no_more_than_the_workers_run_at_once():
    lock = threading.Lock()
    count = {"now": 0, "most": 0}

    def simulate(job):
        with lock:
            count["now"] += 1
            count["most"] = max(count["most"], count["now"])
        clock.sleep(0.02)
        with lock:
            count["now"] -= 1
        return job

    runs = iip3_band.run_jobs(list(range(6)), lambda job, run: [], 2, simulate)
    assert count["most"] == 2
    assert sorted(runs) == list(range(6))


# THE WHOLE RECORD
SMALL = iip3_band.Macro("small", "noolin_core", "two_tone_band", "v(out)", ("tt", "ss_cold"),
                        (iip3_band.Mode("", (), 10),), True, "a 50-ohm source")


def chained_simulate(cubics):
    """A signoff that reads a3 from the code and step of a job."""
    asked = []

    def simulate(job):
        asked.append((job.corner, job.at["code"], job.at["frequency"], job.at["step"]))
        return fake_run(job, a3=cubics(job))
    return simulate, asked


def cubic_of(job):
    """Code 10 converges at 0.5 ps and code 0 never does. Code 10 reads 4 dB over code 0, but 6 dB at ss_cold at
    6.0 GHz and 3 dB at ss_cold at 8.4 GHz."""
    code, step, frequency = job.at["code"], job.at["step"], job.at["frequency"]
    if job.at["pin"] == -35:
        return {PS[2]: -0.80, PS[1]: -0.90, PS[0.5]: -0.91}[step] if code == 10 else \
            {PS[2]: -0.8, PS[1]: -0.9, PS[0.5]: -1.0, PS[0.25]: -1.1}[step]
    if code == 0:
        return -0.8 * 10 ** 0.4
    if job.corner == "ss_cold":
        return {6.0e9: -0.8 / 10 ** 0.2, 7.2e9: -0.8, 8.4e9: -0.8 * 10 ** 0.1}[frequency]
    return -0.8


def test_chains_stop_once_converged_and_record_the_figures(tmp_path):
    simulate, asked = chained_simulate(cubic_of)
    records = iip3_band.collect([SMALL], tmp_path, 2, False, simulate)
    record = records[0]
    chain = {code: sorted(record.small[code]) for code in (10, 0)}
    assert chain[10] == sorted([PS[2], PS[1], PS[0.5]])
    assert chain[0] == sorted(iip3_band.STEPS)
    assert len(asked) == 2 * 2 * 3 + 3 + 4

    result = iip3_band.convergence({step: found.iip3_dbm for step, found in record.small[0].items()})
    assert result.step == PS[0.25]
    assert result.iip3_dbm == pytest.approx(expected_cubic(-1.1, -35), abs=0.01)
    assert result.difference_db == pytest.approx(expected_cubic(-1.1, -35) - expected_cubic(-1.0, -35), abs=0.01)
    assert not result.converged
    gained = iip3_band.improvement(record.band[("tt", 10, 7.2e9)], record.band[("tt", 0, 7.2e9)])
    assert gained == pytest.approx(4.01, abs=0.01)

    text = iip3_band.report(records, "make iip3-band", "commit abc1234", "2026-12-25 02:00 UTC", "build/iip3_band",
                            "doc/plots/iip3_band.png", "doc/runs/iip3_band.md")
    assert "![IIP3 against frequency](../plots/iip3_band.png)" in text
    # the fundamental's own compression adds 0.01 dB to each improvement
    assert "| 6.0 GHz | 6.0 and 6.1 | 3 | 4.01 | met | 4.01 (tt) |" in text
    assert "| 8.5 GHz | 8.4 and 8.5 | 3 | 4.01 | met | 3.01 (ss_cold) |" in text
    assert "| 7.25 GHz | 7.2 and 7.3 | 5 | 4.01 | missed | 4.01 " in text
    assert "| ss_cold | 6.0 and 6.1 | 15.01 | upper | 8.99 | upper | 6.01 |" in text
    assert "Code 0 has not converged. At 0.25 ps it reads" in text
    assert "Code 10 has not converged" not in text
    assert "| small | 6.0 GHz, -20 dBm tones at 6.0 and 6.1 GHz | 3 | 4.01 | met |" in text
    assert "| small | 7.25 GHz, -20 dBm tones at 7.2 and 7.3 GHz | 5 | 4.01 | missed |" in text
    gained = expected_cubic(-0.91, -35) - expected_cubic(-1.1, -35)
    assert f"| small | -35 dBm tones at 7.2 and 7.3 GHz, code 10 | 3 | {gained:.2f} | undecided, not converged |" \
        in text
    assert text.count("undecided, not converged") == 2
    assert "## Failed runs" not in text
    runs = [line for line in text.splitlines() if line.startswith("| small | ")]
    assert "| small | ss_cold | 10 | 8.4 and 8.5 | -20 | 2 ps | 12.00 | 68.3 |" in runs
    assert "| small | tt | 0 | 7.2 and 7.3 | -35 | 0.25 ps | " in "\n".join(runs)
    assert "| noolin_core, extracted layout | 2 ps | -20 | 12 | 68 | 68 | 820 |" in text

    again = iip3_band.collect([SMALL], tmp_path, 2, True)
    assert {code: sorted(found) for code, found in again[0].small.items()} == chain
    assert again[0].small[0][PS[0.25]].iip3_dbm == record.small[0][PS[0.25]].iip3_dbm


def test_failed_runs_are_named_and_stop_their_chain(tmp_path):
    def simulate(job):
        if job.at["code"] == 0 and job.at["step"] == PS[1]:
            return fake_run(job, waveform=False)
        if job.corner == "ss_cold" and job.at["frequency"] == 8.4e9 and job.at["code"] == 10:
            return fake_run(job, returncode=2)
        return fake_run(job)

    records = iip3_band.collect([SMALL], tmp_path, 2, False, simulate)
    assert sorted(records[0].small[0]) == sorted([PS[2], PS[1], PS[0.5]])
    failed = iip3_band.failures(records[0])
    assert [where for where, _ in failed] == ["ss_cold, code 10, tones at 8.4 and 8.5 GHz",
                                              "-35 dBm tones, code 0, 1 ps steps"]
    assert failed[0][1].startswith("signoff exited with 2")
    assert "no such waveform file" in failed[1][1]
    text = iip3_band.report(records, "make iip3-band", "commit abc1234", "now", "build/iip3_band",
                            "doc/plots/iip3_band.png", "doc/runs/iip3_band.md")
    row = [line for line in text.splitlines() if line.startswith("| ss_cold | 8.4 and 8.5 |")]
    assert len(row) == 1 and row[0].startswith("| ss_cold | 8.4 and 8.5 | failed | failed | ")
    assert row[0].endswith("| failed |")
    assert "## Failed runs" in text and "- small, -35 dBm tones, code 0, 1 ps steps: " in text
    row = [line for line in text.splitlines() if line.startswith("| code 0 | ")]
    assert len(row) == 1
    assert row[0].split(" | ")[2:5] == ["failed", f"{expected_cubic(-0.8, -35):.2f}", "not run"]
    assert row[0].endswith("| failed | failed | failed | failed |")
    assert "| code 10 | 1.00 | failed | 0.5 ps against 1 ps | 3 | failed |" not in text
    assert "| code 10 | failed | failed | 3 | failed |" in text


def test_lowest_corner_and_weaker_side_in_both_orders():
    for first, second in ((3.0, 1.0), (1.0, 3.0)):
        record = iip3_band.Record(SMALL, SMALL.modes[0])
        for frequency in iip3_band.BAND_TONES:
            for corner, gained in (("tt", first), ("ss_cold", second)):
                record.band[(corner, 10, frequency)] = iip3_band.Outcome(reading(10.0 + gained, 12.0 + gained))
                record.band[(corner, 0, frequency)] = iip3_band.Outcome(reading(11.0, 10.0))
        text = "\n".join(iip3_band.band_section(record))
        lowest = "tt" if first < second else "ss_cold"
        assert f"| 6.0 GHz | 6.0 and 6.1 | 3 | {first:.2f} | {'met' if first >= 3 else 'missed'} | 1.00 ({lowest}) |" \
            in text
        assert f"| tt | 6.0 and 6.1 | {10 + first:.2f} | lower | 10.00 | upper | {first:.2f} |" in text


@pytest.mark.parametrize("gained, verdict", [(3.2, "met"), (2.8, "missed")])
def test_small_tone_plan_on_converged_chains(gained, verdict):
    record = iip3_band.Record(SMALL, SMALL.modes[0])
    record.small = {10: {PS[2]: iip3_band.Outcome(reading(11.0 + gained, 13.0 + gained)),
                         PS[1]: iip3_band.Outcome(reading(12.05 + gained, 13.0 + gained)),
                         PS[0.5]: iip3_band.Outcome(reading(12.0 + gained, 13.0 + gained))},
                    0: {PS[2]: iip3_band.Outcome(reading(12.0, 12.5)), PS[1]: iip3_band.Outcome(reading(12.5, 12.09)),
                        PS[0.5]: iip3_band.Outcome(reading(12.5, 12.0))}}
    rows = [row for row in iip3_band.aims(record) if "-35 dBm" in row[0]]
    assert [(aim, round(found, 2), judged) for _, aim, found, judged in rows] == [(3.0, round(gained, 2), verdict)]


# THE DIFFERENTIAL
SCHEMATIC = "* The cells of bench two_tone_band\n* noolin_diff_core\n.subckt noolin_diff_core\n"


def test_differential_record_runs_each_mode_at_its_code(tmp_path):
    codes = tmp_path / "codes.sp"
    codes.write_text(".param code_high=11\n.param code_low=5\n")
    macro = iip3_band.replace(DIFF, codes_file=str(codes))
    asked = []

    def simulate(job):
        asked.append((job.at["gain_mode"], job.at["code"], job.at["pin"]))
        # low gain reads 6 dB less IIP3 at every code
        a3 = -0.8 * (4 if job.at["gain_mode"] == 0 else 1)
        return fake_run(job, a3=a3, netlist=SCHEMATIC, column="out_diff")

    records = iip3_band.collect([macro], tmp_path, 2, False, simulate)
    assert (tmp_path / "noolin_diff.toml").is_file()
    assert [(record.mode.name, record.trimmed, record.small_codes) for record in records] == \
        [("high gain", 11, (11, 0)), ("low gain", 5, (5, 0))]
    assert sorted(set(asked)) == [(0, 0, -35), (0, 0, -20), (0, 5, -35), (0, 5, -20),
                                  (1, 0, -35), (1, 0, -20), (1, 11, -35), (1, 11, -20)]
    assert len(asked) == 2 * (2 * 3 + 2 * 3)
    high, low = records
    assert high.band[("tt", 11, 6.0e9)].iip3_dbm - low.band[("tt", 5, 6.0e9)].iip3_dbm == \
        pytest.approx(expected_cubic(-0.8, -20) - expected_cubic(-3.2, -20), abs=0.01)
    text = iip3_band.report(records, "make iip3-band", "working tree of commit abc1234", "now", "build/iip3_band",
                            "doc/plots/iip3_band.png", "doc/runs/iip3_band.md")
    assert "## noolin_diff, high gain across the band with -20 dBm tones" in text
    assert "## noolin_diff, low gain with -35 dBm tones against the time step" in text
    # The fake's two sides are equal, so either may be named the weaker.
    assert re.search(r"\| tt \| 6\.0 and 6\.1 \| 13\.00 \| (upper|lower) \| 13\.00 \| (upper|lower) \| 0\.00 \|", text)
    assert "| noolin_diff, low gain | 8.5 GHz, -20 dBm tones at 8.4 and 8.5 GHz | 3 | 0.00 | missed |" in text
    assert "| noolin_diff | schematic of noolin_diff_core | `signoff sim " in text
    assert "--at step=S --at gain_mode=M` | a 100-ohm differential source through an ideal balun | " \
           "v(out_p) less v(out_n) | 11 in high gain, 5 in low gain | " in text
    digest = iip3_band.netlist_print(iip3_band.run_folder(iip3_band.band_job(macro, low.mode, "tt", 5, 6.0e9,
                                                                             tmp_path)))
    assert f"| 11 in high gain, 5 in low gain | {digest} |" in text
    assert "| noolin_diff_core, schematic | 1 ps | -20 | 12 |" in text
    assert "lowest over the corners" not in text


@pytest.mark.parametrize("macro, netlist, words", [
    (DIFF, EXTRACTED, "is not the schematic of noolin_diff_core"),
    (DIFF, "* The cells of bench two_tone_band\n* noolin_core\n", "is not the schematic of noolin_diff_core"),
    (DIFF, None, "is not the schematic of noolin_diff_core"),
    (NOOLIN, SCHEMATIC.replace("noolin_diff_core", "noolin_core"), "is not the extracted core"),
])
def test_run_of_the_other_netlist_fails(tmp_path, macro, netlist, words):
    mode = iip3_band.replace(macro.modes[0], trimmed=10)
    job = iip3_band.band_job(macro, mode, "tt", 10, 7.2e9, tmp_path)
    fake_run(job, netlist=netlist, log=run_log(10, 7.2e9, -20, 2e-12) + "gain_mode_applied = 1\n")
    assert words in iip3_band.read_job(job, macro).error


def test_differential_run_reads_its_own_column_and_mode(tmp_path):
    mode = iip3_band.replace(DIFF.modes[1], trimmed=10)
    job = iip3_band.band_job(DIFF, mode, "tt", 10, 7.2e9, tmp_path)
    fake_run(job, netlist=SCHEMATIC, column="out_diff")
    assert iip3_band.read_job(job, DIFF).iip3_dbm == pytest.approx(expected_cubic(-0.8, -20), abs=0.01)
    assert "no column named v(out)" in iip3_band.read_job(job, iip3_band.replace(DIFF, signal="v(out)")).error
    (iip3_band.run_folder(job) / "run.log").write_text(run_log(10, 7.2e9, -20, DIFF.band_step) +
                                                        "gain_mode_applied = 1\n")
    assert "gain_mode_applied 1, expected 0" in iip3_band.read_job(job, DIFF).error
    (iip3_band.run_folder(job) / "run.log").write_text(run_log(10, 7.2e9, -20, DIFF.band_step))
    assert "no gain_mode_applied" in iip3_band.read_job(job, DIFF).error


# ONE NETLIST A MACRO
def test_netlist_print_leaves_out_the_settings(tmp_path):
    first = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 6.0e9, tmp_path)
    second = iip3_band.small_job(NOOLIN, SINGLE, 0, PS[0.25], tmp_path)
    third = iip3_band.band_job(NOOLIN, SINGLE, "ss_hot", 10, 8.4e9, tmp_path)
    fake_run(first)
    fake_run(second)
    fake_run(third, deck=DECK.replace("2p", "1p"))
    prints = [iip3_band.netlist_print(iip3_band.run_folder(job)) for job in (first, second, third)]
    assert prints[0] == prints[1] != prints[2]
    (iip3_band.run_folder(first) / "cells.spice").write_text(EXTRACTED + "C1 a b 1f\n")
    assert iip3_band.netlist_print(iip3_band.run_folder(first)) != prints[1]


@pytest.mark.parametrize("text", [None, "* no deck\n.endc\n.end\n", ".control\n.include cells.spice\n.end\n"])
def test_run_without_a_readable_deck_fails(tmp_path, text):
    job = iip3_band.band_job(NOOLIN, SINGLE, "tt", 10, 6.0e9, tmp_path)
    fake_run(job)
    deck = iip3_band.run_folder(job) / "run.sp"
    if text is None:
        deck.unlink()
    else:
        deck.write_text(text)
    error = iip3_band.read_job(job, NOOLIN).error
    assert "run.sp was not written" in error if text is None else "holds no deck" in error


@pytest.mark.parametrize("changed", ["first", "last"])
def test_a_netlist_that_changed_fails_every_run_of_its_macro(tmp_path, changed):
    def simulate(job):
        late = job.at["code"] == 0 and job.at["step"] == PS[0.5] and job.at["pin"] == -35
        early = job.corner == "tt" and job.at["code"] == 10 and job.at["frequency"] == 6.0e9
        moved = late if changed == "last" else early
        return fake_run(job, deck=DECK.replace("noolin\n", "noolin_v2\n") if moved else DECK)

    records = iip3_band.collect([SMALL], tmp_path, 2, False, simulate)
    outcomes = list(records[0].band.values()) + [found for chain in records[0].small.values()
                                                 for found in chain.values()]
    assert outcomes and all(found.reading is None for found in outcomes)
    assert all("the runs of small simulated 2 netlists" in found.error for found in outcomes)
    text = iip3_band.report(records, "make iip3-band", "commit abc1234", "now", "build/iip3_band",
                            "doc/plots/iip3_band.png", "doc/runs/iip3_band.md")
    assert "| small | 6.0 GHz, -20 dBm tones at 6.0 and 6.1 GHz | 3 | failed | failed |" in text
    row = [line for line in text.splitlines() if line.startswith("| small | extracted layout of noolin_core |")]
    assert len(row) == 1 and re.search(r"\| [0-9a-f]{12} and [0-9a-f]{12} \|$", row[0])
    assert "## Failed runs" in text


def test_macros_run_one_after_the_other_with_the_schematic_first(tmp_path):
    codes = tmp_path / "codes.sp"
    codes.write_text(".param code_high=11\n.param code_low=5\n")
    diff = iip3_band.replace(DIFF, codes_file=str(codes))
    order = []

    def simulate(job):
        order.append("noolin_diff" in str(job.folder))
        if order[-1]:
            return fake_run(job, netlist=SCHEMATIC, column="out_diff")
        return fake_run(job)

    records = iip3_band.collect([SMALL, diff], tmp_path, 1, False, simulate)
    assert order == sorted(order, reverse=True) and order[0] and not order[-1]
    assert [heading for heading in map(iip3_band.heading, records)] == ["small", "noolin_diff, high gain",
                                                                         "noolin_diff, low gain"]
    assert all(found.error is None for record in records for found in record.band.values())


def test_small_tone_products_are_given_from_the_figures():
    record = iip3_band.Record(SMALL, SMALL.modes[0])
    record.small = {10: {PS[2]: iip3_band.Outcome(reading(16.0, 17.0)), PS[1]: iip3_band.Outcome(error="broken")},
                    0: {PS[2]: iip3_band.Outcome(reading(14.0, 13.0))}}
    assert iip3_band.products_words([record]) == "96 to 102 dB"
    record.small = {10: {PS[2]: iip3_band.Outcome(error="broken")}}
    assert iip3_band.products_words([record]) == "an unknown level"
