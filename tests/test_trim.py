import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import fit  # noqa: E402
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


def devices(m1a=None, m1b=None, m2=None):
    """Polynomials about zero; m1a as {(a, b): value}, the others as coefficient lists."""
    table = np.zeros((4, 4))
    for (a, b), value in (m1a or {}).items():
        table[a, b] = value
    one = lambda coefficients: fit.Polynomial(0.0, 1.0, np.array(coefficients or [0.0, 0.0], dtype=float), 0.0)
    return trim.Devices(fit.Polynomial2((0, 0), (1, 1), table, 0.0), one(m1b), one(m2))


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
def test_devices_and_gates_are_found():
    probes = trim.hierarchy(trim.expand(CASES / "trim_core.sp"))
    assert probes["a"].name == "@n.xcore.xinput.xm1a.nsg13_lv_nmos[ids]"
    assert probes["a"].gate == "xcore.xinput.gate"
    assert probes["b"].gate == "xcore.xaux.gate"
    assert probes["m"].name == "@n.xcore.xcascode.xm2.nsg13_lv_pmos[ids]"
    assert probes["m"].gate == "xcore.vb2"


def test_two_candidates_fail():
    with pytest.raises(trim.TrimError, match="candidates"):
        trim.hierarchy(trim.expand(CASES / "trim_core_two_m1b.sp"))


def test_core_missing_fails():
    with pytest.raises(trim.TrimError, match="noolin_core"):
        trim.hierarchy(".subckt cg_stage s x vb1 vss\n.ends cg_stage\n")


def test_inductors_read_from_the_macro():
    inductors, wire = trim.macro_parts(CASES / "trim_macro.sp")
    assert inductors == pytest.approx({"ls": 1.1e-9, "l2": 0.9e-9, "ld": 2.2e-9, "lo": 3.3e-9})
    assert wire == ""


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
                          capture_output=True, text=True, timeout=120)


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
def sign_case(m1b_slope):
    source, drain = np.meshgrid(np.linspace(-0.2, 0.2, 21), np.linspace(-0.5, 0.5, 21))
    source, drain = source.ravel(), drain.ravel()
    grid = np.column_stack([source, drain, np.zeros_like(source), 3e-3 - 0.05 * source + 1e-3 * drain])
    gate = np.linspace(-0.4, 0.4, 801)
    diagonal = np.column_stack([gate, gate, m1b_slope * gate])
    line = np.column_stack([gate, np.zeros_like(gate), 3e-3 + 0.03 * gate])
    h = {"s": 0.5, "x": 1.2, "ga": 0.0, "gb": 1.1, "y": 0.2, "gm": 0.0, "out": 3.0, "vpd": 0.0}
    op = {label: 0.0 for label in LABELS}
    return op, network(h), {"m1a": grid, "m1b": diagonal, "m2": line}


@pytest.mark.parametrize("slope", [0.0, -2e-9, 1e-3])
def test_off_or_running_m1b_passes_the_sign_check(slope):
    op, case, sweeps = sign_case(slope)
    trim.fit_devices(op, case, sweeps, trim.source_amplitude())


def test_reversed_m1b_fails_the_sign_check():
    op, case, sweeps = sign_case(-1e-3)
    with pytest.raises(trim.TrimError, match="M1b"):
        trim.fit_devices(op, case, sweeps, trim.source_amplitude())
