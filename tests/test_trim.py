import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import fit  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402

OMEGA = trim.OMEGA


def known_network(seed=3):
    """Admittance and gate transfers with unequal entries, so that a transpose or a swap shows."""
    generator = np.random.default_rng(seed)
    admittance = generator.normal(size=(5, 5)) * 1e-3 + 1j * generator.normal(size=(5, 5)) * 1e-3
    transfer = {label: generator.normal(size=5) + 1j * generator.normal(size=5) * 0.1 for label in trim.GATES}
    voltages = generator.normal(size=(5, 5)) + 1j * generator.normal(size=(5, 5)) + 3 * np.eye(5)
    return admittance, transfer, voltages


def write_columns(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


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


@pytest.mark.parametrize("readings, kept", [({6: 13.5, 7: 14.8, 8: 15.1}, 8), ({6: 15.1, 7: 14.8, 8: 13.5}, 6),
                                             ({6: 13.5, 7: 15.1, 8: 14.8}, 7)])
def test_kept_code_is_the_highest_transistor_reading(readings, kept):
    assert trim.kept_code(7, readings) == kept


def test_tie_keeps_the_search_code_then_the_lower():
    assert trim.kept_code(7, {6: 14.0, 7: 14.0, 8: 14.0}) == 7
    assert trim.kept_code(7, {6: 15.0, 7: 14.0, 8: 15.0}) == 6


def test_neighbours_stay_inside_the_codes_with_m1b_on():
    assert trim.confirmed_codes(1) == [1, 2]
    assert trim.confirmed_codes(15) == [15, 14]
    assert trim.kept_code(1, {0: 30.0, 1: 9.0, 2: 8.0}) == 1
    with pytest.raises(trim.TrimError):
        trim.confirmed_codes(0)


@pytest.mark.parametrize("readings", [{6: 13.5, 7: 14.8}, {6: 13.5, 7: 14.8, 8: float("nan")},
                                      {6: 13.5, 7: float("inf"), 8: 14.0}, {}])
def test_missing_or_broken_neighbour_fails(readings):
    with pytest.raises(trim.TrimError):
        trim.kept_code(7, readings)


def test_decks_share_the_codes():
    assert trim.deck_codes([7, 6, 8, 0]) == [[7, 0], [6], [8]]
    assert trim.deck_codes([15, 14]) == [[15], [14]]
    assert trim.deck_codes([7, 6, 8, 0], decks=2) == [[7, 8], [6, 0]]
    with pytest.raises(trim.TrimError):
        trim.deck_codes([7, 7, 8])


@pytest.mark.parametrize("text, count", [(None, 3), ("2", 2), ("1", 1)])
def test_deck_count_from_the_environment(text, count):
    assert trim.deck_count(text) == count


@pytest.mark.parametrize("text", ["0", "4", "two", ""])
def test_garbled_deck_count_fails(text):
    with pytest.raises(trim.TrimError):
        trim.deck_count(text)


def test_source_amplitude_of_minus_twenty_dbm():
    # 10 uW available from 50 ohm needs 63.2 mV of EMF peak
    assert trim.source_amplitude() == pytest.approx(0.063246, rel=1e-4)
    assert trim.source_amplitude(-14.0) / trim.source_amplitude() == pytest.approx(10 ** 0.3, rel=1e-9)


# READING
def test_complex_columns_pair_up(tmp_path):
    path = tmp_path / "ac.txt"
    write_columns(path, ["frequency", "v(s)", "v(s)", "i(vsense_s)", "i(vsense_s)"],
                  [[1e8, 1.0, 2.0, -3.0, 4.0], [7.25e9, 5.0, -6.0, 7.0, 8.0]])
    scale, columns = trim.read_columns(path)
    assert list(scale) == [1e8, 7.25e9]
    assert columns["v(s)"][1] == 5 - 6j
    assert columns["i(vsense_s)"][0] == -3 + 4j


def test_real_columns_stay_real(tmp_path):
    path = tmp_path / "sweep.txt"
    write_columns(path, ["v-sweep", "v(s)", "i(vsense_s)"], [[0.1 * k, k, -2.0 * k] for k in range(12)])
    table = trim.sweep(path, ["i(vsense_s)", "v(s)"])
    assert table.shape == (12, 2)
    assert table[3, 0] == -6.0 and table[3, 1] == 3.0


@pytest.mark.parametrize("text, message", [
    ("a v(s)\n0 1\n0 garbled\n", "unreadable"),
    ("a v(s)\n0 1\n0 1 2\n", "columns"),
    ("a v(s)\n0 nan\n0 1\n", "non-finite"),
    ("a v(s)\n", "no data"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.read_columns(path)


def test_missing_file_and_missing_column_fail(tmp_path):
    with pytest.raises(trim.TrimError, match="was not written"):
        trim.read_columns(tmp_path / "absent.txt")
    path = tmp_path / "sweep.txt"
    write_columns(path, ["v-sweep", "v(s)"], [[k, k] for k in range(12)])
    with pytest.raises(trim.TrimError, match="lacks i"):
        trim.sweep(path, ["v(s)", "i(vsense_s)"])


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_columns(path, ["v-sweep", "v(s)"], [[k, k] for k in range(4)])
    with pytest.raises(trim.TrimError, match="at least 10"):
        trim.sweep(path, ["v(s)"])


def operating_names():
    return [*trim.NODES, *trim.SENSES, *trim.GATES.values(), "i(vsense_dd)"]


def test_operating_point_reads_its_columns(tmp_path):
    path = tmp_path / "op_4.txt"
    values = [0.0, 0.003, 1.19, 1.194, 0.03, 0.0, -2.9e-3, 3.1e-3, 5.1e-3, -5.0e-3, 0.49, 0.74, 0.41, 3.3e-4]
    write_columns(path, ["rfin", *operating_names()], [[0.0, *values]])
    op = trim.operating_point(path)
    assert list(op.nodes) == values[:5] and op.currents[3] == 5.1e-3
    assert op.gates == {"a": 0.49, "b": 0.74, "m": 0.41} and op.supply_current == 3.3e-4


def test_operating_point_from_an_ac_plot_fails(tmp_path):
    names = ["frequency"]
    for name in operating_names():
        names += [name, name]
    path = tmp_path / "op_4.txt"
    write_columns(path, names, [[frequency] + [0.1, 0.2] * len(operating_names()) for frequency in (1e8, 7.25e9)])
    with pytest.raises(trim.TrimError, match="not one operating point"):
        trim.operating_point(path)
    write_columns(path, ["rfin", *operating_names()], [[0.0] + [0.1] * 14, [0.0] + [0.2] * 14])
    with pytest.raises(trim.TrimError, match="not one operating point"):
        trim.operating_point(path)


# NETWORK
def test_network_from_five_excitations_is_exact():
    admittance, transfer, voltages = known_network()
    network = trim.solve_network(voltages, admittance @ voltages,
                                 {label: row @ voltages for label, row in transfer.items()}, trim.FREQUENCY)
    assert np.allclose(network.admittance, admittance, rtol=1e-9, atol=1e-15)
    assert not np.allclose(network.admittance, admittance.T)
    for label in trim.GATES:
        assert np.allclose(network.transfer[label], transfer[label], rtol=1e-9)
    assert np.allclose(network.source, voltages[:, 0])


def test_excitations_that_repeat_fail():
    admittance, transfer, voltages = known_network()
    voltages[:, 3] = voltages[:, 2]
    with pytest.raises(trim.TrimError, match="do not determine"):
        trim.solve_network(voltages, admittance @ voltages, {}, trim.FREQUENCY)


def test_excitation_files_give_the_network(tmp_path):
    admittance, transfer, voltages = known_network(5)
    currents = admittance @ voltages
    gates = {label: row @ voltages for label, row in transfer.items()}
    names = ["frequency"]
    for name in (*trim.NODES, *trim.GATES.values(), *trim.SENSES):
        names += [name, name]
    for index, excitation in enumerate(trim.EXCITATIONS):
        row = [trim.FREQUENCY]
        for value in (*voltages[:, index], *(gates[label][index] for label in trim.GATES), *currents[:, index]):
            row += [value.real, value.imag]
        write_columns(tmp_path / f"ac_4_{excitation}.txt", names, [row])
    network = trim.network_at(tmp_path, 4)
    assert np.allclose(network.admittance, admittance, rtol=1e-7, atol=1e-12)
    assert np.allclose(network.transfer["b"], transfer["b"], rtol=1e-7)
    with pytest.raises(trim.TrimError, match="no AC run"):
        trim.network_at(tmp_path, 4, frequency=1e9)


# MODEL PARAMETERS
def polynomial2(terms, order=5):
    table = np.zeros((order + 1, order + 1))
    for (a, b), value in terms.items():
        table[a, b] = value
    return fit.Polynomial2((0.0, 0.0), (1.0, 1.0), table, 0.0)


def devices(m1a=None, m1b=None, m2=None, charges=None):
    one = lambda coefficients: fit.Polynomial(0.0, 1.0, np.array(coefficients, dtype=float), 0.0)
    values = {name: 0.0 for name in model.PARAMETERS if name.startswith("h_")}
    values.update(charges or {})
    return trim.Devices(polynomial2(m1a or {}), one(m1b or [0.0] * 8), polynomial2(m2 or {}), values,
                        {port: 0.1 for port in trim.CHARGED})


def bare_network(transfer=None):
    gates = {label: np.zeros(5, dtype=complex) for label in trim.GATES}
    gates.update(transfer or {})
    return trim.Network(trim.FREQUENCY, np.zeros((5, 5), dtype=complex), gates, np.zeros(5, complex),
                        {label: 0j for label in trim.GATES})


@pytest.mark.parametrize("gm, gds", [(-0.04, 0.002), (-0.002, 0.04)])
def test_m1a_slopes_leave_s_and_enter_x(gm, gds):
    gate = np.array([0, 0.2, 0.1, 0, 0], dtype=complex)
    table = trim.device_admittance(devices(m1a={(1, 0): gm, (0, 1): gds}), bare_network({"a": gate}).transfer)
    s, x = 1, 2
    assert table[x, s] == pytest.approx(gm * 0.8 - gds * 0.2)
    assert table[x, x] == pytest.approx(gds * 0.9 - gm * 0.1)
    assert np.allclose(table[s], -table[x])
    assert np.allclose(table[[0, 3, 4]], 0)


def test_m1b_and_m2_slopes_land_on_their_rows():
    transfer = {"b": np.array([0, 0, 0.97, 0, 0], dtype=complex), "m": np.array([0, 0, 0, 0.03, 0.01], dtype=complex)}
    table = trim.device_admittance(devices(m1b=[0, 1.5e-3] + [0.0] * 6, m2={(1, 0): 0.03, (0, 1): -0.0015}),
                                   bare_network(transfer).transfer)
    x, y, o = 2, 3, 4
    assert table[x, x] == pytest.approx(1.5e-3 * 0.97)
    assert table[y, y] == pytest.approx(0.03 * 0.97 + 0.0015 * 0.03)
    assert table[y, o] == pytest.approx(-0.0015 * 0.99 - 0.03 * 0.01)
    assert np.allclose(table[o], -table[y])


def operating(nodes=(0.0, 0.003, 1.19, 1.194, 0.03)):
    return trim.OperatingPoint(np.array(nodes), np.array([0, -2.9e-3, 3.1e-3, 5.1e-3, -5.0e-3]),
                               {"a": 0.49, "b": 0.74, "m": 0.41}, 3.3e-4)


def test_parameters_split_the_admittance_into_conductance_and_capacitance():
    network = bare_network()
    network.admittance[1, 2] = 2e-3 + 1j * OMEGA * 40e-15
    network.admittance[2, 1] = -5e-3 - 1j * OMEGA * 3e-15
    values = trim.parameters(operating(), network, devices())
    assert values["g_sx"] == pytest.approx(2e-3) and values["c_sx"] == pytest.approx(40e-15)
    assert values["g_xs"] == pytest.approx(-5e-3) and values["c_xs"] == pytest.approx(-3e-15)
    assert values["v0_x"] == 1.19 and values["i0_s"] == -2.9e-3 and values["idd"] == 3.3e-4


def test_parameters_keep_the_network_whole_once_the_slopes_move_to_the_devices():
    admittance, transfer, _ = known_network()
    network = trim.Network(trim.FREQUENCY, admittance, transfer, np.zeros(5, complex), {})
    parts = devices(m1a={(1, 0): -0.04, (0, 1): 0.002}, m1b=[0, 1e-3] + [0.0] * 6, m2={(1, 0): 0.03, (0, 1): -0.001})
    values = trim.parameters(operating(), network, parts)
    rest = np.array([[values[f"g_{r}{c}"] + 1j * OMEGA * values[f"c_{r}{c}"] for c in trim.PORTS] for r in trim.PORTS])
    real = {label: row.real for label, row in transfer.items()}
    assert np.allclose(rest + trim.device_admittance(parts, real), admittance, rtol=1e-9, atol=1e-15)
    assert values["kb_x"] == pytest.approx(transfer["b"][2].real)
    assert not any(name.startswith(("ta_", "tb_", "tm_")) for name in values)


def test_parameters_name_every_model_parameter():
    parts = devices(m1a={(3, 0): -0.45, (0, 5): 1.0}, m1b=[0, 1, 2, 3, 4, 5, 6, 7], m2={(3, 2): 0.1},
                    charges={"h_oo_3": 3e-16, "h_x_sx": -2e-13})
    values = trim.parameters(operating(), bare_network(), parts, noise_v=1e-9)
    assert set(values) == set(model.PARAMETERS)
    assert values["a_3_0"] == -0.45 and values["a_0_5"] == 1.0 and values["m_3_2"] == 0.1
    assert values["b_7"] == 7 and values["h_oo_3"] == 3e-16 and values["noise_v"] == 1e-9
    assert values["h_x_sx"] == -2e-13 and values["window_x"] == 0.1


def test_swings_follow_the_source_transfers():
    network = bare_network()
    network.source[:] = [0.35, 0.35, 1.3, 0.73, 3.3]
    network.source_gates.update({"a": 0.012, "b": 1.27, "m": 0.73})
    swing = trim.swings(network, 0.2)
    assert swing["a"] == pytest.approx((2 * 1.2 * 0.338 * 0.2, 2 * 1.2 * 1.288 * 0.2))
    assert swing["b"][0] == pytest.approx(2 * 1.2 * 1.27 * 0.2)
    assert swing["o"][0] == pytest.approx(2 * 1.2 * 3.3 * 0.2)
    assert swing["m"] == (trim.SWING_FLOOR, pytest.approx(2 * 1.2 * 2.57 * 0.2))


# Levels of the characterisation deck
LEVELS = {"s": np.linspace(-0.12, 0.12, 17),
          "d": np.array([-0.4, -0.3, -0.2, -0.15, -0.1, -0.075, -0.05, -0.025, 0, 0.025, 0.05, 0.075, 0.1, 0.15,
                         0.2, 0.3, 0.4]),
          "o": np.linspace(-0.8, 0.8, 17)}
SWINGS = {"s": (0.1,), "x": (0.24,), "y": (0.117,), "o": (0.5,)}


def level_sweep(op, moved, steps, capacitance):
    """Levels moving the given ports by steps, with capacitance(voltages) at each."""
    voltages = np.tile(op.nodes, (len(steps), 1))
    for port in moved:
        voltages[:, trim.PORTS.index(port)] += steps
    return voltages, np.array([capacitance(row) for row in voltages])


def flat_levels(op, diagonal=70e-15):
    constant = lambda row: np.eye(5) * diagonal
    return {sweep: level_sweep(op, moved, LEVELS[sweep], constant) for sweep, moved in trim.LEVEL_SWEEPS.items()}


def test_charges_integrate_the_capacitance_over_each_level():
    op = operating()
    s, x, y, o = (trim.PORTS.index(port) for port in "sxyo")
    nodes = op.nodes

    def capacitance(row):
        table = np.eye(5) * 70e-15
        table[x, x] += -23e-15 * (row[x] - nodes[x]) + 6e-15 * (row[x] - nodes[x]) ** 2
        table[x, s] += -340e-15 * (row[s] - nodes[s])
        table[x, x] += -40e-15 * (row[s] - nodes[s])
        table[o, y] += 26e-15 * (row[y] - nodes[y])
        return table

    levels = {sweep: level_sweep(op, moved, LEVELS[sweep], capacitance) for sweep, moved in trim.LEVEL_SWEEPS.items()}
    charges, own = trim.port_charges(op, SWINGS, levels)
    assert charges["h_xx_2"] == pytest.approx(-23e-15 / 2)
    assert charges["h_xx_3"] == pytest.approx(6e-15 / 3)
    assert charges["h_xs_2"] == pytest.approx(-340e-15 / 2)
    assert charges["h_x_sx"] == pytest.approx(-40e-15)
    assert charges["h_oy_2"] == pytest.approx(26e-15 / 2)
    assert charges["h_yo_2"] == pytest.approx(0, abs=1e-25) and charges["h_s_sx"] == pytest.approx(0, abs=1e-25)
    assert own["x"] == pytest.approx(70e-15)


def test_missing_or_short_level_sweep_fails(tmp_path):
    op = operating()
    levels = flat_levels(op)
    del levels["d"]
    with pytest.raises(trim.TrimError, match="sweep d"):
        trim.port_charges(op, SWINGS, levels)
    with pytest.raises(trim.TrimError, match="was not written"):
        trim.level_capacitances(tmp_path, "s", bare_network())


def test_four_excitations_give_the_network_with_the_input_column_kept():
    admittance, _, voltages = known_network()
    reference = admittance.copy()
    reference[:, 1:] *= 1.3
    driven = voltages[:, 1:]
    found = trim.solve_columns(driven, admittance @ driven, reference, trim.LEVEL_EXCITATIONS)
    assert np.allclose(found, admittance, rtol=1e-9, atol=1e-15)
    assert not np.allclose(found, admittance.T)
    # A wrong input column moves the others, so the kept column must be the circuit's own
    shifted = reference.copy()
    shifted[:, 0] *= 2
    assert not np.allclose(trim.solve_columns(driven, admittance @ driven, shifted, trim.LEVEL_EXCITATIONS),
                           admittance, rtol=1e-3)


def test_repeated_or_short_excitations_fail():
    admittance, _, voltages = known_network()
    driven = voltages[:, 1:].copy()
    driven[:, 2] = driven[:, 1]
    with pytest.raises(trim.TrimError, match="do not determine"):
        trim.solve_columns(driven, admittance @ driven, admittance, trim.LEVEL_EXCITATIONS)
    with pytest.raises(trim.TrimError, match="shape"):
        trim.solve_columns(voltages[:, 1:4], admittance @ voltages[:, 1:4], admittance, trim.LEVEL_EXCITATIONS)


def write_level_sweep(folder, sweep, levels, capacitance, skip=()):
    """DC sweep and excitation files of one level sweep, with capacitance(level) as the core's."""
    admittance, _, voltages = known_network(7)
    nodes = np.array([0.0, 0.003, 1.19, 1.194, 0.03])
    write_columns(folder / f"level_{sweep}_dc.txt", ["v-sweep", *trim.NODES],
                  [[level, *(nodes + level)] for level in levels])
    names = ["frequency"]
    for name in (*trim.NODES, *trim.SENSES):
        names += [name, name]
    for level in levels:
        if abs(level) < 1e-9 or level in skip:
            continue
        network = admittance + 1j * OMEGA * capacitance(level)
        for index, port in enumerate(trim.LEVEL_EXCITATIONS, start=1):
            row = [trim.FREQUENCY]
            for value in (*voltages[:, index], *(network @ voltages[:, index])):
                row += [value.real, value.imag]
            write_columns(folder / f"level_{sweep}_{level:g}_{port}.txt", names, [row])
    reference = bare_network()
    reference.admittance[:] = admittance + 1j * OMEGA * capacitance(0.0)
    return reference, nodes


def test_level_files_give_the_capacitance_at_each_level(tmp_path):
    s, x = trim.PORTS.index("s"), trim.PORTS.index("x")

    def capacitance(level):
        table = np.eye(5) * 70e-15
        table[x, s] += -340e-15 * level
        table[s, s] += 28e-15 * level ** 2
        return table

    levels = np.round(np.arange(-0.105, 0.106, 0.015), 3)
    reference, nodes = write_level_sweep(tmp_path, "s", levels, capacitance)
    voltages, capacitances = trim.level_capacitances(tmp_path, "s", reference)
    assert voltages.shape == (15, 5) and capacitances.shape == (15, 5, 5)
    assert np.allclose(voltages[:, s], nodes[s] + levels)
    change = capacitances - capacitances[7]
    assert np.allclose(change[:, x, s], -340e-15 * levels, atol=1e-19)
    assert np.allclose(change[:, s, s], 28e-15 * levels ** 2, atol=1e-19)
    assert np.allclose(change[:, s, x], 0, atol=1e-19)
    assert capacitances[0, x, s] > capacitances[-1, x, s]


def test_level_without_its_dc_point_or_without_zero_fails(tmp_path):
    constant = lambda level: np.eye(5) * 70e-15
    levels = np.round(np.arange(-0.105, 0.106, 0.015), 3)
    reference, _ = write_level_sweep(tmp_path, "s", levels, constant)
    write_level_sweep(tmp_path, "s", [level for level in levels if level != 0.09], constant)
    with pytest.raises(trim.TrimError, match="no point in its DC sweep"):
        trim.level_capacitances(tmp_path, "s", reference)
    other = tmp_path / "other"
    other.mkdir()
    write_level_sweep(other, "s", [level for level in levels if abs(level) > 1e-9], constant)
    with pytest.raises(trim.TrimError, match="level zero"):
        trim.level_capacitances(other, "s", reference)
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    write_level_sweep(garbled, "s", levels, constant)
    (garbled / "level_s_0.06_y.txt").write_text("frequency v(s)\n7.25e9 garbled\n")
    with pytest.raises(trim.TrimError, match="unreadable"):
        trim.level_capacitances(garbled, "s", reference)
    (garbled / "level_s_0.06_y.txt").unlink()
    with pytest.raises(trim.TrimError, match="was not written"):
        trim.level_capacitances(garbled, "s", reference)


def test_slope_against_its_sign_fails(tmp_path):
    """A sweep whose M1a current rises with its source is a mislabelled or reversed column."""
    network = bare_network()
    network.source[:] = [0.35, 0.35, 1.3, 0.73, 3.3]
    s, x = np.meshgrid(np.linspace(-0.16, 0.16, 23), np.linspace(0.75, 1.63, 30))
    m1a = np.column_stack([s.ravel(), x.ravel(), np.full(s.size, 0.49), 0.04 * s.ravel() - 1e-3 * x.ravel()])
    y, out = np.meshgrid(np.linspace(1.0, 1.4, 11), np.linspace(-1, 1, 21))
    m2 = np.column_stack([y.ravel(), out.ravel(), np.full(y.size, 0.41), 0.03 * (y.ravel() - 0.41) - 1e-3 * out.ravel()])
    gate = np.linspace(0.38, 1.1, 37)
    m1b = np.column_stack([gate, gate + 0.45, 1e-3 * gate, np.zeros(gate.size)])
    op = operating((0.0, 0.003, 1.19, 1.194, 0.03))
    sweeps = {"m1a": m1a, "m2": m2, "m1b": m1b, "levels": flat_levels(op)}
    found = trim.fit_devices(op, network, trim.source_amplitude(), sweeps)
    assert found.m1a.term(1, 0) == pytest.approx(-0.04, rel=1e-6)
    sweeps["m1a"] = m1a * np.array([1, 1, 1, -1])
    with pytest.raises(trim.TrimError, match="M1a"):
        trim.fit_devices(op, network, trim.source_amplitude(), sweeps)


# DECKS
def test_setup_lists_the_core_cells_and_codes(tmp_path):
    header = tmp_path / "header.sp"
    text = trim.setup_text(header, [".include core.sp"], ".options klu", codes=[6, 0])
    lines = text.splitlines()
    assert lines[0] == f".include {header}" and lines[1] == ".include core.sp"
    for cell in trim.CELLS:
        assert f".include {ROOT / cell}" in lines
    assert ".options klu" in lines and "set codes = ( 6 0 )" in lines


def test_model_core_writes_a_card_and_wrapper(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "osdi_path", lambda: tmp_path / "noolin.osdi")
    (tmp_path / "noolin.osdi").write_text("")
    values = {name: 0.0 for name in model.PARAMETERS}
    lines = trim.model_core(tmp_path, 9, values)
    assert lines[0].startswith(".control") and "pre_osdi" in lines[0]
    card = (tmp_path / "model_code9.sp").read_text()
    assert ".model noolin_code9 noolin_core_model" in card and ".subckt noolin_core" in card


def test_model_core_with_a_missing_parameter_fails(tmp_path):
    values = {name: 0.0 for name in model.PARAMETERS if name != "b_3"}
    with pytest.raises(model.ModelError):
        trim.model_core(tmp_path, 2, values)


def test_two_tone_with_another_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "run_bench", lambda *arguments: "")
    write_columns(tmp_path / "check_6.txt", ["a", "v(s)", "v(x)", "v(out)"], [[0, 0.0033, 1.1927, 0.03]])
    reference = {6: operating((0.0, 0.0033, 1.1937, 1.194, 0.03))}
    with pytest.raises(trim.TrimError, match="drew different circuits"):
        trim.two_tone(tmp_path, tmp_path / "header.sp", [], [6], reference)
    with pytest.raises(trim.TrimError, match="drew different circuits"):
        trim.two_tone(tmp_path, tmp_path / "header.sp", [], [6], reference, tolerance=5e-4)


def test_default_code_is_read_from_the_code_bench():
    text = (ROOT / "benches" / "code.sp").read_text()
    assert f".param code={trim.default_code()}" in text


# COMMAND
def run_command(environment):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_command(environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "iip3_dbm" not in result.stdout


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
    assert "iip3_dbm" not in result.stdout


# NOISE
def test_core_noise_takes_the_load_out_in_quadrature():
    assert trim.core_noise(1.0e-9, 0.6e-9) == pytest.approx(0.8e-9)
    with pytest.raises(trim.TrimError, match="below"):
        trim.core_noise(0.6e-9, 1.0e-9)


def test_noise_figure_of_a_known_density():
    # 4 k 290 K 50 ohm is 8.0e-19 V^2/Hz, so the same again doubles the noise factor
    density = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert trim.noise_figure_db(density) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert trim.noise_figure_db(0.0) == 0.0
