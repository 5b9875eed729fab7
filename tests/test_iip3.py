import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import iip3  # noqa: E402
import spice  # noqa: E402

AMPLITUDE = 0.05


def jittered_time(seed=1, shortest=0.5e-12, longest=2e-12, end=12.1e-9):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(end / shortest) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= end]


def two_tone(time, first=AMPLITUDE, second=AMPLITUDE):
    return (first * np.cos(2 * math.pi * 7.2e9 * time + 0.3)
            + second * np.cos(2 * math.pi * 7.3e9 * time + 1.1))


def expected_cubic(a1, a3, amplitude=AMPLITUDE, pin=-20.0):
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    product = abs(3 / 4 * a3 * amplitude ** 3)
    return pin + 10 * math.log10(fundamental / product)


def write_wrdata(path, time, signal, header=True):
    rows = [" time v(out)"] if header else []
    rows += [f" {t:.12e} {v:.12e}" for t, v in zip(time, signal)]
    path.write_text("\n".join(rows) + "\n")
    return path


# KNOWN CUBIC
@pytest.mark.parametrize("a3", [-0.8, 0.8, -3.0])
def test_cubic_on_ngspice_like_grid(a3):
    time = jittered_time()
    x = two_tone(time)
    reading = iip3.iip3(time, 3.0 * x + a3 * x ** 3)
    assert reading.iip3_dbm == pytest.approx(expected_cubic(3.0, a3), abs=0.01)


def test_doubling_the_cubic_costs_three_db():
    time = jittered_time()
    x = two_tone(time)
    once = iip3.iip3(time, 3.0 * x - 0.1 * x ** 3).iip3_dbm
    twice = iip3.iip3(time, 3.0 * x - 0.2 * x ** 3).iip3_dbm
    assert once - twice == pytest.approx(3.01, abs=0.02)


def test_available_power_moves_the_answer():
    time = jittered_time()
    x = two_tone(time)
    signal = 3.0 * x - 0.8 * x ** 3
    assert (iip3.iip3(time, signal, pin_dbm=-10).iip3_dbm
            - iip3.iip3(time, signal, pin_dbm=-20).iip3_dbm) == pytest.approx(10, abs=1e-9)


def test_settling_part_is_left_out():
    time = jittered_time()
    x = two_tone(time)
    signal = 3.0 * x - 0.8 * x ** 3
    signal = np.where(time < 1.9e-9, signal + 0.3 * np.sin(2 * math.pi * 7.1e9 * time), signal)
    assert iip3.iip3(time, signal).iip3_dbm == pytest.approx(expected_cubic(3.0, -0.8), abs=0.01)


# WORSE SIDE
def lines_signal(time, products):
    low, high = products
    return (1.0 * np.cos(2 * math.pi * 7.2e9 * time) + 0.8 * np.cos(2 * math.pi * 7.3e9 * time)
            + low * np.cos(2 * math.pi * 7.1e9 * time) + high * np.cos(2 * math.pi * 7.4e9 * time))


@pytest.mark.parametrize("products, worse", [((1e-3, 3e-3), "high"), ((3e-3, 1e-3), "low")])
def test_worse_side_in_both_orders(products, worse):
    time = jittered_time()
    reading = iip3.iip3(time, lines_signal(time, products))
    low = -20 + (0 - 20 * math.log10(products[0])) / 2
    high = -20 + (20 * math.log10(0.8) - 20 * math.log10(products[1])) / 2
    assert reading.low_dbm == pytest.approx(low, abs=0.01)
    assert reading.high_dbm == pytest.approx(high, abs=0.01)
    assert reading.iip3_dbm == min(reading.low_dbm, reading.high_dbm)
    assert reading.iip3_dbm == pytest.approx(min(low, high), abs=0.01)
    assert (reading.iip3_dbm == reading.high_dbm) == (worse == "high")


# OTHER PAIRS
def pair_tones(time, pair, amplitudes=(AMPLITUDE, AMPLITUDE)):
    return sum(a * np.cos(2 * math.pi * f * time + phase) for a, f, phase in zip(amplitudes, pair, (0.3, 1.1)))


def test_products_lie_beside_their_nearer_tones():
    assert iip3.products((6.0e9, 6.1e9)) == pytest.approx((5.9e9, 6.2e9), abs=1)
    assert iip3.products((8.5e9, 8.4e9)) == pytest.approx((8.6e9, 8.3e9), abs=1)
    assert iip3.products(iip3.TONES) == pytest.approx(iip3.PRODUCTS, abs=1)


