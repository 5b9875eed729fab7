import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spice  # noqa: E402

# FAKE MACRO
# Each bias line is a behavioural level behind a resistor, so that a probe current moves it by
# current times resistance. The level goes from its power-down value to its settled value as
# an RC charge that starts when en crosses half of VDD. The output copies rfin with a gain that
# moves by slope dB per volt of each line's offset from its settled value. The core is flat, with
# the idac gate named xbias_idac_gate as in the extraction that the benches simulate.
MACRO = """.subckt noolin rfin out vdd vss code0 code1 code2 code3 en
Bawake awake vss V = max(0, min(1, 2*v(en)/{{vdd}} - 0.5))
Bsupply vdd vss I = {off_current} + ({on_current} - {off_current})*v(awake)
{vpd}
Xcore rfin out vss awake vpd noolin_core
Rin rfin vss 50
Rcode0 code0 vss 1meg
Rcode1 code1 vss 1meg
Rcode2 code2 vss 1meg
Rcode3 code3 vss 1meg
Ren en vss 1meg
.ends noolin

.subckt noolin_core rfin out vss awake vpd
{vb1}
{vb2}
{idac_gate}
Bout out vss V = {out_level} + {amplitude}*pow(10, ({offsets})/20)*v(rfin)
.ends noolin_core
"""

# The schematic keeps the idac gate inside the bias generator's instance.
SCHEMATIC_BIAS = """Xbias awake gate_copy vss noolin_bias
.ends noolin_core

.subckt noolin_bias awake copy vss
{line}
Bcopy copy vss V = v(idac_gate)
.ends noolin_bias
"""

LINE = """Rtau_{name} awake wake_{name} 1k
Ctau_{name} wake_{name} vss {capacitance}
Bline_{name} source_{name} vss V = {settled} + ({off} - {settled})*(1 - v(wake_{name}))
Rline_{name} source_{name} {net} {resistance}"""

# Each resistance turns its line's probe current into a 2 mV shift.
RESISTANCE = {"vb1": 1e3, "vb2": 100, "idac_gate": 1e3, "vpd": 10e3}
SETTLED = {"vb1": 0.6, "vb2": 0.85, "idac_gate": 0.45, "vpd": 0.9}
OFF = {"vb1": 0.0, "vb2": 1.2, "idac_gate": 0.0, "vpd": 1.2}
SLOPE = {"vb1": 25.0, "vb2": -12.5, "idac_gate": 50.0, "vpd": 10.0}
NET = {"vb1": "vb1", "vb2": "vb2", "idac_gate": "xbias_idac_gate", "vpd": "vpd"}
FAST = 20e-9
WAKE_LIMIT = 1e-6
RUN_US = (WAKE_LIMIT + 40 / 7.25e9) * 1e6


def line(name, tau, off, net=None):
    return LINE.format(name=name, net=net or NET[name], capacitance=tau / 1e3, settled=SETTLED[name],
                       off=off, resistance=RESISTANCE[name])


def macro(tau=None, slope=None, off=None, gain_db=12.0, off_current=3e-6, on_current=5e-3,
          out_level=0.0, schematic=False):
    tau = {**{name: FAST for name in RESISTANCE}, **(tau or {})}
    slope = {**SLOPE, **(slope or {})}
    off = {**OFF, **(off or {})}
    lines = {name: line(name, tau[name], off[name]) for name in RESISTANCE}
    offsets = " + ".join(f"{slope[name]}*(v({NET[name]}) - {SETTLED[name]})" for name in RESISTANCE)
    text = MACRO.format(amplitude=10 ** (gain_db / 20), offsets=offsets, off_current=off_current,
                        on_current=on_current, out_level=out_level, **lines)
    if schematic:
        gate = line("idac_gate", tau["idac_gate"], off["idac_gate"], net="idac_gate")
        bias = SCHEMATIC_BIAS.format(line=gate)
        text = text.replace(lines["idac_gate"] + "\n", "").replace(".ends noolin_core\n", bias)
        text = text.replace("v(xbias_idac_gate)", "v(gate_copy)")
    return text


def make_tree(folder, text):
    (folder / "circuits").mkdir()
    (folder / "benches").mkdir()
    for name in ("wake.sp", "mixer_load.sp", "code.sp"):
        shutil.copy(ROOT / "benches" / name, folder / "benches" / name)
    if text is not None:
        (folder / "circuits" / "noolin.sp").write_text(text)
    return folder


def run_wake(folder):
    lines = (folder / "benches" / "wake.sp").read_text().splitlines()
    deck = folder / "run_wake.sp"
    deck.write_text("\n".join([lines[0], spice.header("tt")] + lines[1:]) + "\n")
    return spice.values(spice.run(deck, folder))


def settle_us(name, tau, band):
    return tau * math.log(abs(OFF[name] - SETTLED[name]) / band) * 1e6


def band(name):
    return 0.25 / abs(SLOPE[name])


# OFF CURRENT
@pytest.mark.parametrize("off_current, on_current", [(3e-6, 5e-3), (40e-6, 2e-3)])
def test_off_current_known_answer(tmp_path, off_current, on_current):
    values = run_wake(make_tree(tmp_path, macro(off_current=off_current, on_current=on_current)))
    assert values["off_current_ua"] == pytest.approx(off_current * 1e6, rel=0.01)
    assert values["settled_ma"] == pytest.approx(on_current * 1e3, rel=0.01)


