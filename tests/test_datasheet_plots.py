import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as plots  # noqa: E402
import power_sweep  # noqa: E402
import wake_envelope  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
OUTSIDE = [4000, 4500, 5000, 5500, 9000, 9500, 10000, 10500, 11000]
BAND = list(range(6000, 8501, 100))


def frequency_log(code=6, gain=16.0, worst_first=True, frequencies=None, nf_text=None, done=True):
    frequencies = frequencies if frequencies is not None else sorted(OUTSIDE + BAND)
    lines = [f"code_applied = {code}.00000007e+00"]
    for index, mhz in enumerate(frequencies):
        # the worst in-band figure at the first band point, or at the last
        edge = (mhz == 6000) if worst_first else (mhz == 8500)
        lines += [f"gain_db_{mhz} = {gain - (2.0 if edge else 0.0) + index * 1e-3}",
                  f"s11_db_{mhz} = {-10.0 + (3.0 if edge else 0.0)}"]
    for mhz in frequencies:
        edge = (mhz == 6000) if worst_first else (mhz == 8500)
        lines.append(f"nf_db_{mhz} = {nf_text or (3.5 + (1.0 if edge else 0.0))}")
    if done:
        lines.append(plots.FREQUENCY_DONE)
    return "\n".join(lines) + "\n"


def curves(worst_first=True):
    return [plots.run_log_curve(frequency_log(code, 16.0 + i, worst_first), corner, code)
            for i, (corner, code) in enumerate(zip(CORNERS, (6, 10, 12, 5)))]


def frequency_document(tmp_path, worst_first=True, name="frequency.md"):
    text = plots.frequency_report(curves(worst_first), "make frequency", "commit 146fee3", "now", "given codes")
    path = tmp_path / name
    path.write_text(text)
    return path, text


def power_document(tmp_path, compression=True):
    two = {code: [power_sweep.TwoTone(p, (p + 17.0, p + 17.1), (3 * p - 15.0, 3 * p - 16.0), 15.0)
                  for p in (-35.0, -20.0, -5.0)] for code in (6, 0)}
    one = [power_sweep.OneTone(p, p + g) for p, g in ((-35, 17.5), (-9, 17.4), (-5, 16.9), (-1, 15.5))]
    point = power_sweep.compression_point(one) if compression else None
    path = tmp_path / "power_sweep.md"
    path.write_text(power_sweep.report(two, one, point, (6, 0), "make power-sweep", "commit 146fee3", "now"))
    return path


# CODES
def test_codes_on_the_command_line():
    assert plots.parse_codes("tt=6,ss_hot=10,ss_cold=12,ff_cold=5", CORNERS) == \
        {"tt": 6, "ss_hot": 10, "ss_cold": 12, "ff_cold": 5}


@pytest.mark.parametrize("text, message", [
    ("tt=6,ss_hot=10,ss_cold=12", "no code given for ff_cold"),
    ("tt=6,ss_hot=10,ss_cold=12,ff_cold=5,nokit=3", "not a signed-off corner"),
    ("tt=6,tt=7,ss_hot=10,ss_cold=12,ff_cold=5", "twice"),
    ("tt=16,ss_hot=10,ss_cold=12,ff_cold=5", "outside 0 to 15"),
    ("tt:6,ss_hot=10,ss_cold=12,ff_cold=5", "unreadable"),
])
def test_wrong_codes_fail(text, message):
    with pytest.raises(plots.DatasheetError, match=message):
        plots.parse_codes(text, CORNERS)


def test_codes_from_a_signoff_run(tmp_path):
    for corner, code in zip(CORNERS, (6, 10, 12, 5)):
        folder = tmp_path / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = {code}\niip3_dbm = 14.7\n")
    assert plots.signoff_codes(tmp_path, CORNERS) == {"tt": 6, "ss_hot": 10, "ss_cold": 12, "ff_cold": 5}
    (tmp_path / "spec" / "trim" / "ss_cold" / "command.log").write_text("trim: ngspice stopped\n")
    with pytest.raises(plots.DatasheetError, match="0 code lines"):
        plots.signoff_codes(tmp_path, CORNERS)
    (tmp_path / "spec" / "trim" / "ss_cold" / "command.log").unlink()
    with pytest.raises(plots.DatasheetError, match="does not exist"):
        plots.signoff_codes(tmp_path, CORNERS)


# FREQUENCY RUN LOG
def test_frequency_log_is_read():
    curve = plots.run_log_curve(frequency_log(), "tt", 6)
    assert len(curve.megahertz) == 35 and len(curve.band("gain")) == 26
    assert min(curve.band("gain")) == pytest.approx(14.0 + 4e-3)
    assert max(curve.band("nf")) == 4.5


