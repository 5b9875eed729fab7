import json
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import recorded_runs  # noqa: E402
import spice  # noqa: E402
import wake_envelope  # noqa: E402

TT = (CASES / "wake_envelope_tt.log").read_text()
SS_COLD = (CASES / "wake_envelope_ss_cold.log").read_text()
LOGS = {"tt": TT, "ss_cold": SS_COLD}
EXTRACTED = "* The cells of bench wake_envelope\n* noolin_core, extracted by Magic\n"
STARTED = "2026-12-24 22:33 UTC"
HAND_COMMAND = "signoff sim tools/recorded_runs.toml wake_envelope --corner CORNER --out build/wake_envelope/CORNER"


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


def run_folder(out, corner, log, netlist=EXTRACTED):
    folder = out / corner / "spec" / "wake_envelope" / corner
    folder.mkdir(parents=True)
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def envelope(corner):
    settled, gains = wake_envelope.read_log(LOGS[corner])
    return wake_envelope.Envelope(corner, settled, gains)


# RUN LOG
def test_tt_log_is_within_1_db_from_140_ns_on():
    settled, gains = wake_envelope.read_log(TT)
    assert settled == 17.722
    assert list(gains) == list(range(0, 1001, 20))
    assert gains[0] == -42.318 and gains[120] == 16.429 and gains[140] == 16.8056 and gains[1000] == 17.6907
    assert wake_envelope.within_from(gains, settled) == 140


def test_dip_after_the_first_window_within_moves_the_answer():
    settled, gains = wake_envelope.read_log(SS_COLD)
    assert settled == 17.1033
    assert abs(gains[300] - settled) > 1 and abs(gains[320] - settled) < 1
    assert [delay for delay in (460, 480, 500, 520, 540) if abs(gains[delay] - settled) > 1] == [480, 500, 520]
    assert wake_envelope.within_from(gains, settled) == 540
    assert wake_envelope.within_from({**gains, 500: 16.5}, settled) == 540
    assert wake_envelope.within_from({**gains, 480: 16.5, 500: 16.5, 520: 16.5}, settled) == 320


@pytest.mark.parametrize("gains, first", [
    ({0: 10.0, 20: 16.6, 40: 17.4}, 20),
    ({40: 17.4, 20: 16.6, 0: 10.0}, 20),
    ({0: 16.5, 20: 18.5, 40: 17.0}, 0),
    ({0: 17.0, 20: 17.5, 40: 16.4}, None),
    ({0: 17.0, 20: 17.5, 40: 18.6}, None),
])
def test_within_from_takes_the_last_window_outside(gains, first):
    assert wake_envelope.within_from(gains, 17.5) == first


def test_last_window_outside_is_never_within():
    log = replaced(TT, "gain_db_1000 = 17.6907", "gain_db_1000 = 16.6905")
    found = wake_envelope.Envelope("tt", *wake_envelope.read_log(log))
    assert found.within_from is None
    assert wake_envelope.within_words(found) == "never within 1 dB"


@pytest.mark.parametrize("log, message", [
    (replaced(TT, "wake envelope done\n", ""), "stops before 'wake envelope done'"),
    (replaced(TT, "gain_db_500 = 17.6886\n", ""), "lacks 1 of 51 windows, gain_db_500 first"),
    (TT.split("gain_db_900")[0], "stops before"),
    (replaced(TT, "gain_db_500 = 17.6886\n", "gain_db_500 = 17.6886\ngain_db_500 = 17.6886\n"),
     "gain_db_500 twice"),
    (replaced(TT, "gain_db_520 = 17.6892", "gain_db_500 = 17.6892"), "gain_db_500 twice"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db_500 = 17.68.86"), "is garbled: 'gain_db_500 = 17.68.86'"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db_500 = 1x.6886"), "is garbled"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db_500 = nan"), "is garbled"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db_500 = 1e999"), "is garbled"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db_500 = "), "is garbled"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db_5.000000e+02 = 17.6886"), "is garbled"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db = 17.6886"), "is garbled"),
    (replaced(TT, "settled_gain_db = 1.772200e+01", "settled_gain_db = 1.77220O+01"), "is garbled"),
    (replaced(TT, "settled_gain_db = 1.772200e+01\n", ""), "settled_gain_db 0 times"),
    (replaced(TT, "wake envelope done", "settled_gain_db = 1.772200e+01\nwake envelope done"),
     "settled_gain_db 2 times"),
    (replaced(TT, "gain_db_1000 = 17.6907\n", "gain_db_1000 = 17.6907\ngain_db_1020 = 17.6907\n"),
     "windows at 1020 ns"),
    ("", "stops before"),
    (replaced(TT, "gain_db_500 = 17.6886\n", "\nError: measure  sum_in_phase  integ : out of interval\n"
              " meas tran sum_in_phase integ in_phase from=5.2e-07 to=5.25517e-07 failed!\n\ngain_db_500 = 17.6886\n"),
     "reports an error: 'Error: measure  sum_in_phase"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db_500 = -INF"), "is garbled: 'gain_db_500 = -INF'"),
])
def test_broken_log_fails(log, message):
    with pytest.raises(wake_envelope.WakeError, match=message):
        wake_envelope.read_log(log)


