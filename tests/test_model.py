import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import iip3  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
FREQUENCY = 7.25e9
CARD_NUMBER = re.compile(r"([A-Za-z_]\w*)=(\S+)")


# FIXTURES
@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = tmp_path_factory.mktemp("model") / "noolin.osdi"
    result = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"openvaf failed: {result.stdout}{result.stderr}")
    return path


@pytest.fixture
def bare_init(tmp_path, monkeypatch):
    """A .spiceinit without the kit, standing for one that somebody else's SPICE_USERINIT_DIR holds."""
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


def simulate(folder, osdi, card, circuit, control):
    deck = folder / "model_deck.sp"
    deck.write_text("model test\n" + model.load_line(osdi) + card + circuit
                    + "\n.control\nset num_threads=1\n" + control + "\necho deck done\n.endc\n.end\n")
    log = spice.run(deck, folder)
    assert "deck done" in log
    return spice.values(log)


def card_of(values):
    return model.model_card("core", values, defaults=True)


INSTANCE = "Nmodel rfin s x y out vdd 0 core\nVdd vdd 0 1.2\n"


# PARAMETER LIST
def test_parameters_equal_the_declarations():
    model.check_declarations()
    assert len(model.PARAMETERS) == 186
    assert list(model.PARAMETERS) == model.declared()


def test_polynomial_terms_in_order():
    assert model.terms("a", 5)[:5] == ["a_1_0", "a_0_1", "a_2_0", "a_1_1", "a_0_2"]
    assert len(model.terms("a", 5)) == 20
    m = model.terms("m", 5, highest_first=3)
    assert len(m) == 17 and "m_4_0" not in m and "m_3_2" in m and m[-1] == "m_0_5"


@pytest.mark.parametrize("edit", ["missing", "extra", "repeated", "reordered"])
def test_declarations_that_differ_fail(tmp_path, edit):
    lines = model.SOURCE.read_text().splitlines(keepends=True)
    index = next(i for i, line in enumerate(lines) if "parameter real b_3 " in line)
    if edit == "missing":
        del lines[index]
    elif edit == "extra":
        lines.insert(index, "    parameter real b_8 = 0.0;\n")
    elif edit == "repeated":
        lines.insert(index, lines[index])
    else:
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
    source = tmp_path / "noolin.va"
    source.write_text("".join(lines))
    with pytest.raises(model.ModelError):
        model.check_declarations(source)


def test_source_without_parameters_fails(tmp_path):
    source = tmp_path / "empty.va"
    source.write_text("module nothing;\nendmodule\n")
    with pytest.raises(model.ModelError):
        model.declared(source)
    with pytest.raises(model.ModelError):
        model.declared(tmp_path / "absent.va")


# MODEL CARD
def read_card(text):
    lines = text.splitlines()
    assert lines[0] == ".model core6 noolin_core_model ("
    assert lines[-1] == "+ )"
    assert all(line.startswith("+ ") for line in lines[1:])
    body = " ".join(line[1:] for line in lines[1:-1])
    found = CARD_NUMBER.findall(body)
    assert len(found) == len(body.split())
    return {name: float(value) for name, value in found}


def test_card_round_trips():
    values = {name: (-1) ** index * math.pi * 10.0 ** (index % 31 - 15)
              for index, name in enumerate(model.PARAMETERS)}
    text = model.model_card("core6", values)
    assert max(len(line) for line in text.splitlines()) <= model.WIDTH
    back = read_card(text)
    assert list(back) == list(model.PARAMETERS)
    for name, value in values.items():
        assert back[name] == pytest.approx(value, rel=1e-11)


def test_card_keeps_twelve_digits():
    text = model.model_card("core6", {"b_3": 1.23456789012345}, defaults=True)
    assert read_card(text)["b_3"] == 1.23456789012
    assert "b_1" not in read_card(text)


@pytest.mark.parametrize("values", [
    {"b_8": 1.0},
    {"B_3": 1.0},
    {"b_3": math.nan},
    {"b_3": math.inf},
    {"b_3": "1e-3"},
    {"b_3": None},
    {"b_3": True},
])
def test_card_refuses_bad_values(values):
    with pytest.raises(model.ModelError):
        model.model_card("core6", values, defaults=True)