# BANDS
def test_bands_known_answer(tmp_path):
    values = run_wake(make_tree(tmp_path, macro()))
    for name in RESISTANCE:
        assert values[f"band_{name}_mv"] == pytest.approx(band(name) * 1e3, rel=0.01), name


def test_flat_line_band_is_capped(tmp_path):
    values = run_wake(make_tree(tmp_path, macro(slope={"vb2": 0.0, "vpd": 2.5})))
    assert values["band_vb2_mv"] == pytest.approx(50.0, rel=0.001)
    assert values["band_vpd_mv"] == pytest.approx(50.0, rel=0.001)
    assert values["band_vb1_mv"] == pytest.approx(10.0, rel=0.01)
    assert values["band_idac_gate_mv"] == pytest.approx(5.0, rel=0.01)


# WAKE TIME
# Samples lie at most 2 ns apart, and the bench reads the last one outside the band.
@pytest.mark.parametrize("name", list(RESISTANCE))
def test_wake_known_answer(tmp_path, name):
    values = run_wake(make_tree(tmp_path, macro(tau={name: 100e-9})))
    assert values["wake_us"] == pytest.approx(settle_us(name, 100e-9, band(name)), abs=0.004)


@pytest.mark.parametrize("slow, fast", [("vb1", "vpd"), ("vpd", "vb1")])
def test_wake_takes_the_slower_line(tmp_path, slow, fast):
    values = run_wake(make_tree(tmp_path, macro(tau={slow: 150e-9, fast: 30e-9})))
    assert values["wake_us"] == pytest.approx(settle_us(slow, 150e-9, band(slow)), abs=0.004)


@pytest.mark.parametrize("name", ["vb1", "vpd"])
def test_wake_line_never_settles_reads_whole_run(tmp_path, name):
    values = run_wake(make_tree(tmp_path, macro(tau={name: 1e-3})))
    assert values["wake_us"] > 1.0
    assert values["wake_us"] == pytest.approx(RUN_US, abs=0.002)


# TRIM LEVEL
@pytest.mark.parametrize("off", [1.2, 0.6])
def test_trim_settle_known_answer(tmp_path, off):
    values = run_wake(make_tree(tmp_path, macro(tau={"vpd": 100e-9, "vb1": 200e-9}, off={"vpd": off})))
    assert values["trim_settle_us"] == pytest.approx(100e-9 * math.log(0.3 / 4.25e-3) * 1e6, abs=0.004)
    assert values["wake_us"] == pytest.approx(settle_us("vb1", 200e-9, band("vb1")), abs=0.004)


def test_trim_settle_never_settles_reads_whole_run(tmp_path):
    values = run_wake(make_tree(tmp_path, macro(tau={"vpd": 1e-3})))
    assert values["trim_settle_us"] == pytest.approx(RUN_US, abs=0.002)


# TONE GAIN
@pytest.mark.parametrize("gain_db", [12.0, 17.0])
def test_settled_gain_known_answer(tmp_path, gain_db):
    values = run_wake(make_tree(tmp_path, macro(gain_db=gain_db)))
    assert values["settled_gain_db"] == pytest.approx(gain_db, abs=0.001)
    assert values["gain_db"] == pytest.approx(gain_db, abs=0.02)
    assert values["gain_error_db"] < 0.02


# vb1 sits 80 mV off its settled level and holds there through the window, 2 dB at 25 dB/V.
@pytest.mark.parametrize("step_db", [-2.0, 2.0])
def test_gain_error_at_the_window(tmp_path, step_db):
    off = SETTLED["vb1"] + step_db / SLOPE["vb1"]
    values = run_wake(make_tree(tmp_path, macro(tau={"vb1": 1e-3}, off={"vb1": off})))
    held = math.exp(-(WAKE_LIMIT + 20 / 7.25e9) / 1e-3)
    assert values["settled_gain_db"] == pytest.approx(12.0, abs=0.001)
    assert values["gain_db"] == pytest.approx(12.0 + step_db * held, abs=0.03)
    assert values["gain_error_db"] == pytest.approx(abs(step_db) * held, abs=0.03)


def test_gain_ignores_output_dc_level(tmp_path):
    values = run_wake(make_tree(tmp_path, macro(out_level=0.6)))
    assert values["gain_db"] == pytest.approx(12.0, abs=0.03)
    assert values["gain_error_db"] < 0.03


# FAILURES
def test_wake_without_macro_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_wake(make_tree(tmp_path, None))


def test_wake_with_garbled_macro_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_wake(make_tree(tmp_path, macro().replace("Bout out vss V =", "Bout out vss V")))


# A probe that names no net lands on a new floating node, which the bench must refuse.
def test_wake_with_renamed_core_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_wake(make_tree(tmp_path, macro().replace("Xcore rfin", "Xother_core rfin")))


def test_wake_with_hierarchical_idac_gate_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_wake(make_tree(tmp_path, macro(schematic=True)))