# THE DECK ON A FAKE MACRO
# The gain follows an RC charge that starts when en crosses half of VDD, from a thousandth of its
# settled value. A window at delay t then holds the mean of that charge over its 40 periods.
MACRO = """.subckt noolin rfin out vdd vss code0 code1 code2 code3 en
Rin rfin vss 50
Bawake awake vss V = max(0, min(1, 2*v(en)/{{vdd}} - 0.5))
Rtau awake wake 1k
Ctau wake vss {capacitance}
Bout out vss V = {amplitude}*(1e-3 + v(wake))*v(rfin)
Rcode0 code0 vss 1meg
Rcode1 code1 vss 1meg
Rcode2 code2 vss 1meg
Rcode3 code3 vss 1meg
Ren en vss 1meg
.ends noolin
"""
WINDOW = 40 / 7.25e9


def expected_db(delay_ns, tau):
    start = delay_ns * 1e-9
    charge = 1 - tau / WINDOW * (math.exp(-start / tau) - math.exp(-(start + WINDOW) / tau))
    return 20 * math.log10((1e-3 + charge) / (1 + 1e-3))


def run_deck(folder, tau, gain_db=17.5):
    for name in ("circuits", "benches"):
        (folder / name).mkdir()
    for name in ("wake_envelope.sp", "mixer_load.sp", "code.sp"):
        shutil.copy(ROOT / "benches" / name, folder / "benches" / name)
    amplitude = 10 ** (gain_db / 20) / (1 + 1e-3)
    (folder / "circuits" / "noolin.sp").write_text(MACRO.format(capacitance=tau / 1e3, amplitude=amplitude))
    lines = (folder / "benches" / "wake_envelope.sp").read_text().splitlines()
    deck = folder / "run.sp"
    deck.write_text("\n".join([lines[0], spice.header("tt")] + lines[1:]) + "\n")
    return spice.run(deck, folder)


def test_deck_log_gives_the_known_envelope(tmp_path):
    settled, gains = wake_envelope.read_log(run_deck(tmp_path, 60e-9))
    assert settled == pytest.approx(17.5, abs=1e-3)
    assert gains[0] - settled < -25
    for delay in (20, 120, 140, 300, 1000):
        assert gains[delay] - settled == pytest.approx(expected_db(delay, 60e-9), abs=0.02), delay
    assert expected_db(120, 60e-9) < -1.15 and expected_db(140, 60e-9) > -0.9
    assert wake_envelope.within_from(gains, settled) == 140


def test_deck_log_of_a_slow_wake_is_never_within(tmp_path):
    settled, gains = wake_envelope.read_log(run_deck(tmp_path, 1e-6))
    assert gains[1000] - settled == pytest.approx(expected_db(1000, 1e-6), abs=0.02)
    assert wake_envelope.within_from(gains, settled) is None


# RUN FOLDERS
def test_run_folder_is_read(tmp_path):
    run_folder(tmp_path, "ss_cold", SS_COLD)
    found = wake_envelope.read_run(tmp_path / "ss_cold", "ss_cold")
    assert (found.corner, found.error, found.settled_db, found.within_from) == ("ss_cold", None, 17.1033, 540)


@pytest.mark.parametrize("log, netlist, message", [
    (replaced(TT, "gain_db_500 = 17.6886\n", ""), EXTRACTED, "run.log: the log lacks 1 of 51 windows"),
    (replaced(TT, "gain_db_500 = 17.6886", "gain_db_500 = 1x.6886"), EXTRACTED, "run.log: line .* is garbled"),
    (replaced(TT, "wake envelope done\n", ""), EXTRACTED, "run.log: the log stops before"),
    (TT, "* The cells of bench wake_envelope\n.subckt noolin_core rfin out\n", "is not the extracted core"),
    (TT, None, "is not the extracted core"),
    (None, EXTRACTED, "run.log was not written"),
])
def test_broken_run_folder_is_a_failed_run(tmp_path, log, netlist, message):
    run_folder(tmp_path, "tt", log, netlist)
    found = wake_envelope.read_run(tmp_path / "tt", "tt")
    assert found.settled_db is None and found.gains_db == {}
    assert found.error and re.search(message, found.error)


