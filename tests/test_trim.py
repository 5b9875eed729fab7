import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import fit  # noqa: E402
import review_runs  # noqa: E402
import trim  # noqa: E402

LABELS = ("s", "x", "y", "out", "vpd", "ga", "gb", "gm")


def network(h=None, z=None):
    """Network with every response zero except those given, z as {(port, band, node): value}."""
    responses = {label: 0j for label in LABELS}
    responses.update(h or {})
    impedances = {port: {band: {label: 0j for label in LABELS} for band in trim.FREQUENCIES} for port in trim.PORTS}
    for (port, band, node), value in (z or {}).items():
        impedances[port][band][node] = value
    return trim.Network(responses, impedances)


def devices(m1a=None, m1b=None, m2=None, charge=None):
    """Polynomials about zero; m1a and m2 as {(a, b): value}, m1b and the charge at out as coefficient lists."""
    def two(terms):
        table = np.zeros((4, 4))
        for (a, b), value in (terms or {}).items():
            table[a, b] = value
        return fit.Polynomial2((0, 0), (1, 1), table, 0.0)

    one = lambda coefficients: fit.Polynomial(0.0, 1.0, np.array(coefficients or [0.0, 0.0], dtype=float), 0.0)
    return trim.Devices(two(m1a), one(m1b), two(m2), one(charge))


def decibel(value):
    return 20 * math.log10(abs(value))


# SEARCH
@pytest.mark.parametrize("curve, best", [({3: 1.0, 7: 4.5, 11: 2.0}, 7), ({3: 4.5, 7: 1.0, 11: 2.0}, 3),
                                         ({3: 1.0, 7: 2.0, 11: 4.5}, 11)])
def test_best_code_is_the_highest(curve, best):
    assert trim.best_code(curve) == best


def test_tie_goes_to_the_lower_code():
    assert trim.best_code({9: 3.0, 4: 3.0, 12: 1.0}) == 4


def test_empty_or_broken_curve_fails():
    with pytest.raises(trim.TrimError):
        trim.best_code({})
    with pytest.raises(trim.TrimError):
        trim.best_code({1: 2.0, 2: float("nan")})


# COMPOSITION
def test_single_cubic_gives_known_iip3():
    amplitude, g1_out, g3 = trim.source_amplitude(), 4.0, -0.35
    transfer = 0.8
    case = network(h={"gb": transfer, "out": g1_out}, z={("b", "f0", "out"): -50.0})
    prediction = trim.compose(case, devices(m1b=[0, 0, 0, g3]), amplitude)
    drive = transfer * amplitude
    fundamental = g1_out * amplitude - 50.0 * 9 / 4 * g3 * drive ** 3
    product = -50.0 * 3 / 4 * g3 * drive ** 3
    expected = trim.PIN_DBM + (decibel(fundamental) - decibel(product)) / 2
    assert prediction.low_dbm == pytest.approx(expected, abs=1e-6)
    assert prediction.high_dbm == pytest.approx(expected, abs=1e-6)


def test_doubling_the_cubic_costs_three_db():
    amplitude = trim.source_amplitude()
    case = network(h={"gb": 1.0, "out": 4.0}, z={("b", "f0", "out"): -50.0})
    once = trim.compose(case, devices(m1b=[0, 0, 0, -0.01]), amplitude).iip3_dbm
    twice = trim.compose(case, devices(m1b=[0, 0, 0, -0.02]), amplitude).iip3_dbm
    assert once - twice == pytest.approx(10 * math.log10(2), abs=0.01)


def two_device_case(share):
    """M1a between s and x and M1b at x, with a share of M1a's current reaching the output."""
    c1, gate = 2.5 * cmath.exp(-0.2j), 0.9 * cmath.exp(0.05j)
    h = {"s": 0.5, "x": 0.5 * c1, "gb": 0.5 * c1 * gate, "out": 6.0}
    z = {("a", "f0", "out"): -60.0 * share, ("b", "f0", "out"): -60.0}
    return network(h, z), c1, gate


@pytest.mark.parametrize("share", [0.5, 1.0])
def test_null_where_m1a_cubic_reaches_x(share):
    """i = g3a vs^3 from x to s and g3b vg^3 from x to ground cancel where their outputs do."""
    case, c1, gate = two_device_case(share)
    amplitude, g3a = 1e-3, 0.2
    null = -g3a * share / (c1 * gate) ** 3
    assert abs(null.imag) > 0
    magnitude = abs(null)
    phase = cmath.phase(null)

    # a real g3b can only meet the magnitude, so compare against the complex-free null
    def reading(g3b):
        return trim.compose(case, devices(m1a={(3, 0): g3a}, m1b=[0, 0, 0, g3b]), amplitude)

    near = reading(magnitude * math.copysign(1, math.cos(phase)))
    far = reading(2 * magnitude * math.copysign(1, math.cos(phase)))
    off = reading(0.0)
    assert near.iip3_dbm > off.iip3_dbm + 3
    assert near.iip3_dbm > far.iip3_dbm + 3