@pytest.mark.parametrize("log, message", [
    (frequency_log(done=False), "stops before its end"),
    (frequency_log(code=10), "applied code"),
    (frequency_log(nf_text="nan"), "is nan"),
    (frequency_log(frequencies=sorted(OUTSIDE + BAND[:-1])), "25 points in the band"),
    (frequency_log().replace("nf_db_7200 = 3.5\n", ""), "other frequencies"),
    (frequency_log().replace("gain_db_7300", "gain_db_7200"), "printed twice"),
])
def test_broken_frequency_log_fails(log, message):
    with pytest.raises(plots.DatasheetError, match=message):
        plots.run_log_curve(log, "tt", 6)


def test_extracted_run_is_required(tmp_path):
    folder = tmp_path / "spec" / "frequency" / "tt_code_6.0"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench frequency\n* noolin_core, schematic\n")
    (folder / "run.log").write_text(frequency_log())
    with pytest.raises(plots.DatasheetError, match="not the extracted core"):
        plots.read_frequency_run(tmp_path, "tt", 6)
    (folder / "cells.spice").write_text("* The cells of bench frequency\n* noolin_core, extracted by Magic\n")
    assert plots.read_frequency_run(tmp_path, "tt", 6).code == 6


# FREQUENCY TABLE
@pytest.mark.parametrize("worst_first", [True, False])
def test_band_summary_takes_the_worst_at_either_edge(tmp_path, worst_first):
    _path, text = frequency_document(tmp_path, worst_first)
    gain = 14.0 + (4e-3 if worst_first else 29e-3)
    assert f"| tt | 6 | {gain:.2f} | -7.00 | 4.50 |" in text


def test_frequency_table_reads_back(tmp_path):
    path, _text = frequency_document(tmp_path)
    found, run = plots.read_frequency(path, CORNERS)
    assert run == "146fee3"
    assert found["ss_cold"].code == 12
    assert found["ss_hot"].megahertz[0] == 4000 and found["ss_hot"].megahertz[-1] == 11000
    assert found["ff_cold"].values["gain"][0] == pytest.approx(19.0, abs=0.01)
    assert found["tt"].values["s11"][4] == -7.0


def test_frequency_table_without_a_corner_fails(tmp_path):
    path, _text = frequency_document(tmp_path)
    with pytest.raises(plots.DatasheetError, match="corner nokit"):
        plots.read_frequency(path, CORNERS + ["nokit"])


def test_garbled_frequency_row_fails(tmp_path):
    path, text = frequency_document(tmp_path)
    lines = text.splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("| 7.20 |"))
    lines[row] = lines[row].replace("| 7.20 |", "| 7.2O |")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.DatasheetError, match=rf"frequency.md:{row + 1}: unreadable number '7.2O'"):
        plots.read_frequency(path, CORNERS)
    lines[row] = lines[row].replace("| 7.2O |", "| 7.20 | 1.0 |")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.DatasheetError, match="14 cells, expected 13"):
        plots.read_frequency(path, CORNERS)


def test_missing_frequency_table_fails(tmp_path):
    with pytest.raises(plots.DatasheetError, match="no such file"):
        plots.read_frequency(tmp_path / "frequency.md", CORNERS)


def test_frequency_table_without_its_run_fails(tmp_path):
    path, text = frequency_document(tmp_path)
    path.write_text(text.replace("commit 146fee3", "an unknown tree"))
    with pytest.raises(plots.DatasheetError, match="names no commit"):
        plots.read_frequency(path, CORNERS)


# IIP3 AGAINST CODE
def test_iip3_sweep_is_read():
    found, run = plots.read_iip3_sweep(CASES / "datasheet_iip3_sweep.md", CORNERS)
    assert run == "25e1db8 with changes"
    assert {corner: curve.picked for corner, curve in found.items()} == \
        {"tt": 6, "ss_hot": 10, "ss_cold": 12, "ff_cold": 5}
    assert found["tt"].two_tone[6] == 14.71 and found["tt"].predicted[6] == 15.12
    assert found["ff_cold"].two_tone[0] == 8.46 and found["ss_cold"].predicted[15] == 10.30


def test_garbled_iip3_sweep_fails():
    with pytest.raises(plots.DatasheetError, match=r"datasheet_iip3_sweep_garbled.md:18: unreadable number '1x.91'"):
        plots.read_iip3_sweep(CASES / "datasheet_iip3_sweep_garbled.md", CORNERS)


