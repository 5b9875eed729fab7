import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import mismatch  # noqa: E402
import trim  # noqa: E402


def curve(peak, height=16.0, default_value=12.0, default=15):
    """IIP3 against code with one peak, code 0 low and the default code at its own value."""
    values = {code: height - 0.5 * abs(code - peak) for code in trim.CODES}
    values[0] = 8.0
    values[default] = default_value
    return values


# PICK
@pytest.mark.parametrize("peak", [3, 11])
def test_trimmed_is_the_peak_and_untrimmed_the_default(peak):
    code, trimmed, untrimmed = mismatch.pick(curve(peak), 15)
    assert code == peak
    assert trimmed == pytest.approx(16.0)
    assert untrimmed == pytest.approx(12.0)


@pytest.mark.parametrize("first, second", [(2, 9), (9, 2)])
def test_higher_of_two_peaks_wins_in_both_orders(first, second):
    values = {code: 5.0 for code in trim.CODES}
    values[first], values[second] = 14.0, 13.0
    code, trimmed, untrimmed = mismatch.pick(values, 15)
    assert (code, trimmed, untrimmed) == (first, 14.0, 5.0)


def test_code_zero_is_never_picked():
    values = curve(6)
    values[0] = 30.0
    code, trimmed, _ = mismatch.pick(values, 15)
    assert code == 6 and trimmed == pytest.approx(16.0)


def test_default_code_at_the_peak_gives_no_gain():
    code, trimmed, untrimmed = mismatch.pick(curve(15, default_value=16.0), 15)
    assert code == 15 and trimmed == untrimmed


def test_missing_code_fails():
    values = curve(6)
    del values[9]
    with pytest.raises(trim.TrimError, match="not all"):
        mismatch.pick(values, 15)


def test_missing_default_code_fails():
    values = curve(6)
    del values[15]
    with pytest.raises(trim.TrimError, match="default code 15"):
        mismatch.pick(values, 15)


def test_non_finite_iip3_fails():
    values = curve(6)
    values[4] = math.nan
    with pytest.raises(trim.TrimError, match="finite"):
        mismatch.pick(values, 15)


# COMMAND
def run_command(environment):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "mismatch.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def inputs(tmp_path, netlist_text):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.2\n.temp 27\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(netlist_text)
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_SEED="7")


def test_command_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_command(environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "iip3_trimmed_dbm" not in result.stdout


def test_command_without_seed_fails(tmp_path):
    environment = inputs(tmp_path, ".subckt noolin_core rfin s x y out vpd vdd vss code0 code1 code2 code3 en\n.ends\n")
    del environment["SIGNOFF_SEED"]
    result = run_command(environment)
    assert result.returncode != 0
    assert "SIGNOFF_SEED" in result.stderr


def test_command_with_broken_netlist_fails(tmp_path):
    result = run_command(inputs(tmp_path, ".subckt noolin_core rfin s x\nXM1a x\n"))
    assert result.returncode != 0
    assert "mismatch:" in result.stderr
    assert "iip3_trimmed_dbm" not in result.stdout