@pytest.mark.parametrize("pair", [(7.2e9, 7.2e9), (0.0, 7.2e9), (3.0e9, 7.2e9), (math.nan, 7.2e9)])
def test_pair_that_is_no_two_tone_fails(pair):
    with pytest.raises(iip3.WaveformError):
        iip3.products(pair)


@pytest.mark.parametrize("pair", [(6.0e9, 6.1e9), (8.4e9, 8.5e9), (8.5e9, 8.4e9)])
@pytest.mark.parametrize("a3", [-0.8, 0.8])
def test_cubic_at_another_pair(pair, a3):
    time = jittered_time()
    x = pair_tones(time, pair)
    reading = iip3.iip3(time, 3.0 * x + a3 * x ** 3, tones=pair)
    assert reading.iip3_dbm == pytest.approx(expected_cubic(3.0, a3), abs=0.01)


def test_doubling_the_cubic_at_another_pair_costs_three_db():
    time = jittered_time()
    x = pair_tones(time, (6.0e9, 6.1e9))
    once = iip3.iip3(time, 3.0 * x - 0.1 * x ** 3, tones=(6.0e9, 6.1e9)).iip3_dbm
    twice = iip3.iip3(time, 3.0 * x - 0.2 * x ** 3, tones=(6.0e9, 6.1e9)).iip3_dbm
    assert once - twice == pytest.approx(3.01, abs=0.02)


def pair_lines(time, products):
    low, high = products
    return (1.0 * np.cos(2 * math.pi * 8.4e9 * time) + 0.8 * np.cos(2 * math.pi * 8.5e9 * time)
            + low * np.cos(2 * math.pi * 8.3e9 * time) + high * np.cos(2 * math.pi * 8.6e9 * time))


@pytest.mark.parametrize("products, worse", [((1e-3, 3e-3), "high"), ((3e-3, 1e-3), "low")])
def test_worse_side_at_another_pair_in_both_orders(products, worse):
    time = jittered_time()
    reading = iip3.iip3(time, pair_lines(time, products), tones=(8.4e9, 8.5e9))
    low = -20 + (0 - 20 * math.log10(products[0])) / 2
    high = -20 + (20 * math.log10(0.8) - 20 * math.log10(products[1])) / 2
    assert reading.low_dbm == pytest.approx(low, abs=0.01)
    assert reading.high_dbm == pytest.approx(high, abs=0.01)
    assert reading.iip3_dbm == pytest.approx(min(low, high), abs=0.01)
    assert (reading.iip3_dbm == reading.high_dbm) == (worse == "high")


def test_missing_tone_at_another_pair_fails():
    time = jittered_time()
    with pytest.raises(iip3.WaveformError, match="tone"):
        iip3.iip3(time, AMPLITUDE * np.cos(2 * math.pi * 8.4e9 * time), tones=(8.4e9, 8.5e9))
    # the default pair finds no tone in a two-tone at 6.0 and 6.1 GHz
    with pytest.raises(iip3.WaveformError, match="tone"):
        iip3.iip3(time, pair_tones(time, (6.0e9, 6.1e9)))


def test_pair_off_the_window_bins_fails():
    time = jittered_time()
    with pytest.raises(iip3.WaveformError, match="bin"):
        iip3.iip3(time, pair_tones(time, (6.05e9, 6.15e9)), tones=(6.05e9, 6.15e9))


def test_step_wider_than_asked_fails():
    time = jittered_time(shortest=1.5e-12, longest=2e-12)
    x = pair_tones(time, (6.0e9, 6.1e9))
    assert iip3.iip3(time, 3.0 * x - 0.8 * x ** 3, tones=(6.0e9, 6.1e9), max_step=2e-12).iip3_dbm == \
        pytest.approx(expected_cubic(3.0, -0.8), abs=0.01)
    with pytest.raises(iip3.WaveformError, match="step"):
        iip3.iip3(time, 3.0 * x - 0.8 * x ** 3, tones=(6.0e9, 6.1e9), max_step=1e-12)


