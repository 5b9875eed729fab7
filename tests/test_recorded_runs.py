import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import recorded_runs  # noqa: E402

CORNER = "ss_bcs_rc"
OUTPUT = (CASES / "recorded_runs_output.txt").read_text()
EXTRACTED = "* The cells\n* noolin_core, extracted by Magic\n"


def stub_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "signoff_stub.sh", folder / "signoff")
    (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def run_of(bench, corner=CORNER, output=OUTPUT, returncode=0):
    return recorded_runs.Run(bench, corner, Path("unused"), returncode, output)


# RUNNING
def test_job_command_names_bench_corner_settings_and_folder():
    job = recorded_runs.Job("power_sweep", "tt", Path("/runs/code_6_two_tone"), {"code": 6, "tones": 2})
    assert job.command() == ["signoff", "sim", "tools/recorded_runs.toml", "power_sweep", "--corner", "tt",
                             "--at", "code=6", "--at", "tones=2", "-j", "1", "--out", "/runs/code_6_two_tone"]
    job = recorded_runs.Job("mismatch", "ss_cold", Path("/runs/mismatch"), cores=2)
    assert job.command() == ["signoff", "sim", "tools/recorded_runs.toml", "mismatch", "--corner", "ss_cold",
                             "-j", "2", "--out", "/runs/mismatch"]


def test_simulate_keeps_command_and_output_beside_the_folder(tmp_path, monkeypatch):
    stub_signoff(tmp_path, monkeypatch)
    folder = tmp_path / "runs" / "tt"
    run = recorded_runs.simulate(recorded_runs.Job("frequency", "tt", folder, {"code": 6}))
    command = f"signoff sim tools/recorded_runs.toml frequency --corner tt --at code=6 -j 1 --out {folder}"
    assert (run.bench, run.corner, run.folder, run.returncode) == ("frequency", "tt", folder, 0)
    assert run.output == f"stub in {ROOT}: {command.removeprefix('signoff ')}\nstub error line\n"
    assert run.log == tmp_path / "runs" / "tt.log"
    assert run.log.read_text() == command + "\n" + run.output


@pytest.mark.parametrize("returncode, finished", [(0, True), (1, True), (2, False), (3, False), (255, False)])
def test_only_exits_0_and_1_are_finished_runs(tmp_path, monkeypatch, returncode, finished):
    stub_signoff(tmp_path, monkeypatch)
    run = recorded_runs.simulate(recorded_runs.Job("sparam", CORNER, tmp_path / "sparam", {"exit": returncode}))
    assert run.returncode == returncode
    assert run.finished is finished


def test_signoff_that_cannot_start_is_a_run_that_did_not_finish(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    run = recorded_runs.simulate(recorded_runs.Job("sparam", CORNER, tmp_path / "sparam"))
    assert run.returncode == -1 and not run.finished
    assert run.output.startswith("signoff could not be started: ")
    assert run.log.read_text().startswith("signoff sim tools/recorded_runs.toml sparam --corner ss_bcs_rc ")


@pytest.mark.parametrize("delays", [(0.6, 0), (0, 0.6)])
def test_runs_come_back_in_the_order_of_the_jobs(tmp_path, monkeypatch, delays):
    stub_signoff(tmp_path, monkeypatch)
    jobs = [recorded_runs.Job("sparam", corner, tmp_path / corner, {"sleep": delay, "exit": status})
            for corner, delay, status in zip(("first", "second"), delays, (0, 1))]
    runs = recorded_runs.run_all(jobs, 2)
    assert [run.corner for run in runs] == ["first", "second"]
    assert [run.returncode for run in runs] == [0, 1]
    assert "--corner first " in runs[0].output and "--corner second " in runs[1].output


# READING
def test_bench_line_reads_the_bench_at_its_corner():
    figures, error = recorded_runs.bench_line(run_of("sparam"))
    assert error is None
    assert figures == {"gain_min_db": 16.534, "s11_max_db": -6.5, "k_min": 12.5, "delta_max": -0.75}
    assert recorded_runs.bench_line(run_of("sparam", "ss_cold_typ_rc")) == ({"gain_min_db": 99.0}, None)


def test_bench_line_keeps_nan_and_inf():
    figures, error = recorded_runs.bench_line(run_of("noise"))
    assert error is None and math.isnan(figures["nf_max_db"]) and figures["nf_min_db"] == -math.inf


def test_bench_without_a_line_gives_the_end_of_the_output_as_its_error():
    figures, error = recorded_runs.bench_line(run_of("trim"))
    assert figures is None
    assert error == ("row gain, met: 16.534 dB (at least 12) at ss_bcs_rc / row s11, missed: -6.5 dB (at most -7) "
                     "at ss_bcs_rc / Not a sign-off. Configured netlists; runs in build/crossings/ss_bcs_rc/spec")
    assert recorded_runs.bench_line(run_of("trim", output="\n  \n")) == (None, "signoff printed nothing")


def test_garbled_bench_line_is_its_own_error():
    output = (CASES / "recorded_runs_output_garbled.txt").read_text()
    assert recorded_runs.bench_line(run_of("sparam", output=output)) == \
        (None, "gain_min_db=16.534, s11_max_db=-6.5 dB")


def test_two_lines_of_one_bench_fail():
    with pytest.raises(recorded_runs.RunError, match="2 result lines"):
        recorded_runs.bench_line(run_of("sparam", output=OUTPUT + "sparam ss_bcs_rc: gain_min_db=1\n"))


def test_printed_pairs_read_decimals_in_order():
    pairs = recorded_runs.printed_pairs((CASES / "recorded_runs_printed.log").read_text())
    assert pairs == [("code_applied", 6.000000073), ("tones_applied", 2.0), ("output_dbm_m20", -3.25),
                     ("s11", -0.5), ("code_applied", 7.0)]


@pytest.mark.parametrize("line", ["gain = nan", "loss = inf", "ratio=4", "level = 1.2.3", "level = 5 dB",
                                  "level = ", "level = e3"])
def test_printed_line_that_is_not_a_decimal_is_no_figure(line):
    assert recorded_runs.printed_pairs(line + "\n") == []


def test_printed_pairs_of_no_text_fail():
    with pytest.raises(AttributeError):
        recorded_runs.printed_pairs(None)


@pytest.mark.parametrize("text, decimal, number", [
    ("1e-3", True, True), ("-.5", True, True), ("+2.", True, True), ("17", True, True),
    ("nan", False, True), ("-inf", False, True), ("+nan", False, True),
    ("1e", False, False), ("e3", False, False), ("--1", False, False), ("1.2.3", False, False), ("", False, False),
])
def test_decimal_leaves_nan_and_inf_to_float(text, decimal, number):
    assert bool(re.fullmatch(recorded_runs.DECIMAL, text)) is decimal
    assert bool(re.fullmatch(rf"(?:{recorded_runs.FLOAT})", text)) is number


# EXTRACTION
class OwnError(RuntimeError):
    pass


def test_extracted_netlist_passes(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    recorded_runs.check_extraction(tmp_path)


@pytest.mark.parametrize("netlist", ["* The cells\n.subckt noolin_core\n", "", "*" * 400 + " extracted by Magic\n",
                                     None])
def test_schematic_late_marked_or_missing_netlist_fails(tmp_path, netlist):
    if netlist is not None:
        (tmp_path / "cells.spice").write_text(netlist)
    with pytest.raises(recorded_runs.RunError, match="is not the extracted core"):
        recorded_runs.check_extraction(tmp_path)
    with pytest.raises(OwnError, match=re.escape(f"{tmp_path / 'cells.spice'} is not the extracted core")):
        recorded_runs.check_extraction(tmp_path, OwnError)


# SETTINGS
def test_load_reads_a_toml_file():
    settings = recorded_runs.load(CASES / "recorded_runs_settings.toml")
    assert settings["name"] == "settings"
    assert [(corner["name"], corner["vdd"], corner["temp"]) for corner in settings["corner"]] == \
        [("tt", 1.2, 27), ("ss_cold", 1.08, -20)]
    assert recorded_runs.load(recorded_runs.CONFIG)["name"] == "noolin-recorded-runs"


def test_missing_or_garbled_toml_fails():
    with pytest.raises(FileNotFoundError):
        recorded_runs.load(CASES / "recorded_runs_missing.toml")
    with pytest.raises(tomllib.TOMLDecodeError):
        recorded_runs.load(CASES / "recorded_runs_garbled.toml")


# PROVENANCE
def git(folder, *arguments):
    return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True, check=True).stdout


def test_provenance_names_commit_changes_and_start(tmp_path, monkeypatch):
    git(tmp_path, "init", "-q")
    for name in ("a.md", "b.md"):
        (tmp_path / name).write_text("first\n")
    git(tmp_path, "add", "a.md", "b.md")
    git(tmp_path, "-c", "user.name=noolin", "-c", "user.email=noolin@localhost", "commit", "-qm", "first")
    commit = git(tmp_path, "rev-parse", "--short", "HEAD").strip()
    monkeypatch.setattr(recorded_runs, "ROOT", tmp_path)

    record = recorded_runs.provenance("make frequency")
    assert (record.commit, record.changed, record.command) == (commit, (), "make frequency")
    assert record.tree == f"commit {commit}"
    started = datetime.datetime.strptime(record.started, "%Y-%m-%d %H:%M UTC").replace(tzinfo=datetime.timezone.utc)
    assert abs(datetime.datetime.now(datetime.timezone.utc) - started) < datetime.timedelta(minutes=2)

    (tmp_path / "b.md").write_text("second\n")
    (tmp_path / "a.md").write_text("second\n")
    record = recorded_runs.provenance("make frequency")
    assert record.changed == ("a.md", "b.md")
    assert record.tree == f"the working tree of commit {commit}, which differed from it in a.md, b.md"


def test_provenance_outside_a_checkout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(recorded_runs, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(recorded_runs.RunError, match="git rev-parse --short HEAD failed"):
        recorded_runs.provenance("make frequency")


def test_tree_text_names_the_changed_files():
    assert recorded_runs.tree_text("abc1234", []) == "commit abc1234"
    assert recorded_runs.tree_text("abc1234", ["doc/a.md", "signoff/pending"]) == \
        "the working tree of commit abc1234, which differed from it in doc/a.md, signoff/pending"


def test_run_command_names_the_make_target_only_under_make(monkeypatch):
    monkeypatch.setenv("MAKELEVEL", "1")
    assert recorded_runs.run_command("make crossings", "tools/crossings.py", ["--workers", "2"]) == "make crossings"
    monkeypatch.delenv("MAKELEVEL")
    assert recorded_runs.run_command("make crossings", "tools/crossings.py", ["--workers", "2"]) == \
        "python3 tools/crossings.py --workers 2"


def test_record_sentences():
    assert recorded_runs.written_by("tools/power_sweep.py", "make power-sweep") == \
        "Written by tools/power_sweep.py (`make power-sweep`). Do not edit by hand."
    assert recorded_runs.ran("make power-sweep", "commit abc1234", "2026-12-24 17:22 UTC") == \
        "We ran `make power-sweep` on commit abc1234, starting at 2026-12-24 17:22 UTC"


# RECORDS
def test_table_lines():
    rows = [["5", "**13.68**", "14.96"], ["6", "none", ""]]
    assert recorded_runs.table(["code", "tt two-tone", "tt model"], rows) == [
        "| code | tt two-tone | tt model |",
        "|---|---|---|",
        "| 5 | **13.68** | 14.96 |",
        "| 6 | none |  |",
    ]
    assert recorded_runs.table(["input (dBm)"], []) == ["| input (dBm) |", "|---|"]


@pytest.mark.parametrize("heading, rows", [
    ([], []),
    (["a", "b"], [["1", "2"], ["1"]]),
    (["a", "b"], [["1", "2", "3"]]),
    (["a", "b"], [["1", "2 | 3"]]),
    (["a", "b"], [["1", "2\n3"]]),
    (["a", "b|c"], []),
])
def test_ragged_or_broken_table_fails(heading, rows):
    with pytest.raises(recorded_runs.RunError):
        recorded_runs.table(heading, rows)


def test_record_options_default_and_given():
    parser = argparse.ArgumentParser()
    recorded_runs.add_record_options(parser, "build/sweep", "doc/runs/iip3_sweep.md")
    given = parser.parse_args([])
    assert (given.out, given.report) == ("build/sweep", "doc/runs/iip3_sweep.md")
    given = parser.parse_args(["--report", "doc/runs/other.md", "--out", "build/other"])
    assert (given.out, given.report) == ("build/other", "doc/runs/other.md")


def test_unknown_record_option_fails():
    parser = argparse.ArgumentParser()
    recorded_runs.add_record_options(parser, "build/sweep", "doc/runs/iip3_sweep.md")
    with pytest.raises(SystemExit):
        parser.parse_args(["--records", "doc/runs/other.md"])


def test_publish_writes_and_prints_the_record(tmp_path, capsys):
    report = tmp_path / "record.md"
    assert recorded_runs.publish("# Record\n", str(report), "crossings") == 0
    assert report.read_text() == "# Record\n"
    assert capsys.readouterr() == ("# Record\n\n", "")


def test_publish_names_failed_runs(tmp_path, capsys):
    report = tmp_path / "record.md"
    assert recorded_runs.publish("# Record\n", str(report), "mismatch_corner", ["3", "17"], "samples") == 1
    assert report.read_text() == "# Record\n"
    assert capsys.readouterr().err == f"mismatch_corner: failed samples, recorded in {report}: 3, 17\n"


@pytest.mark.parametrize("status", [0, 1])
def test_exit_with_the_status_of_main(status):
    with pytest.raises(SystemExit) as stop:
        recorded_runs.exit_with(lambda: status, "crossings")
    assert stop.value.code == status


@pytest.mark.parametrize("error, errors", [(recorded_runs.RunError("no run"), ()),
                                           (FileNotFoundError("no run"), ()),
                                           (OwnError("no run"), (OwnError,))])
def test_exit_with_1_on_an_error(capsys, error, errors):
    def main():
        raise error
    with pytest.raises(SystemExit) as stop:
        recorded_runs.exit_with(main, "power_sweep", errors)
    assert stop.value.code == 1
    assert capsys.readouterr().err == "power_sweep: no run\n"


def test_other_errors_are_not_caught():
    def main():
        raise OwnError("a bug")
    with pytest.raises(OwnError):
        recorded_runs.exit_with(main, "power_sweep")


# STAMPS
KINDS = {"command": str, "tree": str, "default code": int}


def test_stamp_reads_back_what_was_written(tmp_path):
    stamp = tmp_path / "runs_provenance.json"
    recorded_runs.write_stamp(stamp, ["make power-sweep", "commit abc1234", 7])
    assert recorded_runs.read_stamp(stamp, tmp_path, KINDS) == ["make power-sweep", "commit abc1234", 7]


def test_missing_stamp_fails(tmp_path):
    with pytest.raises(recorded_runs.RunError, match="was not written, so the runs in"):
        recorded_runs.read_stamp(tmp_path / "none.json", tmp_path, KINDS)


@pytest.mark.parametrize("text", ['["make", "commit abc1234"]', '["make", "commit abc1234", 7, 8]',
                                  '["make", "commit abc1234", "7"]', '["make", "", 7]', '[7, "commit abc1234", "make"]',
                                  '["make", "commit abc1234", true]', '{"command": "make"}', "not json"])
def test_garbled_stamp_fails(tmp_path, text):
    stamp = tmp_path / "runs_provenance.json"
    stamp.write_text(text)
    with pytest.raises(recorded_runs.RunError, match="does not hold the command, the tree and the default code"):
        recorded_runs.read_stamp(stamp, tmp_path, KINDS)