def test_iip3_sweep_without_a_corner_or_a_code_fails(tmp_path):
    with pytest.raises(plots.DatasheetError, match="no two-tone column at corner nokit"):
        plots.read_iip3_sweep(CASES / "datasheet_iip3_sweep.md", CORNERS + ["nokit"])
    text = (CASES / "datasheet_iip3_sweep.md").read_text()
    path = tmp_path / "iip3_sweep.md"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("| 9 |")) + "\n")
    with pytest.raises(plots.DatasheetError, match=r"codes \[9\]"):
        plots.read_iip3_sweep(path, CORNERS)


def test_recorded_iip3_sweep_is_readable():
    found, _run = plots.read_iip3_sweep(ROOT / "doc" / "runs" / "iip3_sweep.md", CORNERS)
    assert set(found) == set(CORNERS)


# POWER SWEEP
def test_power_sweep_reads_back(tmp_path):
    found, run = plots.read_power_sweep(power_document(tmp_path))
    assert run == "146fee3"
    assert found.codes == (6, 0) and found.one_tone_code == 6
    assert found.two_tone[6][0] == (-35.0, -18.0, -120.0)
    assert found.two_tone[0][2] == (-5.0, 12.0, -30.0)
    assert found.one_tone[-1] == (-1.0, 14.5)
    assert found.compression == pytest.approx(-5 + 4 * 0.4 / 1.4, abs=0.01)


def test_power_sweep_without_compression_says_so(tmp_path):
    path = power_document(tmp_path, compression=False)
    assert plots.read_power_sweep(path)[0].compression is None
    path.write_text(path.read_text().replace("is not measured", "is left out"))
    with pytest.raises(plots.DatasheetError, match="no compression point"):
        plots.read_power_sweep(path)


def test_garbled_power_sweep_fails(tmp_path):
    path = power_document(tmp_path)
    text = path.read_text()
    assert "| -9 | 8.40 |" in text
    path.write_text(text.replace("| -9 | 8.40 |", "| -9 | 8.4O |"))
    with pytest.raises(plots.DatasheetError, match="unreadable number '8.4O'"):
        plots.read_power_sweep(path)
    path = power_document(tmp_path)
    path.write_text(path.read_text().replace("## One tone at code 6", "## One tone"))
    with pytest.raises(plots.DatasheetError, match="0 tables headed"):
        plots.read_power_sweep(path)


# MISMATCH SAMPLES
def test_mismatch_samples_are_read():
    after, before = plots.read_mismatch(CASES / "datasheet_values.csv")
    assert after == [14.876, 13.835, 15.25]
    assert before == [14.5, 13.828, 15.1]


@pytest.mark.parametrize("case, message", [
    ("datasheet_values_garbled.csv", "unreadable number 'fourteen'"),
    ("datasheet_values_unpaired.csv", "differ"),
    ("no_such_values.csv", "no such file"),
])
def test_broken_mismatch_samples_fail(case, message):
    with pytest.raises(plots.DatasheetError, match=message):
        plots.read_mismatch(CASES / case)


# PLOTS
def test_plots_are_small_pngs(tmp_path):
    frequency, _text = frequency_document(tmp_path)
    signoff = tmp_path / "signoff"
    (signoff / "spec").mkdir(parents=True)
    (signoff / "spec" / "values.csv").write_text((CASES / "datasheet_values.csv").read_text())
    out = tmp_path / "plots"
    plots.main(["plots", "--signoff", str(signoff), "--frequency", str(frequency),
                "--iip3", str(CASES / "datasheet_iip3_sweep.md"), "--power", str(power_document(tmp_path)),
                "--wake", str(CASES / "wake_envelope_record.md"), "--out", str(out)])
    import matplotlib.image
    written = sorted(path.name for path in out.iterdir())
    assert written == ["gain_frequency.png", "iip3_code.png", "mismatch_iip3.png", "nf_frequency.png",
                       "power_sweep.png", "s11_frequency.png", "wake_envelope.png"]
    for name in written:
        path = out / name
        assert path.stat().st_size < 60_000
        assert matplotlib.image.imread(path).shape[:2] == (400, 640)


def test_iip3_sweep_ranked_by_the_model_is_read():
    found, run = plots.read_iip3_sweep(CASES / "datasheet_iip3_sweep_model.md", CORNERS)
    assert run == "8009ccd with changes"
    assert {corner: curve.picked for corner, curve in found.items()} == \
        {"tt": 7, "ss_hot": 10, "ss_cold": 14, "ff_cold": 7}
    assert found["tt"].ranking == "model" and found["tt"].predicted[7] == 15.41


