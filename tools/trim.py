import argparse
import math
from concurrent.futures import ThreadPoolExecutor
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import iip3  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CODES = range(16)
FREQUENCY = 7.25e9
OMEGA = 2 * math.pi * FREQUENCY
SOURCE_OHMS = 50.0
PIN_DBM = -20.0
BOLTZMANN = 1.380649e-23
SWING_MARGIN = 1.2
# Keeps nine points of a 20 mV sweep in each window, so that a gate that hardly moves still
# gets a fit of full order.
SWING_FLOOR = 0.1
M1A_ORDER = 5
M1B_ORDER = 7
# M1b's sweep steps 20 mV, so its seven terms need a window of at least 0.13 V, which a gate
# that hardly moves (Cc on the supply) would not get from the floor above.
M1B_SWING_FLOOR = 0.13
M2_ORDER = 5
M2_SOURCE_ORDER = 3
CAPACITANCE_ORDER = 3
# Level sweeps of the characterisation by their files' prefix, with the ports that each moves.
# The sweep of Ld's return moves x and y together; no device of the core spans the two.
LEVEL_SWEEPS = {"s": ("s",), "d": ("x", "y"), "o": ("o",)}
CHARGED = model.CHARGED
# Each product of two port voltages in the charges comes from the sweep of its first voltage
PAIRS = {"sx": "s", "yo": "o"}
AGREEMENT = 1e-4
# The model reaches its operating point through the inductors' DC drops, within a millivolt
MODEL_OFFSET = 1e-3
# KLU factors the extraction's 5,500 equations faster than Sparse 1.3, and its operating
# points need fewer gmin steps, so the search deck runs it. Its values agree with Sparse's
# to within the Newton tolerance.
SEARCH_OPTIONS = ".options klu"
# Gear at 2 ps steps read the transistors' IIP3 at code 0 4.4 dB low at tt (7.90 dBm against
# 11.35 under the trapezoidal rule at 2 ps and 11.40 under gear at 1 ps), so the two-tones
# override the corner's integration method.
TWO_TONE_OPTIONS = ".options method=trap"
# The transistor two-tones run as separate decks side by side, so that the neighbours of the
# search's code cost the bench little wall time. TRIM_DECKS lowers the count on a busy machine.
TWO_TONE_DECKS = 3

# Ports of the core in the order of the model's network, and the deck's excitations
PORTS = ("r", "s", "x", "y", "o")
NODES = ("v(rfin)", "v(s)", "v(x)", "v(y)", "v(out)")
SENSES = ("i(vsense_r)", "i(vsense_s)", "i(vsense_x)", "i(vsense_y)", "i(vsense_o)")
GATES = {"a": "v(xcore.vb1)", "b": "v(xcore.xpd_gate)", "m": "v(xcore.vb2)"}
EXCITATIONS = ("tone", "s", "x", "y", "o")
LEVEL_EXCITATIONS = ("s", "x", "y", "o")
# The DC sweep's levels drift from their nominal values by rounding only
LEVEL_MATCH = 1e-6
CELLS = ("circuits/inductor.sp", "circuits/inductors.sp", "benches/mixer_load.sp", "benches/code.sp")


class TrimError(RuntimeError):
    pass