def test_card_refuses_missing_parameters():
    values = dict.fromkeys(model.PARAMETERS, 1.0)
    del values["noise_v"]
    with pytest.raises(model.ModelError):
        model.model_card("core6", values)
    assert "noise_v" not in model.model_card("core6", values, defaults=True)


@pytest.mark.parametrize("name", ["", "6core", "core 6", None])
def test_card_refuses_bad_names(name):
    with pytest.raises(model.ModelError):
        model.model_card(name, {}, defaults=True)


def test_wrapper_text():
    assert model.wrapper("core6").splitlines() == [
        ".subckt noolin_core rfin s x y out vpd vdd vss code0 code1 code2 code3 en",
        "Nmodel rfin s x y out vdd vss core6",
        ".ends noolin_core",
    ]


def test_missing_osdi_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.ModelError):
        model.osdi_path()
    with pytest.raises(model.ModelError):
        model.load_line(tmp_path / "absent.osdi")


def test_load_line_names_the_file(osdi):
    assert model.load_line(osdi).splitlines() == [".control", f"pre_osdi {osdi}", ".endc"]


# SIMULATION
def test_every_analysis_runs_at_defaults(osdi, tmp_path, monkeypatch):
    # the project's own .spiceinit, which loads the kit's models as well
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    loads = "".join(f"R{node} {node} 0 1k\n" for node in ("rfin", "s", "x", "y", "out"))
    circuit = INSTANCE + loads + "Vsource source 0 dc 0 ac 1 sin(0 0.1 7.2g)\nRsource source rfin 50\n"
    found = simulate(tmp_path, osdi, card_of({}), circuit, "\n".join([
        "op", "let op_out = v(out)", "let op_supply = i(vdd)", "print op_out op_supply",
        "ac lin 1 7.25g 7.25g", "let ac_rfin = mag(v(rfin))", "print ac_rfin",
        "tran 2p 0.2n", "let tran_out = maximum(abs(v(out)))", "print tran_out",
        "noise v(out) vsource lin 1 7.25g 7.25g",
        "let noise_out = onoise_spectrum", "print noise_out"]))
    assert found["op_out"] == 0 and found["op_supply"] == 0
    assert found["ac_rfin"] == pytest.approx(1000 / 1050, rel=1e-9)
    assert found["tran_out"] == 0
    assert found["noise_out"] > 0