def test_null_moves_with_the_share_of_m1a_current():
    amplitude, g3a = 1e-3, 0.2
    best = {}
    for share in (0.5, 1.0):
        case, c1, gate = two_device_case(share)
        sign = math.copysign(1, (-g3a * share / (c1 * gate) ** 3).real)
        candidates = {code: sign * code * 0.002 for code in range(1, 16)}
        curve = {code: trim.compose(case, devices(m1a={(3, 0): g3a}, m1b=[0, 0, 0, value]), amplitude).iip3_dbm
                 for code, value in candidates.items()}
        best[share] = candidates[trim.best_code(curve)]
        expected = abs(g3a * share / (c1 * gate) ** 3)
        assert abs(best[share]) == pytest.approx(expected, abs=0.002)
    assert abs(best[0.5]) < abs(best[1.0])


def test_second_order_interaction_is_known():
    amplitude, g2, g3 = 1e-3, 0.05, -0.01
    z_difference, z_second = 40 - 30j, -25 + 10j
    case = network(h={"gb": 1.0, "out": 5.0},
                   z={("b", "fd", "gb"): z_difference, ("b", "f2", "gb"): z_second, ("b", "f0", "out"): -50.0})
    prediction = trim.compose(case, devices(m1b=[0, 0, g2, g3]), amplitude)

    u = amplitude
    difference = z_difference * g2 * u * u
    harmonic = z_second * g2 * u * u / 2
    low = 3 / 4 * g3 * u ** 3 + g2 * u * difference.conjugate() + g2 * u * harmonic
    high = 3 / 4 * g3 * u ** 3 + g2 * u * difference + g2 * u * harmonic
    fundamental = 5.0 * amplitude
    expected_low = trim.PIN_DBM + (decibel(fundamental) - decibel(-50.0 * low)) / 2
    expected_high = trim.PIN_DBM + (decibel(fundamental) - decibel(-50.0 * high)) / 2
    assert expected_low != pytest.approx(expected_high, abs=0.1)
    assert prediction.low_dbm == pytest.approx(expected_low, abs=0.01)
    assert prediction.high_dbm == pytest.approx(expected_high, abs=0.01)
    assert prediction.iip3_dbm == min(prediction.low_dbm, prediction.high_dbm)


@pytest.mark.parametrize("sign", [1, -1])
def test_worse_side_in_both_orders(sign):
    amplitude = 1e-3
    case = network(h={"gb": 1.0, "out": 5.0},
                   z={("b", "fd", "gb"): 30 * sign * 1j, ("b", "f2", "gb"): 20j, ("b", "f0", "out"): -50.0})
    prediction = trim.compose(case, devices(m1b=[0, 0, 0.05, -0.01]), amplitude)
    assert prediction.iip3_dbm == min(prediction.low_dbm, prediction.high_dbm)
    assert abs(prediction.low_dbm - prediction.high_dbm) > 0.1
    assert (prediction.low_dbm < prediction.high_dbm) == (sign < 0)


def test_source_amplitude_of_available_power():
    assert trim.source_amplitude(-20) == pytest.approx(0.0632456, rel=1e-5)
    assert trim.source_amplitude(-14) / trim.source_amplitude(-20) == pytest.approx(10 ** 0.3, rel=1e-9)


@pytest.mark.parametrize("code, levels", [(5, [1.2, 0, 1.2, 0]), (10, [0, 1.2, 0, 1.2]), (0, [0, 0, 0, 0])])
def test_code_bits_in_order(code, levels):
    lines = trim.set_code(code, 1.2)
    assert lines == [f"alter vcode{bit} dc = {level:.6g}" for bit, level in enumerate(levels)]


# NETLIST READING
def test_gate_nets_of_the_schematic():
    gates = trim.gate_nets(trim.expand(CASES / "trim_core_schematic.sp"))
    assert gates == {"ga": "xcore.vb1", "gb": "xcore.xpd.gate", "gm": "xcore.vb2"}


def test_gate_nets_of_the_flat_extraction():
    gates = trim.gate_nets(trim.expand(CASES / "trim_core_flat.sp"))
    assert gates == {"ga": "xcore.vb1", "gb": "xcore.xpd_gate", "gm": "xcore.vb2"}


def test_renamed_block_fails():
    # trim_core.sp calls the post-distortion block Xaux, so neither spelling of xpd.gate is there
    with pytest.raises(trim.TrimError, match="neither of xcore.xpd.gate and xcore.xpd_gate"):
        trim.gate_nets(trim.expand(CASES / "trim_core.sp"))


def test_both_spellings_fail():
    with pytest.raises(trim.TrimError, match="xcore.xpd.gate and xcore.xpd_gate of"):
        trim.gate_nets(trim.expand(CASES / "trim_core_both.sp"))