def test_missing_run_folder_is_a_failed_run(tmp_path):
    found = wake_envelope.read_run(tmp_path / "tt", "tt")
    assert found.error == f"{tmp_path / 'tt' / 'spec' / 'wake_envelope' / 'tt' / 'run.log'} was not written"


# DOCUMENT
def test_report_tables_and_sentences():
    text = wake_envelope.report([envelope("tt"), envelope("ss_cold")], "make wake-envelope", "commit abc1234",
                                STARTED, "build/wake_envelope")
    lines = text.splitlines()
    assert lines[0] == "# Gain of a tone through the wake-up from en"
    assert "Written by tools/wake_envelope.py (`make wake-envelope`). Do not edit by hand." in lines
    assert ("We ran `make wake-envelope` on commit abc1234, starting at 2026-12-24 22:33 UTC, with its runs in "
            "build/wake_envelope. Each corner is one run of "
            "`signoff sim tools/recorded_runs.toml wake_envelope --corner CORNER`.") in lines
    assert "We read those runs again" not in text
    for words in ("extracted layout of noolin_core", "-30 dBm tone at 7.25 GHz", "40-period window",
                  "every 20 ns up to 1 us", "8 ps steps", "trapezoidal rule", "en rises at 20 ns with a 100 ps edge",
                  "The settled gain comes from .ac with en high."):
        assert words in text
    summary = lines.index("| corner | settled gain (dB) | windows against the settled gain |")
    assert lines[summary + 2:summary + 4] == ["| tt | 17.72 | within 1 dB from 140 ns on |",
                                             "| ss_cold | 17.10 | within 1 dB from 540 ns on |"]
    table = lines.index("| delay (ns) | tt gain (dB) | ss_cold gain (dB) |")
    assert lines[table - 2] == "## Gain against delay"
    assert lines[table + 2] == "| 0 | -42.32 | -42.93 |"
    assert "| 140 | 16.81 | 13.10 |" in lines
    assert "| 500 | 17.69 | 14.73 |" in lines
    assert lines[-1] == "| 1000 | 17.69 | 17.08 |"
    assert len(lines) - table == 53
    assert "failed" not in text


def test_report_in_the_other_order_follows_the_corners():
    text = wake_envelope.report([envelope("ss_cold"), envelope("tt")], "make wake-envelope", "commit abc1234",
                                STARTED, "build/wake_envelope")
    assert "| corner | settled gain (dB) | windows against the settled gain |\n|---|---|---|\n" \
           "| ss_cold | 17.10 | within 1 dB from 540 ns on |\n| tt | 17.72 | within 1 dB from 140 ns on |\n" in text
    assert "| delay (ns) | ss_cold gain (dB) | tt gain (dB) |" in text
    assert "| 140 | 13.10 | 16.81 |" in text


def test_report_lists_a_failed_run():
    failed = wake_envelope.Envelope("ss_cold", error="build/wake_envelope/ss_cold.log: signoff exited with 2")
    text = wake_envelope.report([envelope("tt"), failed], "make wake-envelope", "commit abc1234", STARTED,
                                "build/wake_envelope")
    assert "| ss_cold | failed | failed |" in text
    assert "- The run at ss_cold failed: build/wake_envelope/ss_cold.log: signoff exited with 2" in text
    assert "| 140 | 16.81 | failed |" in text


def test_report_read_again_names_the_run_and_the_reading():
    text = wake_envelope.report([envelope("tt")], HAND_COMMAND, "commit 53e1c30", STARTED, "build/wake_envelope",
                                "python3 tools/wake_envelope.py --read-only")
    assert "Written by tools/wake_envelope.py (`python3 tools/wake_envelope.py --read-only`)." in text
    assert (f"We ran `{HAND_COMMAND}` on commit 53e1c30, starting at 2026-12-24 22:33 UTC, with its runs in "
            "build/wake_envelope. We read those runs again with `python3 tools/wake_envelope.py --read-only`.") in text