def test_iip3_sweep_with_both_rankings_fails(tmp_path):
    text = (CASES / "datasheet_iip3_sweep_model.md").read_text()
    path = tmp_path / "iip3_sweep.md"
    path.write_text(text.replace("| ss_hot model |", "| ss_hot predicted |"))
    with pytest.raises(plots.DatasheetError, match="2 kinds of ranking"):
        plots.read_iip3_sweep(path, CORNERS)


# WAKE ENVELOPE
def wake_record(tmp_path, envelopes):
    path = tmp_path / "wake_envelope.md"
    path.write_text(wake_envelope.report(envelopes, "make wake-envelope", "commit 146fee3", "now",
                                         "build/wake_envelope"))
    return path


def wake_run(corner):
    log = (CASES / f"wake_envelope_{corner}.log").read_text()
    return wake_envelope.Envelope(corner, *wake_envelope.read_log(log))


def test_wake_envelope_record_is_read():
    found, run = plots.read_wake_envelope(CASES / "wake_envelope_record.md")
    assert run == "abc1234"
    assert list(found) == ["tt", "ss_cold"]
    assert (found["tt"].settled_db, found["ss_cold"].settled_db) == (17.72, 17.10)
    for curve in found.values():
        assert curve.delays_ns == [float(delay) for delay in range(0, 1001, 20)]
    assert found["tt"].gains_db[0] == -42.32 and found["tt"].gains_db[7] == 16.81
    assert found["ss_cold"].gains_db[25] == 14.73 and found["ss_cold"].gains_db[-1] == 17.08


def test_garbled_wake_envelope_record_fails():
    with pytest.raises(plots.DatasheetError, match=r"wake_envelope_record_garbled.md:27: unreadable number '13.1O'"):
        plots.read_wake_envelope(CASES / "wake_envelope_record_garbled.md")


@pytest.mark.parametrize("corners", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_wake_envelope_record_reads_back_in_either_order(tmp_path, corners):
    found, run = plots.read_wake_envelope(wake_record(tmp_path, [wake_run(corner) for corner in corners]))
    assert run == "146fee3" and tuple(found) == corners
    assert found["ss_cold"].gains_db[7] == 13.10 and found["tt"].gains_db[7] == 16.81


def test_wake_envelope_record_with_a_failed_run_fails(tmp_path):
    failed = wake_envelope.Envelope("ss_cold", error="signoff exited with 2")
    with pytest.raises(plots.DatasheetError, match="the run at ss_cold failed"):
        plots.read_wake_envelope(wake_record(tmp_path, [wake_run("tt"), failed]))


@pytest.mark.parametrize("old, new, message", [
    ("| tt | 17.72 |", "| ff_cold | 17.72 |", "holds corners"),
    ("| ss_cold | 17.10 | within", "| tt | 17.10 | within", "corner tt appears twice"),
    ("| 160 | 17.07 |", "| 100 | 17.07 |", "do not rise"),
    ("| 160 | 17.07 | 13.75 |", "| 160 | 17.07 |", "2 cells, expected 3"),
    ("| tt gain (dB) |", "| tt gain |", "unreadable column"),
    ("commit abc1234", "an unknown tree", "names no commit"),
])
def test_broken_wake_envelope_record_fails(tmp_path, old, new, message):
    text = (CASES / "wake_envelope_record.md").read_text()
    assert old in text
    path = tmp_path / "wake_envelope.md"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plots.DatasheetError, match=message):
        plots.read_wake_envelope(path)


def test_missing_wake_envelope_record_stops_the_plots(tmp_path):
    frequency, _text = frequency_document(tmp_path)
    out = tmp_path / "plots"
    message = "wake_envelope.md: no such file, so the wake envelope cannot be plotted"
    with pytest.raises(plots.DatasheetError, match=message):
        plots.main(["plots", "--signoff", str(tmp_path / "signoff"), "--frequency", str(frequency),
                    "--iip3", str(CASES / "datasheet_iip3_sweep.md"), "--power", str(power_document(tmp_path)),
                    "--wake", str(tmp_path / "wake_envelope.md"), "--out", str(out)])
    assert not out.exists()


def test_wake_limit_is_the_row_wake_time():
    assert plots.wake_limit_us(plots.recorded_runs.load(plots.SIGNOFF_CONFIG)) == 1
    with pytest.raises(plots.DatasheetError, match="no row wake_time"):
        plots.wake_limit_us({"spec": [{"name": "wake_time", "max": 1000, "unit": "ns"}]})