# READING
def read_columns(path):
    """Named columns of a wrdata file written with wr_vecnames; a complex vector takes two."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TrimError(f"{path}: no data")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if words == names:
            continue
        if len(words) != len(names):
            raise TrimError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TrimError(f"{path}:{number}: unreadable line") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TrimError(f"{path}: non-finite value")
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return data[:, 0], columns


def pick(columns, names, path):
    missing = [name for name in names if name not in columns]
    if missing:
        raise TrimError(f"{path} lacks {', '.join(missing)}")
    return [columns[name] for name in names]


def sweep(path, names, least=10):
    """Real columns of a DC sweep, with at least `least` points."""
    _, columns = read_columns(path)
    found = pick(columns, names, path)
    if any(np.iscomplexobj(column) for column in found):
        raise TrimError(f"{path}: a DC sweep column is complex")
    if found[0].size < least:
        raise TrimError(f"{path}: {found[0].size} points, expected at least {least}")
    return np.column_stack(found)


# OPERATING POINT AND NETWORK
@dataclass
class OperatingPoint:
    nodes: np.ndarray     # r s x y o, volts
    currents: np.ndarray  # into the core at r s x y o, amperes
    gates: dict           # a b m, volts
    supply_current: float


def operating_point(path):
    _, columns = read_columns(path)
    # The deck writes the operating point from the plot before an AC run's, so an AC plot
    # written in its place shows as complex or as several rows.
    found = pick(columns, (*NODES, *SENSES, *GATES.values(), "i(vsense_dd)"), path)
    if any(np.iscomplexobj(column) or column.size != 1 for column in found):
        raise TrimError(f"{path}: not one operating point")
    nodes = np.array([value[0] for value in pick(columns, NODES, path)])
    currents = np.array([value[0] for value in pick(columns, SENSES, path)])
    gates = {label: pick(columns, [name], path)[0][0] for label, name in GATES.items()}
    supply = pick(columns, ["i(vsense_dd)"], path)[0][0]
    return OperatingPoint(nodes, currents, gates, float(supply))


@dataclass
class Network:
    """Admittance of the core at its ports and the transfer of port voltages to each gate."""
    frequency: float
    admittance: np.ndarray   # 5 x 5, current into the core at each port per volt at each port
    transfer: dict           # gate: 5 values, gate volts per volt at each port
    source: np.ndarray       # port voltages per volt of source EMF
    source_gates: dict       # gate voltages per volt of source EMF


def solve_network(voltages, currents, gates, frequency):
    """Network from five excitations; each argument holds one column an excitation, tone first."""
    voltages = np.asarray(voltages, dtype=complex)
    if voltages.shape != (5, 5):
        raise TrimError(f"excitations give a voltage table of shape {voltages.shape}, expected 5 x 5")
    condition = np.linalg.cond(voltages)
    if not np.isfinite(condition) or condition > 1e9:
        raise TrimError(f"the five excitations do not determine the network (condition {condition:.3g})")
    inverse = np.linalg.inv(voltages)
    admittance = np.asarray(currents, dtype=complex) @ inverse
    transfer = {label: np.asarray(row, dtype=complex) @ inverse for label, row in gates.items()}
    return Network(frequency, admittance, transfer, voltages[:, 0],
                   {label: np.asarray(row, dtype=complex)[0] for label, row in gates.items()})


def excitation_tables(folder, stem, gate_names=True):
    """Port voltages, core currents and gate voltages of the five excitations, by frequency."""
    voltages, currents, gates, frequencies = [], [], {label: [] for label in GATES}, None
    for excitation in EXCITATIONS:
        path = folder / f"{stem}_{excitation}.txt"
        scale, columns = read_columns(path)
        if frequencies is None:
            frequencies = scale
        elif scale.shape != frequencies.shape or not np.allclose(scale, frequencies):
            raise TrimError(f"{path}: frequencies differ from the other excitations")
        voltages.append(pick(columns, NODES, path))
        currents.append(pick(columns, SENSES, path))
        if gate_names:
            for label, name in GATES.items():
                gates[label].append(pick(columns, [name], path)[0])
    tables = []
    for index, frequency in enumerate(frequencies):
        column = lambda table: np.array([[entry[port][index] for entry in table] for port in range(5)])
        gate_rows = {label: np.array([entry[index] for entry in rows]) for label, rows in gates.items()} \
            if gate_names else {}
        tables.append((column(voltages), column(currents), gate_rows, float(frequency)))
    return tables


def network_at(folder, code, frequency=FREQUENCY):
    for voltages, currents, gates, found in excitation_tables(folder, f"ac_{code}"):
        if abs(found - frequency) <= 1e-6 * frequency:
            return solve_network(voltages, currents, gates, found)
    raise TrimError(f"no AC run at {frequency:.4g} Hz for code {code}")


# DEVICES
@dataclass
class Devices:
    m1a: fit.Polynomial2
    m1b: fit.Polynomial
    m2: fit.Polynomial2
    charges: dict    # model parameter: charge coefficient, beyond the network's linear part
    windows: dict    # port: half width of its charges' fit, volts


def swings(network, amplitude):
    """Peak of each device's controlling voltages under two equal tones, with margin."""
    port = dict(zip(PORTS, network.source * amplitude))
    gate = {label: value * amplitude for label, value in network.source_gates.items()}
    drive = {"a": (port["s"] - gate["a"], port["x"] - gate["a"]), "b": (gate["b"],),
             "m": (port["y"] - gate["m"], port["o"] - gate["m"]),
             **{label: (port[label],) for label in CHARGED}}
    return {label: tuple(max(SWING_MARGIN * 2 * abs(value), SWING_FLOOR) for value in values)
            for label, values in drive.items()}