def test_command_line_reads_another_pair(tmp_path):
    time = jittered_time()
    x = pair_tones(time, (8.4e9, 8.5e9))
    path = write_wrdata(tmp_path / "wave.txt", time, 3.0 * x - 0.8 * x ** 3)
    tool = str(ROOT / "tools" / "iip3.py")
    result = subprocess.run([sys.executable, tool, str(path), "--tones", "8.4e9", "8.5e9"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert spice.values(result.stdout)["iip3_dbm"] == pytest.approx(expected_cubic(3.0, -0.8), abs=0.01)
    result = subprocess.run([sys.executable, tool, str(path)], capture_output=True, text=True)
    assert result.returncode != 0 and "tone" in result.stderr


# NUMERICAL FLOOR
def test_linear_signal_floor_on_jittered_grid():
    time = jittered_time(seed=7, longest=3e-12)
    reading = iip3.iip3(time, 2.0 * two_tone(time))
    assert reading.floor_dbc < -90


LINEAR_DECK = """linear two-tone
V1 a 0 sin(0 63.2456m 7.2g)
V2 b a sin(0 63.2456m 7.3g)
Rs b in 50
C1 in 0 0.3p
L1 in 0 1.6n
R1 in mid 20
C2 mid out 0.2p
L2 out 0 2n
R2 out 0 300
.options method=gear reltol=1e-4
.control
set wr_vecnames
save v(out)
tran 2p 12n 0 2p
wrdata linear.txt v(out)
.endc
.end
"""


def test_linear_network_floor_from_ngspice(tmp_path):
    deck = tmp_path / "linear.sp"
    deck.write_text(LINEAR_DECK)
    spice.run(deck, tmp_path)
    time, signal = iip3.read_wrdata(tmp_path / "linear.txt", "v(out)")
    reading = iip3.iip3(time, signal)
    assert reading.floor_dbc < -90
    assert max(reading.tone_db) > -40


# READING
def test_reads_named_column_of_paired_scales(tmp_path):
    time = jittered_time()
    x = two_tone(time)
    path = tmp_path / "paired.txt"
    rows = [" time v(s) time v(out)"]
    rows += [f" {t:.12e} {0.0:.12e} {t:.12e} {v:.12e}" for t, v in zip(time, 3.0 * x - 0.8 * x ** 3)]
    path.write_text("\n".join(rows) + "\n")
    time_read, signal = iip3.read_wrdata(path, "v(out)")
    assert iip3.iip3(time_read, signal).iip3_dbm == pytest.approx(expected_cubic(3.0, -0.8), abs=0.01)
    with pytest.raises(iip3.WaveformError):
        iip3.read_wrdata(path, "v(x)")


def test_command_line_prints_figure(tmp_path):
    time = jittered_time()
    x = two_tone(time)
    path = write_wrdata(tmp_path / "wave.txt", time, 3.0 * x - 0.8 * x ** 3)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "iip3.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    figure = spice.values(result.stdout)["iip3_dbm"]
    assert figure == pytest.approx(expected_cubic(3.0, -0.8), abs=0.01)


# BROKEN INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(iip3.WaveformError):
        iip3.read_wrdata(tmp_path / "absent.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "iip3.py"), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["iip3_garbled.txt", "iip3_ragged.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(iip3.WaveformError):
        iip3.read_wrdata(CASES / name)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(iip3.WaveformError):
        iip3.read_wrdata(path)


def test_short_waveform_fails():
    time = jittered_time(end=9e-9)
    with pytest.raises(iip3.WaveformError, match="window"):
        iip3.iip3(time, two_tone(time))


def test_late_start_fails():
    time = jittered_time()
    time = time[time > 2.5e-9]
    with pytest.raises(iip3.WaveformError, match="window"):
        iip3.iip3(time, two_tone(time))


def test_coarse_steps_fail():
    time = jittered_time()
    time = np.concatenate([time[time < 5e-9], time[time > 5.02e-9]])
    with pytest.raises(iip3.WaveformError, match="step"):
        iip3.iip3(time, two_tone(time))


def test_backward_time_fails():
    time = jittered_time()
    time[3000], time[3001] = time[3001], time[3000]
    with pytest.raises(iip3.WaveformError, match="backwards"):
        iip3.iip3(time, two_tone(time))


def test_non_finite_sample_fails():
    time = jittered_time()
    signal = two_tone(time)
    signal[4000] = np.nan
    with pytest.raises(iip3.WaveformError):
        iip3.iip3(time, signal)


def test_missing_tone_fails():
    time = jittered_time()
    with pytest.raises(iip3.WaveformError, match="tone"):
        iip3.iip3(time, AMPLITUDE * np.cos(2 * math.pi * 7.2e9 * time))
    with pytest.raises(iip3.WaveformError, match="tone"):
        iip3.iip3(time, np.zeros_like(time))
