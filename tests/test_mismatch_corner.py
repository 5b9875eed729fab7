import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_corner  # noqa: E402

PRINTED = (CASES / "mismatch_sample_command.log").read_text()
LOG = (CASES / "mismatch_sample.log").read_text()
EXTRACTED = "* The cells\n* noolin_core, extracted by Magic\n"


def sample(seed, code, trimmed, untrimmed, default=7):
    return mismatch_corner.Sample(seed, code, trimmed, untrimmed, default)


def sample_folder(base, seed, printed=PRINTED, log=LOG, netlist=EXTRACTED):
    folder = base / "spec" / "mismatch" / f"ss_cold_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist)
    if printed is not None:
        (folder / "command.log").write_text(printed)
    if log is not None:
        (folder / "mismatch.log").write_text(log)
    return folder


# ONE SAMPLE
def test_sample_gives_code_and_both_figures():
    found = mismatch_corner.read_sample(4, PRINTED, LOG)
    assert (found.code, found.default, found.error) == (13, 7, None)
    assert found.trimmed == pytest.approx(10.874)
    assert found.untrimmed == pytest.approx(8.914)


@pytest.mark.parametrize("printed", [PRINTED.replace("code = 13", "code = 6"),
                                     PRINTED.replace("10.874", "5.437"),
                                     PRINTED.replace("8.914", "-8.914")])
def test_output_that_disagrees_with_its_log_fails(printed):
    with pytest.raises(mismatch_corner.MismatchError):
        mismatch_corner.read_sample(4, printed, LOG)


@pytest.mark.parametrize("log", [(CASES / "mismatch_sample_garbled.log").read_text(), "", LOG + LOG, None])
def test_garbled_or_missing_log_fails(log):
    with pytest.raises(mismatch_corner.MismatchError):
        mismatch_corner.read_sample(4, PRINTED, log)


@pytest.mark.parametrize("printed", [None, "", "mismatch: ngspice stopped\n",
                                     PRINTED.replace("iip3_untrimmed_dbm = 8.914\n", "")])
def test_sample_without_figures_is_a_failed_sample(printed):
    found = mismatch_corner.read_sample(4, printed, LOG)
    assert found.error and found.code is None


# RUN FOLDER
def test_run_reads_every_seed(tmp_path):
    for seed in (1, 2, 3):
        sample_folder(tmp_path, seed)
    found = mismatch_corner.read_run(tmp_path, "ss_cold", 3)
    assert [each.seed for each in found] == [1, 2, 3]
    assert all(each.code == 13 for each in found)


@pytest.mark.parametrize("broken", ["missing", "extra", "schematic"])
def test_incomplete_or_schematic_run_fails(tmp_path, broken):
    for seed in (1, 2, 3):
        sample_folder(tmp_path, seed, netlist=".subckt noolin_core\n" if broken == "schematic" and seed == 2 else EXTRACTED)
    if broken == "missing":
        for path in (tmp_path / "spec" / "mismatch" / "ss_cold_sample_3").iterdir():
            path.unlink()
        (tmp_path / "spec" / "mismatch" / "ss_cold_sample_3").rmdir()
    if broken == "extra":
        sample_folder(tmp_path, 4)
    with pytest.raises(mismatch_corner.MismatchError):
        mismatch_corner.read_run(tmp_path, "ss_cold", 3)


def test_empty_run_fails(tmp_path):
    with pytest.raises(mismatch_corner.MismatchError):
        mismatch_corner.read_run(tmp_path, "ss_cold", 30)


# FIGURES
@pytest.mark.parametrize("first, second", [((1, 9.5), (2, 11.0)), ((1, 11.0), (2, 9.5))])
def test_lowest_is_found_in_both_orders(first, second):
    samples = [sample(first[0], 8, first[1], 20 - first[1]), sample(second[0], 8, second[1], 20 - second[1])]
    summary = mismatch_corner.summarise(samples)
    low = 1 if first[1] < second[1] else 2
    assert summary.lowest_trimmed.seed == low and summary.lowest_trimmed.trimmed == 9.5
    assert summary.lowest_untrimmed.seed == 3 - low and summary.lowest_untrimmed.untrimmed == pytest.approx(9.0)


@pytest.mark.parametrize("codes, outside", [((2, 12), []), ((1, 12), [1]), ((2, 13), [2]), ((14, 7), [1])])
def test_picks_outside_2_to_12_are_named(codes, outside):
    samples = [sample(seed, code, 10.0, 9.0) for seed, code in enumerate(codes, start=1)]
    summary = mismatch_corner.summarise(samples)
    assert [each.seed for each in summary.outside] == outside


def test_failed_samples_leave_the_figures_and_all_failed_fails():
    failed = mismatch_corner.Sample(2, error="no code printed")
    summary = mismatch_corner.summarise([sample(1, 9, 10.0, 9.0), failed])
    assert summary.codes == [9]
    with pytest.raises(mismatch_corner.MismatchError):
        mismatch_corner.summarise([failed])


def test_samples_with_different_default_codes_fail():
    with pytest.raises(mismatch_corner.MismatchError):
        mismatch_corner.summarise([sample(1, 9, 10.0, 9.0, default=7), sample(2, 9, 10.0, 9.0, default=8)])


# DOCUMENT
def test_report_names_the_lowest_and_the_picks_outside():
    samples = [sample(1, 13, 10.87, 8.91), sample(2, 9, 9.25, 9.40), mismatch_corner.Sample(3, error="no code printed")]
    text = mismatch_corner.report(samples, "ss_cold", "make mismatch-ss-cold", "commit abc1234",
                                  "2026-12-24 15:19 UTC", "build/mismatch_ss_cold")
    assert "| 1 | 13 | 10.87 | 8.91 |" in text
    assert "| 3 | failed | failed | failed |" in text
    assert "| lowest IIP3 after trim | 9.25 dBm | 2 |" in text
    assert "| lowest IIP3 at the default code 7 | 8.91 dBm | 1 |" in text
    assert "1 of 2 picks lie outside codes 2 to 12 (samples 1)" in text
    assert "Sample 3 failed: no code printed" in text


def test_report_read_again_names_the_run_and_the_reading():
    samples = [sample(1, 13, 10.87, 8.91)]
    text = mismatch_corner.report(samples, "ss_cold", "make mismatch-ss-cold", "commit abc1234",
                                  "2026-12-24 15:19 UTC", "build/mismatch_ss_cold",
                                  "python3 tools/mismatch_corner.py --read-only")
    assert ("We ran `make mismatch-ss-cold` on commit abc1234, starting at 2026-12-24 15:19 UTC, with its runs in "
            "build/mismatch_ss_cold. We read those runs again with `python3 tools/mismatch_corner.py --read-only`.") in text


def test_read_only_without_the_run_s_stamp_fails(tmp_path, monkeypatch):
    out = tmp_path / "run"
    out.mkdir()
    out.with_suffix(".log").write_text("signoff sim tools/recorded_runs.toml mismatch --corner ss_cold -j 2 --out x\n")
    monkeypatch.setattr(mismatch_corner, "sample_count", lambda: 30)
    with pytest.raises(mismatch_corner.MismatchError, match="provenance"):
        mismatch_corner.main(["--read-only", "--out", str(out), "--report", str(tmp_path / "report.md")])