def solve_columns(voltages, currents, reference, unknown):
    """Admittance whose columns `unknown` come from as many excitations, the rest kept from `reference`."""
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    unknown = [PORTS.index(port) for port in unknown]
    known = [index for index in range(5) if index not in unknown]
    if voltages.shape != (5, len(unknown)) or currents.shape != voltages.shape:
        raise TrimError(f"excitations give tables of shape {voltages.shape} and {currents.shape}, "
                        f"expected 5 x {len(unknown)}")
    driven = voltages[unknown, :]
    condition = np.linalg.cond(driven)
    if not np.isfinite(condition) or condition > 1e9:
        raise TrimError(f"the excitations do not determine the network (condition {condition:.3g})")
    admittance = np.array(reference, dtype=complex)
    admittance[:, unknown] = (currents - admittance[:, known] @ voltages[known, :]) @ np.linalg.inv(driven)
    return admittance


def level_capacitances(folder, sweep, reference):
    """Port voltages and the core's capacitance matrix at each level of one sweep.

    The level at zero is the default code's network itself, and every other level takes
    rfin's column from it.
    """
    levels, table = sweep_levels(folder / f"level_{sweep}_dc.txt")
    written = {}
    for path in folder.glob(f"level_{sweep}_*_s.txt"):
        text = path.name[len(f"level_{sweep}_"):-len("_s.txt")]
        try:
            written[float(text)] = text
        except ValueError:
            raise TrimError(f"{path.name}: unreadable level") from None
    voltages, capacitances, used = [], [], set()
    for index, level in enumerate(levels):
        if abs(level) < LEVEL_MATCH:
            network = reference
        else:
            matches = [text for value, text in written.items() if abs(value - level) < LEVEL_MATCH]
            if not matches:
                continue
            used.add(matches[0])
            stem = f"level_{sweep}_{matches[0]}"
            voltage, current = [], []
            for port in LEVEL_EXCITATIONS:
                path = folder / f"{stem}_{port}.txt"
                scale, columns = read_columns(path)
                if scale.size != 1 or abs(scale[0] - reference.frequency) > 1e-6 * reference.frequency:
                    raise TrimError(f"{path}: not one point at {reference.frequency:.4g} Hz")
                voltage.append([value[0] for value in pick(columns, NODES, path)])
                current.append([value[0] for value in pick(columns, SENSES, path)])
            admittance = solve_columns(np.array(voltage).T, np.array(current).T, reference.admittance,
                                       LEVEL_EXCITATIONS)
            network = Network(reference.frequency, admittance, {}, None, {})
        voltages.append(table[index])
        capacitances.append(network.admittance.imag / (2 * math.pi * network.frequency))
    unmatched = sorted(set(written.values()) - used)
    if unmatched:
        raise TrimError(f"levels {', '.join(unmatched)} of sweep {sweep} have no point in its DC sweep")
    if len(voltages) < 10:
        raise TrimError(f"{len(voltages)} levels of sweep {sweep} were written, expected at least 10")
    return np.array(voltages), np.array(capacitances)


def sweep_levels(path):
    """Levels of one DC sweep and the port voltages at each; the sweep must hold zero."""
    levels, columns = read_columns(path)
    table = np.column_stack(pick(columns, NODES, path))
    if np.iscomplexobj(table):
        raise TrimError(f"{path}: a DC sweep column is complex")
    if not np.any(np.abs(levels) < LEVEL_MATCH):
        raise TrimError(f"{path}: no point at level zero")
    return levels, table