def test_missing_core_net_fails():
    text = (CASES / "trim_core_flat.sp").read_text().replace("vb2", "vbias2")
    with pytest.raises(trim.TrimError, match="xcore.vb2"):
        trim.gate_nets(text)


def test_core_missing_fails():
    with pytest.raises(trim.TrimError, match="noolin_core"):
        trim.gate_nets(".subckt cg_stage s x vb1 vss\n.ends cg_stage\n")


def test_nodes_of_every_element_kind():
    cells = trim.subcircuits(".subckt cell a b\nR1 a n1 1k\nC1 n1 n2 1f\nM1 d g s bulk nch w=1u\n"
                             "X1 n3 n4 sub w=2u\n.ends cell\n")
    assert cells["cell"].nodes == {"a", "b", "n1", "n2", "d", "g", "s", "bulk", "n3", "n4"}


def test_inductors_read_from_the_macro():
    inductors, wire = trim.macro_parts(CASES / "trim_macro.sp")
    assert inductors == pytest.approx({"ls": 1.1e-9, "l2": 0.9e-9, "ld": 2.2e-9, "lo": 3.3e-9})
    assert wire == "Xwire s x y out 0 wire_load"


def test_macro_without_wire_load():
    inductors, wire = trim.macro_parts(CASES / "trim_macro_no_wire.sp")
    assert inductors["lo"] == pytest.approx(3.3e-9)
    assert wire is None


def test_wire_load_on_a_net_that_the_deck_lacks_fails():
    with pytest.raises(trim.TrimError, match="xcore_tap"):
        trim.macro_parts(CASES / "trim_macro_wire_inside.sp")


def test_missing_inductor_fails():
    with pytest.raises(trim.TrimError, match="ld"):
        trim.macro_parts(CASES / "trim_macro_no_ld.sp")


@pytest.mark.parametrize("text, value", [("1.2n", 1.2e-9), ("20u", 2e-5), ("3meg", 3e6), ("0.5", 0.5)])
def test_spice_numbers(text, value):
    assert trim.number(text) == pytest.approx(value)


def test_bad_number_fails():
    with pytest.raises(trim.TrimError):
        trim.number("1.2x3")


# RESULTS
def test_garbled_sweep_fails():
    with pytest.raises(trim.TrimError, match="unreadable"):
        trim.read_table(CASES / "trim_sweep_garbled.txt", 3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="not written"):
        trim.read_table(tmp_path / "m1b_3.txt", 3)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "m2.txt"
    path.write_text(" v-sweep v(y) v(g) i\n" + "".join(f" {k} 1.0 0.4 1e-3\n" for k in range(5)))
    with pytest.raises(trim.TrimError, match="short"):
        trim.read_table(path, 3)


def test_missing_printed_value_fails():
    with pytest.raises(trim.TrimError, match="printed no"):
        trim.network_of({"h3_f0_s_r": 1.0}, 3, LABELS)


def test_fallen_back_operating_point_fails():
    with pytest.raises(trim.spice.SimulationError):
        trim.check_log("Note: Transient op started\ncharacterisation done\n", "deck", "characterisation done")
    with pytest.raises(trim.spice.SimulationError):
        trim.check_log("Doing analysis\n", "deck", "characterisation done")