# RUNNING
# The fake signoff copies CORNER.log from the folder in WAKE_ENVELOPE_LOGS as its run's
# ngspice log, and exits with 2 where there is none.
@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "wake_envelope_signoff.sh", folder / "signoff")
    (folder / "signoff").chmod(0o755)
    logs = tmp_path / "logs"
    logs.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("WAKE_ENVELOPE_LOGS", str(logs))
    monkeypatch.delenv("MAKELEVEL", raising=False)
    monkeypatch.setattr(recorded_runs, "provenance",
                        lambda command: recorded_runs.Provenance("abc1234", (), STARTED, command))
    return logs


def arguments(tmp_path, *more):
    return ["--out", str(tmp_path / "runs"), "--report", str(tmp_path / "record.md"), *more]


@pytest.mark.parametrize("corners, sleeps", [(["tt", "ss_cold"], (0.6, 0)), (["ss_cold", "tt"], (0.6, 0))])
def test_running_mode_records_each_corner_in_its_column(tmp_path, fake_signoff, capsys, corners, sleeps):
    for corner, sleep in zip(corners, sleeps):
        (fake_signoff / f"{corner}.log").write_text(LOGS[corner])
        (fake_signoff / f"{corner}.sleep").write_text(str(sleep))
    given = arguments(tmp_path, "--corners", *corners)
    assert wake_envelope.main(given) == 0
    text = (tmp_path / "record.md").read_text()
    assert capsys.readouterr().out == text + "\n"
    command = "python3 tools/wake_envelope.py " + " ".join(given)
    assert f"We ran `{command}` on commit abc1234, starting at {STARTED}, with its runs in {tmp_path / 'runs'}." \
        in text
    assert f"| delay (ns) | {corners[0]} gain (dB) | {corners[1]} gain (dB) |" in text
    gains = {"tt": "16.81", "ss_cold": "13.10"}
    assert f"| 140 | {gains[corners[0]]} | {gains[corners[1]]} |" in text
    assert "| tt | 17.72 | within 1 dB from 140 ns on |" in text
    assert "| ss_cold | 17.10 | within 1 dB from 540 ns on |" in text

    out = tmp_path / "runs"
    for corner in corners:
        first = (out / f"{corner}.log").read_text().partition("\n")[0]
        assert first == \
            f"signoff sim tools/recorded_runs.toml wake_envelope --corner {corner} -j 1 --out {out / corner}"
        assert (out / corner / "spec" / "wake_envelope" / corner / "run.log").read_text() == LOGS[corner]
    assert json.loads((tmp_path / "runs_provenance.json").read_text()) == [command, "commit abc1234", STARTED]


def test_options_default_to_tt_and_ss_cold_on_two_workers():
    given = wake_envelope.options([])
    assert (given.corners, given.workers, given.read_only) == (["tt", "ss_cold"], 2, False)
    assert (given.out, given.report) == ("build/wake_envelope", "doc/runs/wake_envelope.md")
    given = wake_envelope.options(["--corners", "ss_cold", "tt", "ff_cold", "--workers", "3", "--read-only"])
    assert (given.corners, given.workers, given.read_only) == (["ss_cold", "tt", "ff_cold"], 3, True)


@pytest.mark.parametrize("broken", ["garbled", "signoff"])
def test_failed_run_is_recorded_and_exits_1(tmp_path, fake_signoff, capsys, broken):
    (fake_signoff / "tt.log").write_text(TT)
    if broken == "garbled":
        (fake_signoff / "ss_cold.log").write_text(replaced(SS_COLD, "gain_db_500 = 14.7345", "gain_db_500 = 14.7x45"))
    assert wake_envelope.main(arguments(tmp_path)) == 1
    text = (tmp_path / "record.md").read_text()
    assert "| tt | 17.72 | within 1 dB from 140 ns on |" in text
    assert "| ss_cold | failed | failed |" in text
    assert "| 140 | 16.81 | failed |" in text
    reason = r"run.log: line \d+ is garbled: 'gain_db_500 = 14.7x45'" if broken == "garbled" else \
        re.escape(f"signoff exited with 2; see {tmp_path / 'runs' / 'ss_cold.log'}")
    assert re.search(r"(?m)^- The run at ss_cold failed: .*" + reason + "$", text)
    assert capsys.readouterr().err == f"wake_envelope: failed runs, recorded in {tmp_path / 'record.md'}: ss_cold\n"


def test_corner_given_twice_fails(tmp_path, fake_signoff):
    with pytest.raises(wake_envelope.WakeError, match="given twice"):
        wake_envelope.main(arguments(tmp_path, "--corners", "tt", "tt"))
    assert not (tmp_path / "runs").exists()