def port_charges(op, swing, levels):
    """Charges at s, x, y and out beyond their linear part, and the capacitance at each port there.

    The charge at port k in the voltage of port j integrates the capacitance from j to k over
    the level of j. The slope of that capacitance over the level of another port gives the
    product term.
    """
    charges, own = {}, {}
    for sweep, moved in LEVEL_SWEEPS.items():
        if sweep not in levels:
            raise TrimError(f"no level sweep {sweep}")
        voltages, capacitances = levels[sweep]
        for control in moved:
            j = PORTS.index(control)
            for port in CHARGED:
                k = PORTS.index(port)
                capacitance = fit.fit1(voltages[:, j], capacitances[:, k, j], op.nodes[j], swing[control][0],
                                       CAPACITANCE_ORDER, f"capacitance from {control} to {port}")
                if port == control:
                    own[port] = capacitance.coefficients[0]
                terms = np.zeros(CAPACITANCE_ORDER + 1)
                terms[:capacitance.coefficients.size] = capacitance.coefficients
                for power in range(2, CAPACITANCE_ORDER + 2):
                    charges[f"h_{port}{control}_{power}"] = terms[power - 1] / power
        for pair, first in PAIRS.items():
            if first not in moved:
                continue
            j, i = PORTS.index(first), PORTS.index(pair[1] if pair[0] == first else pair[0])
            for port in CHARGED:
                k = PORTS.index(port)
                capacitance = fit.fit1(voltages[:, j], capacitances[:, k, i], op.nodes[j], swing[first][0],
                                       CAPACITANCE_ORDER, f"capacitance from {PORTS[i]} to {port}")
                charges[f"h_{port}_{pair}"] = capacitance.coefficients[1]
    return charges, own


def fit_devices(op, network, amplitude, sweeps):
    swing = swings(network, amplitude)
    grid = sweeps["m1a"]
    m1a = fit.fit2(grid[:, 0] - grid[:, 2], grid[:, 1] - grid[:, 2], -grid[:, 3],
                   (op.nodes[1] - op.gates["a"], op.nodes[2] - op.gates["a"]), swing["a"], M1A_ORDER, "M1a")
    line = sweeps["m1b"]
    m1b = fit.fit1(line[:, 0], line[:, 2] + line[:, 3], op.gates["b"], max(swing["b"][0], M1B_SWING_FLOOR),
                   M1B_ORDER, "M1b")
    grid = sweeps["m2"]
    m2 = fit.fit2(grid[:, 0] - grid[:, 2], grid[:, 1] - grid[:, 2], grid[:, 3],
                  (op.nodes[3] - op.gates["m"], op.nodes[4] - op.gates["m"]), swing["m"], M2_ORDER, "M2",
                  M2_SOURCE_ORDER)
    charges, own = port_charges(op, swing, sweeps["levels"])

    # M1b is off at code 0, where its slope is leakage and may come out a few nS negative
    signs = {"M1a": m1a.term(1, 0) < 0 < m1a.term(0, 1), "M2": m2.term(0, 1) < 0 < m2.term(1, 0),
             "M1b": m1b.g1 > -1e-3 * abs(m1a.term(1, 0)),
             **{f"{port} capacitance": own[port] > 0 for port in CHARGED}}
    wrong = [name for name, right in signs.items() if not right]
    if wrong:
        raise TrimError(f"fitted slope of {', '.join(wrong)} runs against its expected sign")
    return Devices(m1a, m1b, m2, charges, {port: swing[port][0] for port in CHARGED})