def test_broken_load_line_fails(osdi, tmp_path, bare_init):
    deck = tmp_path / "model_deck.sp"
    deck.write_text("model test\n" + model.load_line(osdi).replace(str(osdi), str(osdi) + ".absent")
                    + card_of({}) + INSTANCE + ".control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_altermod_changes_the_card(osdi, tmp_path, bare_init):
    circuit = INSTANCE + "Vsource source 0 dc 1\nRsource source rfin 50\n" + "".join(
        f"R{node} {node} 0 1k\n" for node in ("s", "x", "y", "out"))
    found = simulate(tmp_path, osdi, card_of({"g_rr": 0.02}), circuit, "\n".join([
        "op", "let before = v(rfin)", "print before",
        "altermod core g_rr = 0.06", "op", "let after = v(rfin)", "print after"]))
    assert found["before"] == pytest.approx(0.5, rel=1e-9)
    assert found["after"] == pytest.approx(0.25, rel=1e-9)


# M1A
@pytest.mark.parametrize("a_1_0", [1e-3, -2e-3])
@pytest.mark.parametrize("ka_s", [0.0, 1.0])
def test_m1a_leaves_s_and_enters_x(osdi, tmp_path, bare_init, a_1_0, ka_s):
    values = {"v0_s": 0.25, "v0_x": 0.6, "a_1_0": a_1_0, "a_2_0": 0.01, "a_3_0": -0.05, "ka_s": ka_s}
    circuit = INSTANCE + "Vs s 0 dc 0.35\nVx x 0 dc 0.6\n" + "".join(
        f"R{node} {node} 0 1k\n" for node in ("rfin", "y", "out"))
    found = simulate(tmp_path, osdi, card_of(values), circuit,
                     "op\nlet into_x = -i(vx)\nlet into_s = -i(vs)\nprint into_x into_s")
    u = (0.35 - 0.25) * (1 - ka_s)
    expected = a_1_0 * u + 0.01 * u ** 2 - 0.05 * u ** 3
    assert found["into_x"] == pytest.approx(expected, rel=1e-9, abs=1e-15)
    assert found["into_s"] == pytest.approx(-expected, rel=1e-9, abs=1e-15)
    if ka_s:
        assert abs(found["into_x"]) < 1e-15
    else:
        assert found["into_x"] * a_1_0 > 0


# LINEAR NETWORK
def test_admittance_matches_g_and_c(osdi, tmp_path, bare_init):
    values = {"g_xx": 0.01, "g_xy": 0.002, "g_yx": -0.03, "g_yy": 0.02,
              "c_xx": 100e-15, "c_xy": 20e-15, "c_yx": -50e-15, "c_yy": 200e-15}
    circuit = INSTANCE + "Vx x 0 dc 0 ac 1\nVy y 0 dc 0 ac 0\n" + "".join(
        f"R{node} {node} 0 1k\n" for node in ("rfin", "s", "out"))
    lines = []
    for driven, other in (("x", "y"), ("y", "x")):
        lines += [f"alter @v{driven}[acmag] = 1", f"alter @v{other}[acmag] = 0", "ac lin 1 7.25g 7.25g"]
        for row in ("x", "y"):
            key = f"y_{row}{driven}"
            lines += [f"let {key}_r = real(-i(v{row}))", f"let {key}_i = imag(-i(v{row}))",
                      f"print {key}_r {key}_i"]
    found = simulate(tmp_path, osdi, card_of(values), circuit, "\n".join(lines))
    omega = 2 * math.pi * FREQUENCY
    for row in ("x", "y"):
        for column in ("x", "y"):
            expected = values[f"g_{row}{column}"] + 1j * omega * values[f"c_{row}{column}"]
            read = complex(found[f"y_{row}{column}_r"], found[f"y_{row}{column}_i"])
            assert abs(read - expected) < 1e-6 * abs(expected), (row, column, read, expected)


# NOISE
def noise_figure_db(noise_v):
    return 10 * math.log10(1 + noise_v ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS))


def test_noise_figure_follows_noise_v(osdi, tmp_path, bare_init):
    noise_v = 0.8e-9
    values = {"g_rr": 0.015, "c_rr": 150e-15, "g_or": 0.05, "g_oo": 0.004, "c_oo": 100e-15,
              "g_ss": 1e-3, "g_xx": 1e-3, "g_yy": 1e-3, "noise_v": noise_v}
    circuit = INSTANCE + "Vsource source 0 dc 0 ac 1\nRsource source rfin 50\n.temp 16.85\n"
    figure = f"10*log10(inoise_spectrum^2/(4*{BOLTZMANN}*{REFERENCE_KELVIN}*{SOURCE_OHMS}))"
    found = simulate(tmp_path, osdi, card_of(values), circuit, "\n".join([
        "noise v(out) vsource lin 1 7.25g 7.25g", f"let nf_set = {figure}", "print nf_set", "destroy all",
        "altermod core noise_v = 0", "noise v(out) vsource lin 1 7.25g 7.25g",
        f"let nf_zero = {figure}", "print nf_zero"]))
    assert noise_figure_db(noise_v) > 2
    assert found["nf_set"] == pytest.approx(noise_figure_db(noise_v), abs=0.05)
    assert found["nf_zero"] == pytest.approx(0, abs=0.05)


# TWO-TONE
CUBIC = 0.005
TWO_TONE = {"g_ss": 0.02, "g_xs": 0.04, "g_xx": 0.01, "kb_x": 1.0, "b_1": 0.01, "b_3": CUBIC,
            "a_3_0": CUBIC}