# READ-ONLY
def test_read_only_without_a_stamp_fails(tmp_path, fake_signoff):
    for corner in ("tt", "ss_cold"):
        run_folder(tmp_path / "runs", corner, LOGS[corner])
        (tmp_path / "runs" / f"{corner}.log").write_text(HAND_COMMAND.replace("CORNER", corner) + "\n")
    with pytest.raises(wake_envelope.WakeError, match=r"runs_provenance.json was not written, so the runs in .* "
                                                      "are not of this command"):
        wake_envelope.main(arguments(tmp_path, "--read-only"))
    assert not (tmp_path / "record.md").exists()


def test_read_only_with_a_garbled_stamp_fails(tmp_path, fake_signoff):
    (tmp_path / "runs_provenance.json").write_text('["make wake-envelope", "commit abc1234"]')
    with pytest.raises(wake_envelope.WakeError, match="does not hold the command, the tree and the start"):
        wake_envelope.main(arguments(tmp_path, "--read-only"))


@pytest.mark.parametrize("first_line", [None, "signoff sim tools/recorded_runs.toml wake_envelope --corner ss_cold\n",
                                        "wake_envelope tt: sum_in_phase=-6.5e-15..5.2e-13\n"])
def test_read_only_without_the_command_beside_a_run_fails(tmp_path, fake_signoff, first_line):
    (tmp_path / "runs_provenance.json").write_text(json.dumps([HAND_COMMAND, "commit 53e1c30", STARTED]))
    for corner in ("tt", "ss_cold"):
        run_folder(tmp_path / "runs", corner, LOGS[corner])
    (tmp_path / "runs" / "ss_cold.log").write_text(HAND_COMMAND.replace("CORNER", "ss_cold") + "\n")
    if first_line is not None:
        (tmp_path / "runs" / "tt.log").write_text(first_line)
    with pytest.raises(wake_envelope.WakeError, match="tt.log holds no run of wake_envelope at tt"):
        wake_envelope.main(arguments(tmp_path, "--read-only"))


def test_read_only_reads_runs_made_by_hand(tmp_path, fake_signoff):
    (tmp_path / "runs_provenance.json").write_text(json.dumps([HAND_COMMAND, "commit 53e1c30", STARTED]))
    for corner in ("tt", "ss_cold"):
        run_folder(tmp_path / "runs", corner, LOGS[corner])
        (tmp_path / "runs" / f"{corner}.log").write_text(HAND_COMMAND.replace("CORNER", corner) + "\n")
    given = arguments(tmp_path, "--read-only")
    assert wake_envelope.main(given) == 0
    text = (tmp_path / "record.md").read_text()
    reading = "python3 tools/wake_envelope.py " + " ".join(given)
    assert f"Written by tools/wake_envelope.py (`{reading}`). Do not edit by hand." in text
    assert (f"We ran `{HAND_COMMAND}` on commit 53e1c30, starting at {STARTED}, with its runs in {tmp_path / 'runs'}. "
            f"We read those runs again with `{reading}`.") in text
    assert "| ss_cold | 17.10 | within 1 dB from 540 ns on |" in text


def test_read_only_after_a_run_names_the_run_s_command(tmp_path, fake_signoff):
    for corner in ("tt", "ss_cold"):
        (fake_signoff / f"{corner}.log").write_text(LOGS[corner])
    made = arguments(tmp_path)
    assert wake_envelope.main(made) == 0
    shutil.rmtree(fake_signoff)
    assert wake_envelope.main(arguments(tmp_path, "--read-only")) == 0
    text = (tmp_path / "record.md").read_text()
    assert f"We ran `python3 tools/wake_envelope.py {' '.join(made)}` on commit abc1234" in text
    assert "We read those runs again with `python3 tools/wake_envelope.py" in text


def test_read_only_lists_a_broken_run_as_failed(tmp_path, fake_signoff):
    (tmp_path / "runs_provenance.json").write_text(json.dumps([HAND_COMMAND, "commit 53e1c30", STARTED]))
    run_folder(tmp_path / "runs", "tt", TT)
    run_folder(tmp_path / "runs", "ss_cold", replaced(SS_COLD, "wake envelope done\n", ""))
    for corner in ("tt", "ss_cold"):
        (tmp_path / "runs" / f"{corner}.log").write_text(HAND_COMMAND.replace("CORNER", corner) + "\n")
    assert wake_envelope.main(arguments(tmp_path, "--read-only")) == 1
    text = (tmp_path / "record.md").read_text()
    assert "| ss_cold | failed | failed |" in text
    assert "run.log: the log stops before 'wake envelope done'" in text