# MODEL PARAMETERS
def device_admittance(devices, gate):
    """Admittance that the devices' linear terms add at the ports, with the gates moved by `gate`."""
    unit = np.eye(5)
    r, s, x, y, o = range(5)
    table = np.zeros((5, 5), dtype=complex)
    m1a = devices.m1a.term(1, 0) * (unit[s] - gate["a"]) + devices.m1a.term(0, 1) * (unit[x] - gate["a"])
    table[x] += m1a
    table[s] -= m1a
    table[x] += devices.m1b.g1 * gate["b"]
    m2 = devices.m2.term(1, 0) * (unit[y] - gate["m"]) + devices.m2.term(0, 1) * (unit[o] - gate["m"])
    table[y] += m2
    table[o] -= m2
    return table


def parameters(op, network, devices, noise_v=0.0):
    """Model parameters of one code."""
    values = {"noise_v": noise_v, "idd": op.supply_current}
    # The model moves the gates by the real part of each transfer, so the network takes the rest.
    gates = {label: transfer.real for label, transfer in network.transfer.items()}
    rest = network.admittance - device_admittance(devices, gates)
    omega = 2 * math.pi * network.frequency
    for i, row in enumerate(PORTS):
        values[f"v0_{row}"] = op.nodes[i]
        values[f"i0_{row}"] = op.currents[i]
        for j, column in enumerate(PORTS):
            values[f"g_{row}{column}"] = rest[i, j].real
            values[f"c_{row}{column}"] = rest[i, j].imag / omega
    for label, transfer in gates.items():
        for j, column in enumerate(PORTS):
            values[f"k{label}_{column}"] = transfer[j]
    for polynomial, names in ((devices.m1a, model.terms("a", M1A_ORDER)),
                              (devices.m2, model.terms("m", M2_ORDER, M2_SOURCE_ORDER))):
        for name in names:
            values[name] = polynomial.term(*(int(power) for power in name.split("_")[1:]))
    for n in range(1, M1B_ORDER + 1):
        values[f"b_{n}"] = devices.m1b.coefficients[n]
    values.update(devices.charges)
    windows = (*devices.m1a.swings, devices.m1b.swing, *devices.m2.swings)
    values.update({f"window_{voltage}": width for voltage, width in zip(("u", "w", "v", "p", "q"), windows)})
    values.update({f"window_{port}": width for port, width in devices.windows.items()})
    return values


# DECKS
def check_log(log, name, marker):
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: an operating point failed and fell back to a transient")
    if marker not in log:
        raise spice.SimulationError(f"{name} stopped before its end")


def setup_text(header, core, options="", codes=None):
    """Setup file of a bench deck: corner, core, cells, options and the list of codes."""
    lines = [f".include {header}", *core, *(f".include {ROOT / cell}" for cell in CELLS)]
    if options:
        lines.append(options)
    if codes is not None:
        lines += [".control", "set codes = ( " + " ".join(str(code) for code in codes) + " )", ".endc"]
    return "\n".join(lines) + "\n"


def run_bench(bench, folder, setup_name, setup, marker):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / setup_name).write_text(setup)
    log = spice.run(BENCHES / bench, folder)
    check_log(log, bench, marker)
    return log


def characterise(folder, header, netlist, note):
    # At ss, 1.08 V, -20 C with typical passives an operating point under KLU stopped at a
    # singular matrix in the mixer load, so a failed KLU deck runs once more with Sparse 1.3.
    # The same deck text draws the same mismatch sample.
    for options in (SEARCH_OPTIONS, ""):
        try:
            return run_bench("trim_characterise.sp", folder, "characterise_setup.sp",
                             setup_text(header, [f".include {netlist}"], options), "characterisation done")
        except spice.SimulationError as error:
            if not options:
                raise
            note(f"search deck failed with KLU ({error}); running it again with Sparse 1.3")


@dataclass
class TwoTone:
    readings: dict   # code: iip3.Reading
    noise: dict      # code: input noise density at 7.25 GHz, V/sqrt(Hz), the mixer load's included
    gain: dict       # code: gain at 7.25 GHz from the incident wave to out, dB