def closed_form(values, pin_dbm=iip3.PIN_DBM):
    """Tone and third-order product at x, to first order in the cubic terms.

    The source drives s through 50 ohm against g_ss. M1a's cubic, with its gate still,
    draws a_3_0 v_s^3 from x into s, and M1b at x with its gate on x adds b_3 v_x^3. The
    two partly cancel, so a wrong sign or size of either moves the product by 4 dB or more.
    """
    amplitude = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))
    source_conductance = 1 / SOURCE_OHMS
    at_s = amplitude * source_conductance / (source_conductance + values["g_ss"])
    resistance_s = 1 / (source_conductance + values["g_ss"])
    conductance_x = values["g_xx"] + values["b_1"]
    gain = -values["g_xs"] / conductance_x
    tone = gain * at_s
    drive = values["a_3_0"] * (values["g_xs"] * resistance_s + 1) + values["b_3"] * gain ** 3
    product = -0.75 * at_s ** 3 * drive / conductance_x
    return tone, product, pin_dbm - 10 * math.log10(abs(product / tone))


def test_closed_form_sees_sign_and_size_of_the_cubic():
    _, _, reference = closed_form(TWO_TONE)
    _, _, doubled = closed_form({**TWO_TONE, "b_3": 2 * CUBIC})
    _, _, swapped = closed_form({**TWO_TONE, "b_3": -CUBIC})
    assert reference - doubled > 2 and reference - swapped > 2


def test_two_tone_matches_closed_form(osdi, tmp_path, bare_init):
    amplitude = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (iip3.PIN_DBM / 10))
    circuit = INSTANCE + "".join(f"R{node} {node} 0 1k\n" for node in ("rfin", "y", "out")) + (
        f"Vtone1 tone1 0 dc 0 sin(0 {amplitude:.9g} 7.2g)\n"
        f"Vtone2 tone2 tone1 dc 0 sin(0 {amplitude:.9g} 7.3g)\n"
        f"Rsource tone2 s {SOURCE_OHMS:g}\n")
    simulate(tmp_path, osdi, card_of(TWO_TONE), circuit, "\n".join([
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "save v(x)",
        "tran 2p 12n 0 2p", "wrdata model_tone.txt v(x)"]))
    time, signal = iip3.read_wrdata(tmp_path / "model_tone.txt", "v(x)")
    reading = iip3.iip3(time, signal)
    tone, _, expected = closed_form(TWO_TONE)
    assert min(reading.tone_db) == pytest.approx(iip3.decibel(tone), abs=0.1)
    assert reading.low_dbm == pytest.approx(expected, abs=0.3)
    assert reading.high_dbm == pytest.approx(expected, abs=0.3)


# CHARGES
def second_harmonic(time, signal, frequency):
    """Sine and cosine parts of a signal at twice frequency, over its last whole period."""
    period = 1 / frequency
    keep = time >= time[-1] - period
    grid = np.linspace(time[-1] - period, time[-1], 2000, endpoint=False)
    values = np.interp(grid, time[keep], signal[keep])
    phase = 2 * np.pi * 2 * frequency * grid
    return 2 * np.mean(values * np.sin(phase)), 2 * np.mean(values * np.cos(phase))


@pytest.mark.parametrize("values", [{"h_xx_2": -1.2e-14}, {"h_xx_2": 2.4e-14}, {"h_x_sx": -1.2e-14}])
def test_charge_at_x_draws_its_second_harmonic(osdi, tmp_path, bare_init, values):
    # x and s follow one sine of 0.1 V, so Q = h A^2 cos^2 and the current is -h A^2 w sin(2wt)
    amplitude, frequency = 0.1, 7.25e9
    circuit = INSTANCE + (f"Vx x 0 dc 0 sin(0 {amplitude} {frequency:g} 0 0 90)\n"
                          f"Vs s 0 dc 0 sin(0 {amplitude} {frequency:g} 0 0 90)\n"
                          "Rrfin rfin 0 1k\nRy y 0 1k\nRout out 0 1k\n")
    simulate(tmp_path, osdi, card_of(values), circuit, "\n".join([
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "tran 0.5p 0.6n 0 0.5p", "wrdata model_charge.txt i(vx)"]))
    time, current = iip3.read_wrdata(tmp_path / "model_charge.txt", "i(vx)")
    sine, cosine = second_harmonic(time, current, frequency)
    charge = sum(values.values())
    # i(vx) runs into the source's positive pin, against the current into the model at x
    assert sine == pytest.approx(charge * amplitude ** 2 * 2 * math.pi * frequency, rel=0.02)
    assert abs(cosine) < 0.05 * abs(sine)