# COMMAND
def run_command(environment):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_command(environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_command_with_broken_netlist_fails(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.2\n.temp 27\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt noolin_core rfin s x\nXM1a x\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt")
    result = run_command(environment)
    assert result.returncode != 0
    assert "trim:" in result.stderr


# SIGN CHECK
def sign_case(m1b_slope, m2_slopes=(0.03, -1e-3), drain_capacitance=45e-15):
    source, drain = np.meshgrid(np.linspace(-0.2, 0.2, 21), np.linspace(-0.5, 0.5, 21))
    source, drain = source.ravel(), drain.ravel()
    grid = np.column_stack([source, drain, np.zeros_like(source), 3e-3 - 0.05 * source + 1e-3 * drain])
    gate = np.linspace(-0.4, 0.4, 801)
    diagonal = np.column_stack([gate, gate, m1b_slope * gate])
    source, drain = np.meshgrid(np.linspace(-0.2, 0.2, 41), np.linspace(-1.0, 1.0, 41))
    source, drain = source.ravel(), drain.ravel()
    m2 = np.column_stack([source, drain, np.zeros_like(source), 3e-3 + m2_slopes[0] * source + m2_slopes[1] * drain])
    level = np.linspace(-1.0, 1.0, 41)
    out = np.column_stack([level, np.full_like(level, drain_capacitance), np.zeros_like(level), np.zeros_like(level)])
    current = np.linspace(-90e-6, 90e-6, 13)
    mixer = np.column_stack([current, 0.75 + 1e4 * current, np.full_like(current, 7e-15)])
    h = {"s": 0.5, "x": 1.2, "ga": 0.0, "gb": 1.1, "y": 0.2, "gm": 0.0, "out": 3.0, "vpd": 0.0}
    op = {label: 0.0 for label in LABELS}
    return op, network(h), {"m1a": grid, "m1b": diagonal, "m2": m2, "out": out, "mixer": mixer}


@pytest.mark.parametrize("slope", [0.0, -2e-9, 1e-3])
def test_off_or_running_m1b_passes_the_sign_check(slope):
    op, case, sweeps = sign_case(slope)
    trim.fit_devices(op, case, sweeps, trim.source_amplitude())


def test_reversed_m1b_fails_the_sign_check():
    op, case, sweeps = sign_case(-1e-3)
    with pytest.raises(trim.TrimError, match="M1b"):
        trim.fit_devices(op, case, sweeps, trim.source_amplitude())


@pytest.mark.parametrize("slopes", [(-0.03, -1e-3), (0.03, 1e-3)])
def test_reversed_m2_fails_the_sign_check(slopes):
    op, case, sweeps = sign_case(1e-3, m2_slopes=slopes)
    with pytest.raises(trim.TrimError, match="M2"):
        trim.fit_devices(op, case, sweeps, trim.source_amplitude())


def test_negative_drain_capacitance_fails_the_sign_check():
    op, case, sweeps = sign_case(1e-3, drain_capacitance=-45e-15)
    with pytest.raises(trim.TrimError, match="out capacitance"):
        trim.fit_devices(op, case, sweeps, trim.source_amplitude())


def test_sweep_short_of_the_out_swing_fails():
    op, case, sweeps = sign_case(1e-3)
    sweeps["out"] = sweeps["out"][np.abs(sweeps["out"][:, 0]) < 0.3]
    with pytest.raises(fit.FitError, match="out capacitance"):
        trim.fit_devices(op, case, sweeps, trim.source_amplitude())


# OUTPUT NODE
def capacitance_case(order):
    """Drain capacitance of 45 fF + 10 fF/V and mixer capacitance of 7 fF - 2 fF/V + 3 fF/V^2."""
    op, case, sweeps = sign_case(1e-3)
    level = sweeps["out"][:, 0]
    sweeps["out"][:, 1] = 45e-15 + 10e-15 * level
    current = np.linspace(-90e-6, 90e-6, 13)[::order]
    gate = 0.75 + 1e4 * current
    sweeps["mixer"] = np.column_stack([current, gate, 7e-15 - 2e-15 * (gate - 0.75) + 3e-15 * (gate - 0.75) ** 2])
    return op, case, sweeps


@pytest.mark.parametrize("order", [1, -1])
def test_charge_at_out_is_the_integral_of_both_capacitances(order):
    op, case, sweeps = capacitance_case(order)
    charge = trim.fit_devices(op, case, sweeps, trim.source_amplitude()).charge
    assert charge.coefficients[1] == pytest.approx(52e-15, rel=1e-6)
    assert charge.coefficients[2] == pytest.approx((10e-15 - 2e-15) / 2, rel=1e-6)
    assert charge.coefficients[3] == pytest.approx(3e-15 / 3, rel=1e-6)


def test_m2_follows_its_drain():
    op, case, sweeps = sign_case(1e-3)
    source, drain = sweeps["m2"][:, 0], sweeps["m2"][:, 1]
    sweeps["m2"][:, 3] = 3e-3 + 0.03 * source - 1e-3 * drain - 2e-4 * drain ** 3 + 0.05 * source ** 2
    m2 = trim.fit_devices(op, case, sweeps, trim.source_amplitude()).m2
    assert m2.term(0, 3) == pytest.approx(-2e-4, rel=1e-6)
    assert m2.term(2, 0) == pytest.approx(0.05, rel=1e-6)
    assert m2.term(0, 1) == pytest.approx(-1e-3, rel=1e-6)


def test_cubic_charge_at_out_gives_known_iip3():
    amplitude, q3, voltage = trim.source_amplitude(), 2e-16, 4.0
    impedance = 120 - 80j
    case = network(h={"out": voltage}, z={("o", "f0", "out"): impedance})
    prediction = trim.compose(case, devices(charge=[0, 0, 0, q3]), amplitude)
    swing = voltage * amplitude
    omega = lambda index: 2 * math.pi * index * trim.DIFFERENCE
    fundamental = swing + impedance * 1j * omega(72) * 9 / 4 * q3 * swing ** 3
    product = impedance * 1j * omega(71) * 3 / 4 * q3 * swing ** 3
    expected = trim.PIN_DBM + (decibel(fundamental) - decibel(product)) / 2
    assert prediction.low_dbm == pytest.approx(expected, abs=1e-6)


def test_doubling_the_charge_costs_three_db():
    amplitude = trim.source_amplitude()
    case = network(h={"out": 4.0}, z={("o", "f0", "out"): -150.0})
    once = trim.compose(case, devices(charge=[0, 0, 0, 1e-16]), amplitude).iip3_dbm
    twice = trim.compose(case, devices(charge=[0, 0, 0, 2e-16]), amplitude).iip3_dbm
    assert once - twice == pytest.approx(10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("sign, change", [(1, "cancels"), (-1, "adds")])
def test_charge_current_leads_its_charge(sign, change):
    """A cubic current at x and a cubic charge at out cancel at 7.1 GHz only if the charge is differentiated."""
    amplitude, g3, q3 = trim.source_amplitude(), -0.01, 1e-13
    omega = 2 * math.pi * 71 * trim.DIFFERENCE
    impedance = sign * -1j * 50.0 * g3 / (omega * q3)
    case = network(h={"gb": 1.0, "out": 1.0}, z={("b", "f0", "out"): -50.0, ("o", "f0", "out"): impedance})
    both = trim.compose(case, devices(m1b=[0, 0, 0, g3], charge=[0, 0, 0, q3]), amplitude)
    alone = trim.compose(case, devices(m1b=[0, 0, 0, g3]), amplitude)
    if change == "cancels":
        assert both.low_dbm > alone.low_dbm + 40
    else:
        assert both.low_dbm == pytest.approx(alone.low_dbm - 10 * math.log10(2), abs=0.05)


def test_m2_drain_cubic_gives_known_iip3():
    amplitude, g3, voltage = trim.source_amplitude(), -3e-4, 4.0
    case = network(h={"out": voltage}, z={("m", "f0", "out"): 40.0 - 10j})
    prediction = trim.compose(case, devices(m2={(0, 3): g3}), amplitude)
    swing = voltage * amplitude
    fundamental = swing + (40.0 - 10j) * 9 / 4 * g3 * swing ** 3
    product = (40.0 - 10j) * 3 / 4 * g3 * swing ** 3
    expected = trim.PIN_DBM + (decibel(fundamental) - decibel(product)) / 2
    assert prediction.low_dbm == pytest.approx(expected, abs=1e-6)
    assert prediction.high_dbm == pytest.approx(expected, abs=1e-6)


# MIXER LOAD
def test_mixer_gate_is_found():
    assert trim.mixer_gate((ROOT / "benches" / "mixer_load.sp").read_text()) == "gate"


@pytest.mark.parametrize("name", ["mixer_load_two_gates.sp", "mixer_load_no_coupling.sp"])
def test_ambiguous_or_missing_mixer_gate_fails(name):
    with pytest.raises(trim.TrimError, match="gates coupled"):
        trim.mixer_gate((CASES / name).read_text())


def test_no_mixer_load_fails():
    with pytest.raises(trim.TrimError, match="mixer_load"):
        trim.mixer_gate(".subckt other in vss\n.ends other\n")


def mixer_run(tmp_path, levels):
    currents = trim.mixer_currents()
    rows = "".join(f" {current:.6e} {0.75 + 1e4 * current:.6e}\n" for current in currents[:levels])
    (tmp_path / "mixer.txt").write_text(" v-sweep v(xmixer.gate)\n" + rows)
    found = {}
    for index in range(len(currents)):
        admittance = complex(3.2e-3, 2 * math.pi * trim.FREQUENCY * (25e-15 + 1e-15 * index))
        found[f"mixer{index}_r"], found[f"mixer{index}_i"] = (-1 / admittance).real, (-1 / admittance).imag
    return found


def test_mixer_capacitance_is_read_from_the_admittance(tmp_path):
    found = mixer_run(tmp_path, len(trim.mixer_currents()))
    table = trim.mixer_table(tmp_path, found)
    assert table[:, 0] == pytest.approx(trim.mixer_currents())
    assert table[:, 2] == pytest.approx([25e-15 + 1e-15 * index for index in range(len(table))], rel=1e-9)


def test_missing_mixer_level_fails(tmp_path):
    found = mixer_run(tmp_path, len(trim.mixer_currents()) - 1)
    with pytest.raises(trim.TrimError, match="levels"):
        trim.mixer_table(tmp_path, found)


def test_unprinted_mixer_admittance_fails(tmp_path):
    found = mixer_run(tmp_path, len(trim.mixer_currents()))
    del found["mixer4_i"]
    with pytest.raises(trim.TrimError, match="printed no mixer4"):
        trim.mixer_table(tmp_path, found)


def test_mixer_levels_span_zero():
    currents = trim.mixer_currents()
    assert min(abs(current) for current in currents) < 1e-12
    assert currents[0] < 0 < currents[-1]


# DECK TEXT
INDUCTORS = {"ls": 1e-9, "l2": 1e-9, "ld": 1e-9, "lo": 1e-8}


def test_deck_moves_out_and_the_mixer_gate():
    circuit = trim.circuit_text(CASES / "trim_core_schematic.sp", {"noolin_core"}, INDUCTORS,
                                "Xwire s x y out 0 wire_load", trim.source_amplitude(), "gate")
    assert "XLo out lo_return inductor" in circuit and "Vlo lo_return 0 dc 0" in circuit
    assert "Iport_o out 0 dc 0 ac 0" in circuit
    assert "Imixer 0 xmixer.gate dc 0" in circuit
    gates = trim.gate_nets(trim.expand(CASES / "trim_core_schematic.sp"))
    control = trim.characterisation_control(gates, [0, 5], 5, 1.2, "gate")
    assert control.count("ac lin 1 ") == len(trim.mixer_currents()) + 2 * len(trim.out_levels())
    assert control.count("ac lin 3 ") == 2 * (1 + len(trim.PORTS))
    assert control.rindex("alter imixer dc = 0") > control.index("print mixer12_r")
    assert control.rindex("alter vlo dc = 0") < control.index("dc imixer")


def test_deck_reads_nets_and_return_sources_only():
    gates = trim.gate_nets(trim.expand(CASES / "trim_core_flat.sp"))
    control = trim.characterisation_control(gates, [0, 5], 5, 1.2, "gate")
    assert "@" not in control.replace("@vtone1", "").replace("@iport_", "")
    assert "wrdata m1b_5.txt v(xcore.xpd_gate) v(x) i(vld) i(vforce) i(vls) i(vlo)" in control
    assert "wrdata m1a.txt v(s) v(x) v(xcore.vb1) i(vls)" in control
    assert "wrdata m2.txt v(y) v(out) v(xcore.vb2) i(vld) i(vforce) i(vls)" in control
    # the sweep with M1b off runs at code 0, ahead of the codes
    off = control.index("wrdata m1b_off.txt")
    assert control.rindex("alter vcode3 dc = 0", 0, off) > control.rfind("alter vcode3 dc = 1.2", 0, off)
    assert off < control.index("* CODE 0")


@pytest.mark.parametrize("wire", ["Xwire s x y out 0 wire_load", None])
def test_deck_with_or_without_wire_load(wire):
    circuit = trim.circuit_text(CASES / "trim_core_schematic.sp", {"noolin_core"}, INDUCTORS, wire,
                                trim.source_amplitude(), "gate")
    assert ("wire_load.sp" in circuit) == (wire is not None)
    assert ("Xwire s x y out 0 wire_load" in circuit) == (wire is not None)


def test_deck_saves_every_vector_that_it_reads():
    gates = trim.gate_nets(trim.expand(CASES / "trim_core_flat.sp"))
    control = trim.characterisation_control(gates, [0, 5], 5, 1.2, "gate")
    lines = control.splitlines()
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    assert len(saves) == 1
    assert saves[0] < min(index for index, line in enumerate(lines) if line.split()[:1] in (["op"], ["dc"], ["ac"]))
    saved = set(re.findall(r"[vi]\([^()]*\)", lines[saves[0]]))
    read = set(re.findall(r"[vi]\([^()]*\)", "\n".join(lines[saves[0] + 1:])))
    assert read and read <= saved
    assert {"v(xcore.xpd_gate)", "v(ld_return)", "v(xmixer.gate)", "i(vlo)"} <= saved


def test_search_deck_runs_klu_then_sparse(tmp_path, monkeypatch):
    decks = []

    def stop(deck, folder):
        decks.append(deck.read_text())
        raise trim.spice.SimulationError("stopped before ngspice")

    monkeypatch.setattr(trim.spice, "run", stop)
    gates = trim.gate_nets(trim.expand(CASES / "trim_core_flat.sp"))
    context = trim.Context(gates, INDUCTORS, "gate", 1.2, trim.source_amplitude(), "trim bench, tt\n")
    notes = []
    with pytest.raises(trim.spice.SimulationError, match="stopped"):
        trim.search(tmp_path, context, [0], notes.append)
    assert len(decks) == 2
    first, second = (deck.split(".control") for deck in decks)
    assert ".options klu" in first[0].splitlines()
    assert "klu" not in first[1]
    assert "klu" not in second[0] + second[1]
    assert first[1] == second[1]
    assert len(notes) == 1 and "Sparse" in notes[0]


# CURRENTS AT THE RETURN SOURCES
def m1b_sweeps(m1b, ro_share=0.0, drop=1.2, m2_slope=0.03, m1a_slope=4e-3):
    """Sweeps forced and off, with M1b's current through Ld and L2 moving x, M1a and M2.

    Source currents follow ngspice's sign: Vld carries Ld's current negative, Vls and Vlo positive.
    """
    gate = np.arange(-0.36, 0.3601, 0.02) + 0.8
    x_off = gate + 0.4
    tables = {}
    for name, current in (("forced", m1b(gate)), ("off", np.zeros_like(gate))):
        x = x_off - drop * current
        m1a = 2.9e-3 + m1a_slope * (x - 1.2)
        m2 = 3.5e-3 - m2_slope * drop * current
        lo = m2 * (1 - ro_share)
        force = np.full_like(gate, 2e-6 if name == "forced" else 0.0)
        ld = -(m1a + current + m2 - force)
        tables[name] = np.column_stack([gate, x, ld, force, m1a, lo])
    return tables["forced"], tables["off"], gate


def test_m1b_current_is_the_difference_of_the_sweeps():
    law = lambda gate: 1e-4 * np.exp((gate - 0.8) / 0.1) - 0.02 * (gate - 0.8) ** 3
    forced, off, gate = m1b_sweeps(law)
    table = trim.m1b_table(forced, off)
    assert table[:, 0] == pytest.approx(gate)
    assert table[:, 2] == pytest.approx(law(gate), rel=1e-9, abs=1e-15)


def test_ro_share_of_m2_leaves_a_small_error():
    law = lambda gate: 1e-4 * np.exp((gate - 0.8) / 0.1)
    forced, off, gate = m1b_sweeps(law, ro_share=0.017)
    table = trim.m1b_table(forced, off)
    assert np.max(np.abs(table[:, 2] / law(gate) - 1)) < 1e-3


def test_m1b_off_gives_no_current():
    forced, off, _ = m1b_sweeps(lambda gate: np.zeros_like(gate))
    assert np.max(np.abs(trim.m1b_table(forced, off)[:, 2])) < 1e-15


def test_swapped_m1b_sweeps_change_sign():
    law = lambda gate: 1e-4 * np.exp((gate - 0.8) / 0.1)
    forced, off, gate = m1b_sweeps(law)
    assert trim.m1b_table(off, forced)[:, 2] == pytest.approx(-law(gate), rel=1e-9, abs=1e-15)


def test_m1b_sweeps_at_different_drains_fail():
    forced, off, _ = m1b_sweeps(lambda gate: np.zeros_like(gate))
    off[:, 1] += 0.05
    with pytest.raises(trim.TrimError, match="mV at x"):
        trim.m1b_table(forced, off)


def test_m1b_sweeps_of_unequal_length_fail():
    forced, off, _ = m1b_sweeps(lambda gate: np.zeros_like(gate))
    with pytest.raises(trim.TrimError, match="pair up"):
        trim.m1b_table(forced, off[:-1])


def test_m2_current_is_ld_less_ls():
    source, drain = np.meshgrid(np.linspace(1.0, 1.4, 5), np.linspace(-1.0, 1.0, 21))
    source, drain = source.ravel(), drain.ravel()
    m2 = 3.5e-3 + 0.03 * (source - 1.2) - 1e-3 * drain
    m1a = 2.9e-3 + 4e-3 * (source - 1.2)
    raw = np.column_stack([source, drain, np.full_like(source, 0.3), -(m2 + m1a), np.zeros_like(source), m1a])
    table = trim.m2_table(raw)
    assert table[:, :3] == pytest.approx(raw[:, :3])
    assert table[:, 3] == pytest.approx(m2, rel=1e-12)


def test_m2_grid_of_wrong_width_fails():
    with pytest.raises(trim.TrimError, match="columns"):
        trim.m2_table(np.zeros((30, 4)))


# CHARGE AT OUT
def port_voltages(admittance):
    """Voltages of out and y under ports o and m, for a two-port admittance in the order (out, y)."""
    impedance = np.linalg.inv(np.array(admittance))
    by_o = impedance @ np.array([-1.0, 0.0])
    by_m = impedance @ np.array([1.0, -1.0])
    return by_o[0], by_o[1], by_m[0], by_m[1]


def test_admittance_with_y_held():
    admittance = [[3e-3 + 2.5e-3j, -1e-3 - 0.4e-3j], [-3e-2 + 0.2e-3j, 4e-2 - 8e-3j]]
    held = trim.held_admittance(*port_voltages(admittance))
    assert held == pytest.approx(admittance[0][0], rel=1e-9)
    # the admittance with y left free differs, so a one-port reading would be caught
    out_o = port_voltages(admittance)[0]
    assert abs(-1 / out_o - admittance[0][0]) > 0.05 * abs(admittance[0][0])


def out_run(tmp_path, levels, inductance=1e-8):
    """Capacitance at out of 45 fF + 10 fF/V besides Lo, behind M2 and a resonant y."""
    omega = 2 * math.pi * trim.FREQUENCY
    found = {}
    rows = ""
    for index, level in enumerate(trim.out_levels()):
        capacitance = 45e-15 + 10e-15 * level
        own = 2.5e-3 + 1j * (omega * capacitance - 1 / (omega * inductance))
        gds = 1e-3 * (1 + level)
        admittance = [[own + gds, -gds - 0.03], [-gds, gds + 0.03 + 2e-3 - 1e-3j]]
        values = port_voltages(admittance)
        for (port, label), value in zip([("o", "out"), ("o", "y"), ("m", "out"), ("m", "y")], values):
            found[f"level{index}_{port}_{label}_r"], found[f"level{index}_{port}_{label}_i"] = value.real, value.imag
        if index < levels:
            rows += f" {level:.6e} {level + 0.002:.6e}\n"
    (tmp_path / "out.txt").write_text(" v-sweep v(out)\n" + rows)
    return found


def test_capacitance_at_out_is_read_besides_lo(tmp_path):
    found = out_run(tmp_path, len(trim.out_levels()))
    table = trim.out_table(tmp_path, found, 1e-8)
    levels = np.array(trim.out_levels())
    assert table[:, 0] == pytest.approx(levels + 0.002)
    assert table[:, 1] == pytest.approx(45e-15 + 10e-15 * levels, rel=1e-9)


def test_wrong_lo_shifts_the_capacitance(tmp_path):
    found = out_run(tmp_path, len(trim.out_levels()))
    table = trim.out_table(tmp_path, found, 2e-8)
    assert np.all(table[:, 1] < 45e-15 + 10e-15 * np.array(trim.out_levels()) - 10e-15)


def test_missing_out_level_fails(tmp_path):
    found = out_run(tmp_path, len(trim.out_levels()) - 1)
    with pytest.raises(trim.TrimError, match="levels"):
        trim.out_table(tmp_path, found, 1e-8)


def test_unprinted_out_admittance_fails(tmp_path):
    found = out_run(tmp_path, len(trim.out_levels()))
    del found["level7_m_y_r"]
    with pytest.raises(trim.TrimError, match="printed no level7_m_y"):
        trim.out_table(tmp_path, found, 1e-8)


@pytest.mark.parametrize("swing", [0.45, 0.6, 0.8])
def test_out_levels_recover_a_known_charge_curve(swing):
    # A capacitance of 45 fF, 10 fF/V and -4 fF/V^2 about 0.02 V, over the swings that out sees
    levels = np.array(trim.out_levels()) + 0.02
    deviation = levels - 0.02
    capacitance = 45e-15 + 10e-15 * deviation - 4e-15 * deviation ** 2
    polynomial = fit.fit1(levels, capacitance, 0.02, swing, trim.CHARGE_ORDER, "out capacitance")
    assert polynomial.coefficients[:3] == pytest.approx([45e-15, 10e-15, -4e-15], rel=1e-6)


def test_out_levels_too_few_for_the_charge_fit_fail():
    levels = np.array(trim.out_levels())
    with pytest.raises(fit.FitError, match="points"):
        fit.fit1(levels, 45e-15 + 0 * levels, 0.0, 0.25, trim.CHARGE_ORDER, "out capacitance")


def test_out_levels_span_zero():
    levels = trim.out_levels()
    assert min(abs(level) for level in levels) < 1e-12
    assert levels[0] < 0 < levels[-1]


# REVIEW RUNS
def test_review_runs_find_the_wire_load():
    assert review_runs.has_wires((CASES / "trim_macro.sp").read_text())
    assert not review_runs.has_wires((CASES / "trim_macro_no_wire.sp").read_text())


def test_review_runs_two_wire_loads_fail():
    text = (CASES / "trim_macro.sp").read_text().replace("Xwire s x y out vss wire_load",
                                                         "Xwire s x y out vss wire_load\nXwire2 s x y out vss wire_load")
    with pytest.raises(trim.spice.SimulationError, match="more than one"):
        review_runs.has_wires(text)


@pytest.mark.parametrize("name, wires", [("trim_macro.sp", False), ("trim_macro.sp", True),
                                         ("trim_macro_no_wire.sp", False), ("trim_macro_no_wire.sp", True)])
def test_review_runs_copy_with_or_without_wire_load(tmp_path, monkeypatch, name, wires):
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / "circuits" / "noolin.sp").write_text((CASES / name).read_text())
    monkeypatch.setattr(review_runs, "ROOT", root)
    review_runs.copy_macro(tmp_path / "copy", wires)
    copied = (tmp_path / "copy" / "noolin.sp").read_text()
    assert review_runs.has_wires(copied) == (wires and name == "trim_macro.sp")
    assert "XLo out vss inductor" in copied


def test_still_gate_gets_a_full_fit():
    # Cc cut from x leaves M1b's gate nearly still; its fit must still run at full order.
    network = trim.Network({label: 1e-6 for label in ("s", "x", "y", "out", "ga", "gb", "gm")}, {})
    swing = trim.swings(network, 1.0)["b"][0]
    voltage = np.arange(*trim.DIAGONAL_SWEEP) + 0.8
    current = 1e-4 * np.exp((voltage - 0.8) / 0.05)
    polynomial = fit.fit1(voltage, current, 0.8, swing, trim.ORDER, "M1b")
    assert swing == trim.SWING_FLOOR
    assert polynomial.g1 == pytest.approx(1e-4 / 0.05, rel=1e-3)