def two_tone(folder, header, core, codes, reference=None, tolerance=None):
    """IIP3 and input noise of each code from the two-tone deck, operating points checked against the search's.

    tolerance is in volts; without it the transistors must repeat the search's operating
    point to within the Newton tolerance, which shows that both runs drew the same sample.
    """
    log = run_bench("trim_two_tone.sp", folder, "two_tone_setup.sp",
                    setup_text(header, core, TWO_TONE_OPTIONS, codes=codes), "two-tone done")
    printed = spice.values(log)
    readings, noise, gain = {}, {}, {}
    for code in codes:
        if reference is not None:
            _, columns = read_columns(folder / f"check_{code}.txt")
            for name, before in (("v(s)", reference[code].nodes[1]), ("v(x)", reference[code].nodes[2])):
                after = pick(columns, [name], folder / f"check_{code}.txt")[0][0]
                allowed = tolerance if tolerance is not None else AGREEMENT * max(abs(before), 1e-3)
                if abs(after - before) > allowed:
                    raise TrimError(f"{name} at code {code} reads {after:.6g} V in {folder.name} and {before:.6g} V "
                                    "in the search, so the runs drew different circuits")
        density = printed.get(f"input_noise_{code}")
        if density is None or not math.isfinite(density) or density < 0:
            raise TrimError(f"{folder.name} printed no input noise for code {code}")
        noise[code] = density
        transfer = printed.get(f"transfer_{code}")
        if transfer is None or not transfer > 0:
            raise TrimError(f"{folder.name} printed no gain for code {code}")
        # The incident wave is half the source EMF
        gain[code] = 20 * math.log10(2 * transfer)
        time_points, signal = iip3.read_wrdata(folder / f"tone_{code}.txt", "v(out)")
        readings[code] = iip3.iip3(time_points, signal, PIN_DBM)
    return TwoTone(readings, noise, gain)


def core_noise(transistors, model_alone):
    """Series noise density that the model needs so that its input noise matches the transistors'.

    Both densities hold the mixer load's noise; the model's is taken with its own source silent.
    """
    if transistors < model_alone:
        raise TrimError(f"the transistors' input noise ({transistors:.4g} V/rtHz) is below the load's alone "
                        f"({model_alone:.4g} V/rtHz)")
    return math.sqrt(transistors ** 2 - model_alone ** 2)


def noise_figure_db(density, source_ohms=SOURCE_OHMS):
    return 10 * math.log10(1 + density ** 2 / (4 * BOLTZMANN * 290 * source_ohms))


def model_core(folder, code, values):
    """Setup lines that put the model with one code's parameters in place of the core."""
    name = f"noolin_code{code}"
    card = folder / f"model_code{code}.sp"
    # The polynomials hold only over the swing they were fitted on, and far from the operating
    # point they admit other DC solutions (one at code 1 put s at -0.75 V), so Newton starts there.
    nodeset = ".nodeset " + " ".join(f"v({node})={values[f'v0_{port}']:.9g}"
                                     for node, port in zip(("rfin", "s", "x", "y", "out"), PORTS))
    card.write_text(model.model_card(name, values) + "\n" + model.wrapper(name) + "\n" + nodeset + "\n")
    return [model.load_line(), f".include {card}"]


def deck_codes(codes, decks=TWO_TONE_DECKS):
    """The codes shared out over at most `decks` decks, the first codes each leading a deck."""
    if decks < 1:
        raise TrimError(f"{decks} two-tone decks")
    if len(set(codes)) != len(codes):
        raise TrimError(f"codes {codes} repeat")
    count = min(decks, len(codes))
    return [list(codes[start::count]) for start in range(count)]


def deck_count(text):
    if text is None:
        return TWO_TONE_DECKS
    if not text.strip().isdigit() or not 1 <= int(text) <= TWO_TONE_DECKS:
        raise TrimError(f"TRIM_DECKS is {text!r}, expected 1 to {TWO_TONE_DECKS}")
    return int(text)


def transistor_two_tones(folder, header, netlist, codes, operating):
    """Transistor two-tones of the codes, in decks that run side by side, each checked against the search."""
    groups = deck_codes(codes, deck_count(os.environ.get("TRIM_DECKS")))
    places = [folder / f"transistors_{index + 1}" for index in range(len(groups))]
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        runs = list(pool.map(lambda place, group: two_tone(place, header, [f".include {netlist}"], group, operating),
                             places, groups))
    readings, noise, gain = {}, {}, {}
    for run in runs:
        readings.update(run.readings)
        noise.update(run.noise)
        gain.update(run.gain)
    return TwoTone(readings, noise, gain)


def model_two_tones(folder, header, table, operating):
    """Model IIP3 and input noise of each code, one deck a code, since each code has its own parameters."""
    readings, noise, gain = {}, {}, {}
    for code, values in table.items():
        place = folder / f"model_{code}"
        place.mkdir(parents=True, exist_ok=True)
        run = two_tone(place, header, model_core(place, code, values), [code], operating, MODEL_OFFSET)
        readings[code], noise[code], gain[code] = run.readings[code], run.noise[code], run.gain[code]
    return TwoTone(readings, noise, gain)


# SEARCH
def confirmed_codes(search_code):
    """The search's code and its neighbours with M1b on, the codes that the transistors confirm."""
    if search_code not in CODES or search_code == 0:
        raise TrimError(f"the search's code {search_code} does not turn M1b on")
    return [code for code in (search_code, search_code - 1, search_code + 1) if code in CODES and code != 0]


def kept_code(search_code, readings):
    """Code of the highest transistor IIP3 among the confirmed codes.

    A tie keeps the search's code, then the lower code.
    """
    codes = confirmed_codes(search_code)
    missing = [code for code in codes if code not in readings]
    if missing:
        raise TrimError(f"no transistor two-tone at codes {missing} beside the search's code {search_code}")
    if any(not math.isfinite(readings[code]) for code in codes):
        raise TrimError(f"a transistor IIP3 beside the search's code {search_code} is not finite")
    return max(sorted(codes), key=lambda code: (readings[code], code == search_code))


def best_code(predicted):
    """Code of the highest model IIP3; the lower code wins a tie."""
    if not predicted:
        raise TrimError("no code was predicted")
    if any(not math.isfinite(value) for value in predicted.values()):
        raise TrimError("a predicted IIP3 is not finite")
    return max(sorted(predicted), key=lambda code: predicted[code])


def source_amplitude(pin_dbm=PIN_DBM):
    """Open-circuit peak of one tone whose available power from the source is pin_dbm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def model_parameters(folder, note):
    """Operating points and model parameters of every code from the characterisation's files."""
    amplitude = source_amplitude()
    reference = network_at(folder, default_code())
    sweeps = {"m1a": sweep(folder / "m1a.txt", ["v(s)", "v(x)", GATES["a"], "i(vsense_s)"]),
              "m2": sweep(folder / "m2.txt", ["v(y)", "v(out)", GATES["m"], "i(vsense_y)"]),
              "levels": {sweep: level_capacitances(folder, sweep, reference) for sweep in LEVEL_SWEEPS}}
    table, operating = {}, {}
    note("code  |c1|  c1 (deg)  |gb/x|  M1a g3 (A/V3)  M1b g1 (S)  M1b g3 (A/V3)  M2 drain g3 (A/V3)  "
         "out q3 (F/V2)")
    for code in CODES:
        op = operating_point(folder / f"op_{code}.txt")
        network = network_at(folder, code)
        sweeps["m1b"] = sweep(folder / f"m1b_{code}.txt", [GATES["b"], "v(x)", "i(vsense_x)", "i(vsense_s)"])
        devices = fit_devices(op, network, amplitude, sweeps)
        table[code] = parameters(op, network, devices)
        operating[code] = op
        c1 = network.source[2] / network.source[1]
        note(f"{code:4d}  {abs(c1):5.3f}  {math.degrees(np.angle(c1)):7.1f}  "
             f"{abs(network.transfer['b'][2]):6.3f}  {devices.m1a.term(3, 0):+.4e}  {devices.m1b.g1:+.4e}  "
             f"{devices.m1b.g3:+.4e}  {devices.m2.term(0, 3):+.4e}  {devices.charges['h_oo_3']:+.4e}")
    return table, operating


# RUNNING
def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise TrimError(f"environment lacks {', '.join(missing)}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise TrimError(f"{path} does not exist")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]).resolve(), os.environ["SIGNOFF_CORNER"]


def default_code():
    match = re.search(r"\.param\s+code\s*=\s*(\d+)", (BENCHES / "code.sp").read_text())
    if not match:
        raise TrimError("benches/code.sp sets no default code")
    return int(match.group(1))


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def search(folder, header, netlist, note):
    """Model IIP3 of every code, with the parameters and operating points behind it."""
    characterise(folder / "search", header, netlist, note)
    table, operating = model_parameters(folder / "search", note)
    predicted = model_two_tones(folder, header, table, operating)
    return predicted, table, operating


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search on the model and two-tone of the whole circuit")
    parser.add_argument("--curve", action="store_true", help="transistor two-tone at every code too")
    arguments = parser.parse_args(argv)
    started = time.time()

    header, netlist, folder, corner = environment()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "trim.log", "w") as log:
        def note(text):
            log.write(text + "\n")
            log.flush()

        note(f"corner {corner}")
        modelled, table, operating = search(folder, header, netlist, note)
        predicted = modelled.readings
        search_code = best_code({c: reading.iip3_dbm for c, reading in predicted.items() if c != 0})
        note(f"picked code {search_code}, model {predicted[search_code].iip3_dbm:.2f} dBm; search took "
             f"{time.time() - started:.0f} s, ngspice CPU {cpu_seconds():.1f} s")

        codes = confirmed_codes(search_code) + ([0] if corner == "tt" else [])
        if arguments.curve:
            codes += [c for c in CODES if c not in codes]
        transistors = transistor_two_tones(folder, header, netlist, codes, operating)
        readings = transistors.readings
        code = kept_code(search_code, {c: reading.iip3_dbm for c, reading in readings.items()})
        note(f"kept code {code} of codes {', '.join(str(c) for c in sorted(confirmed_codes(search_code)))}, "
             f"transistors {readings[code].iip3_dbm:.2f} dBm")
        note("code  two-tone (dBm)  low  high  model (dBm)  low  high")
        for each in sorted(set(readings) | set(predicted)):
            reading = readings.get(each)
            row = f"{reading.iip3_dbm:7.2f}  {reading.low_dbm:7.2f}  {reading.high_dbm:7.2f}" if reading else \
                "      -        -        -"
            note(f"{each:4d}  {row}  {predicted[each].iip3_dbm:7.2f}  {predicted[each].low_dbm:7.2f}  "
                 f"{predicted[each].high_dbm:7.2f}")

        # The picked code's card with the core's input noise, for the model's users
        table[code]["noise_v"] = core_noise(transistors.noise[code], modelled.noise[code])
        card = folder / "model_picked.sp"
        card.write_text(model.model_card(f"noolin_{corner}", table[code]))
        note(f"at 7.25 GHz, code {code}: gain {transistors.gain[code]:.2f} dB on the transistors and "
             f"{modelled.gain[code]:.2f} dB on the model; noise figure {noise_figure_db(transistors.noise[code]):.2f} dB "
             f"with the mixer load, {noise_figure_db(table[code]['noise_v']):.2f} dB for the core alone, "
             f"which the model card {card.name} carries")
        note(f"whole bench took {time.time() - started:.0f} s, ngspice CPU {cpu_seconds():.0f} s")

    transistor = readings[code].iip3_dbm
    print(f"code = {code}")
    print(f"search_code = {search_code}")
    print(f"iip3_dbm = {transistor:.3f}")
    print(f"iip3_model_dbm = {predicted[code].iip3_dbm:.3f}")
    print(f"model_error_db = {abs(predicted[code].iip3_dbm - transistor):.3f}")
    if corner == "tt":
        off = readings[0].iip3_dbm
        print(f"iip3_off_dbm = {off:.3f}")
        print(f"pd_gain_db = {transistor - off:.3f}")
        print(f"model_pd_gain_db = {predicted[code].iip3_dbm - predicted[0].iip3_dbm:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, spice.SimulationError, fit.FitError, iip3.WaveformError, model.ModelError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
