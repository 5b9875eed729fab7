import argparse
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import iip3  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
FREQUENCY = 7.25e9
SECOND = 14.4e9
DIFFERENCE = 100e6
SOURCE_OHMS = 50.0
PIN_DBM = -20.0
SWING_MARGIN = 1.2
# Keeps nine points of a 20 mV sweep in each window, so that a gate that hardly moves still
# gets a fit of full order.
SWING_FLOOR = 0.1
ORDER = 7
ORDER_GRID = 5
M2_ORDER = 5
M2_SOURCE_ORDER = 3
CHARGE_ORDER = 4
MIXER_ORDER = 3
AGREEMENT = 1e-4
# KLU factors the extraction's 5,500 equations faster than Sparse 1.3, and its operating
# points need fewer gmin steps, so the search deck runs it. Its values agree with Sparse's
# to within the Newton tolerance.
SEARCH_OPTIONS = ".options klu"

# DC sweep ranges about the operating point, wide enough for the largest swing
SOURCE_SWEEP = (-0.16, 0.16, 0.015)
DRAIN_SWEEP = (-0.44, 0.44, 0.03)
DIAGONAL_SWEEP = (-0.36, 0.36, 0.02)
M2_SOURCE_SWEEP = (-0.2, 0.2, 0.04)
M2_DRAIN_SWEEP = (-1.0, 1.0, 0.1)
OUT_SWEEP = (-1.0, 1.0, 0.1)
MIXER_CURRENTS = (-90e-6, 90e-6, 15e-6)
# Sweeps of M1b forced and of M1b off must meet at the same drain voltage to within this
DRAIN_DRIFT = 0.01

PORTS = ("a", "b", "m", "o")
FREQUENCIES = {"fd": DIFFERENCE, "f0": FREQUENCY, "f2": SECOND}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
INDUCTOR_ENDS = {"ls": {"s", "vss"}, "l2": {"x", "y"}, "ld": {"vdd", "y"}, "lo": {"out", "vss"}}
CORE = "xcore"
# Gate nets of M1a, M1b and M2 by their path inside noolin_core
GATES = {"ga": "vb1", "gb": "xpd.gate", "gm": "vb2"}
DECK_NETS = {"rfin", "s", "x", "y", "out", "vpd", "vdd", "0"}
RETURNS = "i(vld) i(vforce) i(vls) i(vlo)"


class TrimError(RuntimeError):
    pass


def steps(start, stop, step):
    return [round(start + step * index, 12) for index in range(round((stop - start) / step) + 1)]


def mixer_currents():
    return steps(*MIXER_CURRENTS)


def out_levels():
    return steps(*OUT_SWEEP)


# NETLIST READING
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise TrimError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def expand(path, seen=None):
    """Netlist text with its .include files read in, for finding names only."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    if not path.is_file():
        raise TrimError(f"{path} does not exist")
    parts = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute():
                target = path.parent / target if (path.parent / target).is_file() else ROOT / target
            parts.append(expand(target, seen))
        else:
            parts.append(line)
    return "\n".join(parts)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    parameters: dict = field(default_factory=dict)
    nodes: set = field(default_factory=set)


def positional(words):
    """Words of a line ahead of its first parameter."""
    found = []
    for word in words:
        if "=" in word or word == "params:":
            break
        found.append(word)
    return found


def element_nodes(words):
    """Nets of one element line, by the element's letter."""
    positional_words = positional(words)
    kind = positional_words[0][0]
    if kind == "x":
        return positional_words[1:-1]
    if kind in "meg":
        return positional_words[1:5]
    return positional_words[1:3]


def instance(line):
    words = re.sub(r"\s*=\s*", "=", line.lower()).split()
    nodes = positional(words)
    if len(nodes) < 3:
        raise TrimError(f"unreadable instance: {line}")
    parameters = dict(word.split("=", 1) for word in words[len(nodes):] if "=" in word)
    return {"name": nodes[0], "nodes": nodes[1:-1], "model": nodes[-1], "parameters": parameters}


def subcircuits(text):
    found = {}
    current = None
    top = Subcircuit("", [])
    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if words[0] == ".subckt":
            ports = positional(words[2:])
            current = Subcircuit(words[1], ports, nodes=set(ports))
        elif words[0] == ".ends":
            if current is None:
                raise TrimError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif words[0] == ".param":
            target = current or top
            target.parameters.update(word.split("=", 1) for word in words[1:] if "=" in word)
        elif not words[0].startswith("."):
            (current or top).nodes.update(element_nodes(words))
            if words[0].startswith("x"):
                (current or top).instances.append(instance(line))
    found[""] = top
    return found


def resolve(value, parameters):
    value = value.strip("{}' ")
    if value in parameters:
        return resolve(parameters[value], parameters)
    return number(value)


def net_name(cells, path):
    """ngspice name of a net inside noolin_core, spelt as the netlist holds it.

    The schematic keeps the hierarchy (xcore.xpd.gate), the flat extraction joins the
    path with underscores (xcore.xpd_gate).
    """
    if "noolin_core" not in cells:
        raise TrimError("netlist holds no noolin_core")
    core = cells["noolin_core"]
    *blocks, local = path.split(".")
    cell = core
    for block in blocks:
        found = [item for item in cell.instances if item["name"] == block]
        if len(found) != 1 or found[0]["model"] not in cells:
            cell = None
            break
        cell = cells[found[0]["model"]]
    spellings = set()
    if cell is not None and local in cell.nodes:
        spellings.add(f"{CORE}.{path}")
    flat = path.replace(".", "_")
    if flat in core.nodes:
        spellings.add(f"{CORE}.{flat}")
    if len(spellings) != 1:
        raise TrimError(f"netlist holds {' and '.join(sorted(spellings)) or 'neither'} of "
                        f"{CORE}.{path} and {CORE}.{flat}")
    return spellings.pop()


def gate_nets(netlist_text):
    """ngspice names of the gates of M1a, M1b and M2."""
    cells = subcircuits(netlist_text)
    return {label: net_name(cells, path) for label, path in GATES.items()}


def macro_parts(macro_path):
    """Inductor values and the wire-load instance of the macro, so the bench copies no numbers.

    The instance comes back as a line of the deck, or None where the macro has none.
    """
    cells = subcircuits(Path(macro_path).read_text())
    if "noolin" not in cells:
        raise TrimError(f"{macro_path} holds no noolin")
    macro = cells["noolin"]
    parameters = {**cells[""].parameters, **macro.parameters}
    ports = dict(zip(macro.ports, ["rfin", "out", "vdd", "vss", "code0", "code1", "code2", "code3"]))
    inductors = {}
    wire = None
    for item in macro.instances:
        nodes = {ports.get(node, node) for node in item["nodes"]}
        if item["model"] == "inductor":
            for label, ends in INDUCTOR_ENDS.items():
                if nodes == ends:
                    inductors[label] = resolve(item["parameters"]["l"], parameters)
        elif item["model"] == "wire_load":
            if wire is not None:
                raise TrimError(f"{macro_path} holds two wire_load instances")
            nodes = ["0" if ports.get(node, node) == "vss" else ports.get(node, node) for node in item["nodes"]]
            strange = sorted(set(nodes) - DECK_NETS)
            if strange:
                raise TrimError(f"wire_load of {macro_path} reaches nets that the trim deck lacks: {strange}")
            wire = " ".join(["Xwire"] + nodes + ["wire_load"] + [f"{k}={v}" for k, v in item["parameters"].items()])
    missing = set(INDUCTOR_ENDS) - set(inductors)
    if missing:
        raise TrimError(f"{macro_path} lacks the inductors {sorted(missing)}")
    return inductors, wire


def mixer_gate(text):
    """Inner node of mixer_load that its input capacitor couples to a transistor's gate."""
    cells = subcircuits(text)
    if "mixer_load" not in cells:
        raise TrimError("no mixer_load to probe")
    cell = cells["mixer_load"]
    gates = {item["nodes"][1] for item in cell.instances if item["model"] in DEVICES and len(item["nodes"]) == 4}
    coupled = set()
    for item in cell.instances:
        if item["model"].startswith("cap") and cell.ports[0] in item["nodes"][:2]:
            coupled.update(set(item["nodes"][:2]) - {cell.ports[0]})
    found = sorted(coupled & gates)
    if len(found) != 1:
        raise TrimError(f"mixer_load holds {len(found)} gates coupled to its input")
    return found[0]


# DECKS
TONE_TEXT = ("7.2g", "7.3g")


def source_amplitude(pin_dbm=PIN_DBM):
    """Open-circuit peak of one tone whose available power from the source is pin_dbm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def circuit_text(netlist, defined, inductors, wire, amplitude, gate):
    includes = [netlist]
    needed = [("inductor", "circuits/inductor.sp"), ("mixer_load", "benches/mixer_load.sp")]
    if wire:
        needed.append(("wire_load", "circuits/wire_load.sp"))
    for cell, path in needed:
        if cell not in defined:
            includes.append(ROOT / path)
    includes.append(ROOT / "benches" / "code.sp")
    return "\n".join(f".include {path}" for path in includes) + f"""

* SUPPLIES
Vdd vdd 0 {{vdd}}
Vmixer vddm 0 {{vdd}}

* MACRO
Xcore rfin s x y out vpd vdd 0 code0 code1 code2 code3 noolin_core
XLs s ls_return inductor l={inductors['ls']:.6g}
Vls ls_return 0 dc 0
XL2 x y inductor l={inductors['l2']:.6g}
XLd ld_return y inductor l={inductors['ld']:.6g}
Vld ld_return vdd dc 0
XLo out lo_return inductor l={inductors['lo']:.6g}
Vlo lo_return 0 dc 0
{wire or "* no wire-load estimates in the macro"}
Xmixer out vddm 0 mixer_load

* SOURCE, two tones of {PIN_DBM:g} dBm available each
Vtone1 tone1 0 dc 0 sin(0 {amplitude:.9g} {TONE_TEXT[0]}) ac 1
Vtone2 tone2 tone1 dc 0 sin(0 {amplitude:.9g} {TONE_TEXT[1]}) ac 0
Rsource tone2 rfin {SOURCE_OHMS:g}

* INJECTION PORTS, zero at DC
Iport_a x s dc 0 ac 0
Iport_b x 0 dc 0 ac 0
Iport_m y out dc 0 ac 0
Iport_o out 0 dc 0 ac 0

* MIXER GATE, moved through its bias resistor when its charge is measured
Imixer 0 xmixer.{gate} dc 0

* FORCING OF VPD, open unless M1b is swept
Vforce force ld_return dc 0
Rforce force vpd 1e12
"""


def node_expressions(gates):
    return {"s": "v(s)", "x": "v(x)", "y": "v(y)", "out": "v(out)", "vpd": "v(vpd)",
            **{label: f"v({gates[label]})" for label in GATES}}


def set_code(code, vdd):
    """Bit sources of benches/code.sp set by alter, which needs no reset and keeps the draw."""
    return [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):.6g}" for bit in range(4)]


def characterisation_control(gates, codes, default, vdd, gate):
    nodes = node_expressions(gates)
    lines = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]

    # Every analysis otherwise keeps all 5,500 vectors of the extraction, and each let and
    # print then searches them by name, which took 30 s of a 70 s deck at tt.
    lines.append("save " + " ".join([*nodes.values(), "v(ld_return)", f"v(xmixer.{gate})", RETURNS]))

    # Device currents are read at the deck's own sources only, because the extraction
    # renumbers the devices. This sweep with M1b off is subtracted from each forced one.
    lines += ["* M1B OFF"] + set_code(0, vdd) + [
              "dc vld {} {} {}".format(*DIAGONAL_SWEEP),
              f"wrdata m1b_off.txt {nodes['gb']} v(x) {RETURNS}", "destroy all"]

    for code in codes:
        lines += [f"* CODE {code}"] + set_code(code, vdd) + ["op"]
        for label, expression in nodes.items():
            lines += [f"let op{code}_{label} = {expression}", f"print op{code}_{label}"]

        # The forcing source rides on Ld's return, so one sweep moves M1b's gate and drain together.
        lines += [f"let force{code} = v(vpd) - v(ld_return)", f"alter vforce dc = force{code}",
                  "alter rforce = 1e-3",
                  "dc vld {} {} {}".format(*DIAGONAL_SWEEP),
                  f"wrdata m1b_{code}.txt {nodes['gb']} v(x) {RETURNS}",
                  "alter rforce = 1e12", "alter vforce dc = 0"]

        # ngspice drops the end point of a two-point sweep, so one three-point sweep gives
        # 0.1, 7.25 and 14.4 GHz (2 f1, beside 14.5 and 14.6 GHz), one operating point a port.
        previous = "vtone1"
        for prefix, source in [("h", "vtone1")] + [(f"z{port}", f"iport_{port}") for port in PORTS]:
            if source != previous:
                lines += [f"alter @{previous}[acmag] = 0", f"alter @{source}[acmag] = 1"]
                previous = source
            lines.append(f"ac lin 3 {DIFFERENCE:.6g} {SECOND:.6g}")
            for label, expression in nodes.items():
                lines.append(f"let response = {expression}")
                for index, band in enumerate(FREQUENCIES):
                    key = f"{prefix}{code}_{band}_{label}"
                    lines += [f"let {key}_r = real(response[{index}])", f"let {key}_i = imag(response[{index}])",
                              f"print {key}_r {key}_i"]
        lines += [f"alter @{previous}[acmag] = 0", "alter @vtone1[acmag] = 1"]

        # ngspice slows as plots pile up
        lines.append("destroy all")

    lines += ["* M1A GRID AT THE DEFAULT CODE"] + set_code(default, vdd) + [
              "dc vls {} {} {} vld {} {} {}".format(*SOURCE_SWEEP, *DRAIN_SWEEP),
              f"wrdata m1a.txt v(s) v(x) {nodes['ga']} i(vls)", "destroy all"]
    lines += ["* M2 GRID WITH M1B OFF"] + set_code(0, vdd) + [
              "dc vld {} {} {} vlo {} {} {}".format(*M2_SOURCE_SWEEP, *M2_DRAIN_SWEEP),
              f"wrdata m2.txt v(y) v(out) {nodes['gm']} i(vld) i(vforce) i(vls)", "destroy all"]

    # The charge at out is read from the admittance at out with y held, at each level of out,
    # so M2's channel, which its own polynomial carries, stays out of it.
    lines += ["* CHARGE AT OUT"] + set_code(default, vdd) + [
              "dc vlo {} {} {}".format(*OUT_SWEEP), "wrdata out.txt v(out)", "destroy all",
              "alter @vtone1[acmag] = 0"]
    for index, level in enumerate(out_levels()):
        lines.append(f"alter vlo dc = {level:.6g}")
        for port in ("o", "m"):
            lines += [f"alter @iport_{port}[acmag] = 1", f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}"]
            for label in ("out", "y"):
                key = f"level{index}_{port}_{label}"
                lines += [f"let {key}_r = real(v({label}))", f"let {key}_i = imag(v({label}))",
                          f"print {key}_r {key}_i"]
            lines += [f"alter @iport_{port}[acmag] = 0", "destroy all"]
    lines += ["alter vlo dc = 0", "alter @vtone1[acmag] = 1"]

    # The mixer's input capacitance at each level of its gate is read from the admittance at out.
    lines += ["* MIXER INPUT CHARGE", "dc imixer {:.6g} {:.6g} {:.6g}".format(*MIXER_CURRENTS),
              f"wrdata mixer.txt v(xmixer.{gate})", "destroy all",
              "alter @vtone1[acmag] = 0", "alter @iport_o[acmag] = 1"]
    for index, current in enumerate(mixer_currents()):
        lines += [f"alter imixer dc = {current:.6g}", f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
                  f"let mixer{index}_r = real(v(out))", f"let mixer{index}_i = imag(v(out))",
                  f"print mixer{index}_r mixer{index}_i", "destroy all"]
    lines += ["alter imixer dc = 0", "alter @iport_o[acmag] = 0", "alter @vtone1[acmag] = 1",
              "echo characterisation done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def two_tone_control(codes, vdd):
    lines = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [f"* CODE {code}"] + set_code(code, vdd) + ["op"]
        for label in ("s", "x", "vpd"):
            lines += [f"let check{code}_{label} = v({label})", f"print check{code}_{label}"]
        lines.append("destroy all")

    # the saves hold from here on, so the operating points above come first
    lines.append("save v(out)")
    for code in codes:
        lines += [f"* TWO-TONE {code}"] + set_code(code, vdd) + [
            "tran 2p 12n 0 2p", f"wrdata tone_{code}.txt v(out)", "destroy all"]
    lines += ["echo two-tone done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS
def read_table(path, columns):
    """Columns of a wrdata file after its scale, which must all be numbers."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} was not written")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if index == 1:
                continue
            raise TrimError(f"{path}:{index}: unreadable line") from None
        if len(values) != columns + 1:
            raise TrimError(f"{path}:{index}: {len(values)} columns, expected {columns + 1}")
        rows.append(values[1:])
    data = np.array(rows)
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise TrimError(f"{path}: short or non-finite sweep")
    return data


def complex_value(found, key):
    try:
        return complex(found[key + "_r"], found[key + "_i"])
    except KeyError:
        raise TrimError(f"ngspice printed no {key}") from None


# CURRENTS AT THE RETURN SOURCES
def ld_less_ls(ld, force, ls):
    """Current of Ld, which the forcing source joins at Ld's return, less M1a's source current at Ls."""
    return -ld + force - ls


def m1b_table(forced, off):
    """M1b's gate, drain and current, from its forced sweep less the same sweep with M1b off.

    Columns of both are the gate, x, then the currents of Vld, Vforce, Vls and Vlo. Both
    sweeps reach the same terminal voltages, so the difference of Ld less Ls and Lo is
    M1b's current. What M1b's own drop across Ld and L2 changes in M1a and M2 is read at
    Ls and Lo, all but Ro's share of M2's change, which is R_Ld gm2 R_Lo / Ro of M1b's
    current (about 0.04%).
    """
    if forced.shape != off.shape or forced.shape[1] != 6:
        raise TrimError(f"M1b sweeps of shape {forced.shape} and {off.shape} do not pair up")
    drift = np.max(np.abs(forced[:, 1] - off[:, 1]))
    if drift > DRAIN_DRIFT:
        raise TrimError(f"M1b sweeps forced and off part by {drift * 1e3:.1f} mV at x")
    rest = [ld_less_ls(*table[:, 2:5].T) - table[:, 5] for table in (forced, off)]
    return np.column_stack([forced[:, 0], forced[:, 1], rest[0] - rest[1]])


def m2_table(raw):
    """M2's source, drain, gate and current, from a grid with M1b off.

    Columns are y, out, M2's gate, then the currents of Vld, Vforce and Vls. With M1b off,
    Ld carries M2's and M1a's currents alone, and Ls carries M1a's.
    """
    if raw.shape[1] != 6:
        raise TrimError(f"M2 grid holds {raw.shape[1]} columns, expected 6")
    return np.column_stack([raw[:, :3], ld_less_ls(*raw[:, 3:6].T)])


def held_admittance(out_o, y_o, out_m, y_m):
    """Admittance at out with y held, from the voltages of out and y under each port.

    Port o draws 1 A from out, port m draws 1 A from y into out, so
    v = -Z (1, 0) and v = -Z (-1, 1) in the order (out, y).
    """
    z_oo, z_yo = -out_o, -y_o
    z_oy, z_yy = z_oo - out_m, z_yo - y_m
    return z_yy / (z_oo * z_yy - z_oy * z_yo)


def out_table(folder, found, inductance):
    """Level of out and what out holds besides Lo, from the admittance at out with y held."""
    levels = out_levels()
    out = read_table(folder / "out.txt", 1)[:, 0]
    if out.size != len(levels):
        raise TrimError(f"out.txt holds {out.size} levels, expected {len(levels)}")
    admittance = np.array([held_admittance(*(complex_value(found, f"level{index}_{port}_{label}")
                                             for port in ("o", "m") for label in ("out", "y")))
                           for index in range(len(levels))])
    omega = 2 * math.pi * FREQUENCY
    return np.column_stack([out, admittance.imag / omega + 1 / (omega ** 2 * inductance)])


@dataclass
class Network:
    """Linear response per volt of source EMF (h) and per ampere at each port (z), by band."""
    h: dict
    z: dict

    def transimpedance(self, node, port, band):
        return self.z[port][band][node]


def network_of(found, code, labels):
    h = {label: complex_value(found, f"h{code}_f0_{label}") for label in labels}
    z = {port: {band: {label: complex_value(found, f"z{port}{code}_{band}_{label}") for label in labels}
                for band in FREQUENCIES} for port in PORTS}
    return Network(h, z)


@dataclass
class Devices:
    """Currents of M1a, M1b and M2, and the charge at out, as power series."""
    m1a: fit.Polynomial2
    m1b: fit.Polynomial
    m2: fit.Polynomial2
    charge: fit.Polynomial


def controlling(voltages):
    """Controlling voltages of the devices and of the charge at out, from phasors or waveforms."""
    return {
        "a": (voltages["s"] - voltages["ga"], voltages["x"] - voltages["ga"]),
        "b": (voltages["gb"],),
        "m": (voltages["y"] - voltages["gm"], voltages["out"] - voltages["gm"]),
        "o": (voltages["out"],),
    }


def swings(network, amplitude):
    """Peak of each controlling voltage under two equal tones, with margin."""
    drive = controlling({label: value * amplitude for label, value in network.h.items()})
    return {port: tuple(max(SWING_MARGIN * 2 * abs(value), SWING_FLOOR) for value in values)
            for port, values in drive.items()}


def fit_devices(op, network, sweeps, amplitude, order=ORDER):
    swing = swings(network, amplitude)
    grid = sweeps["m1a"]
    m1a = fit.fit2(grid[:, 0] - grid[:, 2], grid[:, 1] - grid[:, 2], grid[:, 3],
                   (op["s"] - op["ga"], op["x"] - op["ga"]), swing["a"], ORDER_GRID, "M1a")
    diagonal = sweeps["m1b"]
    m1b = fit.fit1(diagonal[:, 0], diagonal[:, 2], op["gb"], swing["b"][0], order, "M1b")
    grid = sweeps["m2"]
    m2 = fit.fit2(grid[:, 0] - grid[:, 2], grid[:, 1] - grid[:, 2], grid[:, 3],
                  (op["y"] - op["gm"], op["out"] - op["gm"]), swing["m"], M2_ORDER, "M2", M2_SOURCE_ORDER)
    line = sweeps["out"]
    capacitance = fit.fit1(line[:, 0], line[:, 1:].sum(axis=1), op["out"], swing["o"][0], CHARGE_ORDER,
                           "out capacitance")
    # The 1 pF coupling passes the mixer gate about 99% of out's swing, so its charge counts at out.
    levels = sweeps["mixer"]
    rest = levels[np.argmin(np.abs(levels[:, 0])), 1]
    mixer = fit.fit1(levels[:, 1], levels[:, 2], rest, swing["o"][0], MIXER_ORDER, "mixer capacitance")
    # M1b is off at code 0, where its slope is leakage and may come out a few nS negative
    signs = {"M1a": m1a.term(1, 0) < 0 < m1a.term(0, 1), "M2": m2.term(0, 1) < 0 < m2.term(1, 0),
             "M1b": m1b.g1 > -1e-3 * abs(m1a.term(1, 0)), "out capacitance": capacitance.coefficients[0] > 0}
    wrong = [name for name, right in signs.items() if not right]
    if wrong:
        raise TrimError(f"fitted slope of {', '.join(wrong)} runs against its expected sign")
    return Devices(m1a, m1b, m2, (capacitance + mixer).integral())


# COMPOSITION
BEAT_POINTS = 2048
TONE_BINS = (72, 73)
PRODUCT_BINS = (71, 74)
SECOND_BINS = {1: "fd", 144: "f2", 145: "f2", 146: "f2"}


@dataclass
class Prediction:
    iip3_dbm: float
    low_dbm: float
    high_dbm: float
    products: dict


def waveform(phasors_by_bin):
    """Real waveform over one beat period from {bin: phasor}."""
    spectrum = np.zeros(BEAT_POINTS // 2 + 1, dtype=complex)
    for index, phasor in phasors_by_bin.items():
        spectrum[index] += phasor * BEAT_POINTS / 2
    return np.fft.irfft(spectrum, BEAT_POINTS)


def currents(devices, voltages):
    """Nonlinear parts of the device currents and of the charge at out, as waveforms."""
    drive = controlling(voltages)
    return {
        "a": devices.m1a.nonlinear(*drive["a"]),
        "b": devices.m1b.nonlinear(*drive["b"]),
        "m": devices.m2.nonlinear(*drive["m"]),
        "o": devices.charge.nonlinear(*drive["o"]),
    }


def phasors(signal, bins):
    spectrum = np.fft.rfft(signal) * 2 / BEAT_POINTS
    return {index: spectrum[index] for index in bins}


def injected(devices, voltages, bins):
    """Phasors of the currents into each port; the charge at out is differentiated bin by bin."""
    found = {port: phasors(value, bins) for port, value in currents(devices, voltages).items()}
    found["o"] = {b: 2j * math.pi * b * DIFFERENCE * value for b, value in found["o"].items()}
    return found


def compose(network, devices, amplitude, pin_dbm=PIN_DBM):
    """Two-tone IIP3 of the fitted devices in the linear network, by nonlinear currents.

    The first pass takes the devices' currents on the linear node voltages, and their
    second-order parts (100 MHz and 14.4 GHz) return through the network as node
    voltages. The second pass evaluates the whole polynomials on both, so the cubic,
    the second-order interaction and the fifth-order terms all reach the products.
    M1a's current sits between s and x, so its cubic closes through the input loop.
    M2's current follows its drain as well as its source, because out swings near
    M2's saturation edge, and the charge at out (M2's drain and the mixer's input)
    enters as a current from out to ground.
    """
    labels = list(network.h)
    first = {label: waveform({b: network.h[label] * amplitude for b in TONE_BINS}) for label in labels}
    second_currents = injected(devices, first, SECOND_BINS)
    second = {label: waveform({b: sum(network.transimpedance(label, port, band) * second_currents[port][b]
                                      for port in PORTS)
                               for b, band in SECOND_BINS.items()}) for label in labels}

    total = {label: first[label] + second[label] for label in labels}
    bins = TONE_BINS + PRODUCT_BINS
    third = injected(devices, total, bins)
    out = {b: sum(network.transimpedance("out", port, "f0") * third[port][b] for port in PORTS) for b in bins}
    for b in TONE_BINS:
        out[b] += network.h["out"] * amplitude

    level = {b: iip3.decibel(out[b]) for b in bins}
    low = pin_dbm + (level[72] - level[71]) / 2
    high = pin_dbm + (level[73] - level[74]) / 2
    return Prediction(min(low, high), low, high, {b: out[b] for b in PRODUCT_BINS})


def best_code(predicted):
    """Code of the highest predicted IIP3; the lower code wins a tie."""
    if not predicted:
        raise TrimError("no code was predicted")
    if any(not math.isfinite(value) for value in predicted.values()):
        raise TrimError("a predicted IIP3 is not finite")
    return max(sorted(predicted), key=lambda code: predicted[code])


# RUNNING
def check_log(log, name, marker):
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: an operating point failed and fell back to a transient")
    if marker not in log:
        raise spice.SimulationError(f"{name} stopped before its end")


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


def supply(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header.read_text(), re.M | re.I)
    if not match:
        raise TrimError("neither SIGNOFF_VDD nor the header gives vdd")
    return number(match.group(1))


def default_code():
    match = re.search(r"\.param\s+code\s*=\s*(\d+)", (ROOT / "benches" / "code.sp").read_text())
    if not match:
        raise TrimError("benches/code.sp sets no default code")
    return int(match.group(1))


def search(folder, context, codes, note):
    deck = folder / "trim_search.sp"
    control = characterisation_control(context.gates, codes, default_code(), context.vdd, context.gate)

    # At ss, 1.08 V, -20 C with typical passives an operating point under KLU stopped at a
    # singular matrix in the mixer load, so a failed KLU deck runs once more with Sparse 1.3.
    # The same deck text draws the same mismatch sample.
    for options in (SEARCH_OPTIONS, ""):
        deck.write_text(context.title + options + "\n" + control)
        try:
            log = spice.run(deck, folder)
            check_log(log, deck.name, "characterisation done")
            break
        except spice.SimulationError as error:
            if not options:
                raise
            note(f"search deck failed with KLU ({error}); running it again with Sparse 1.3")
    return analyse(folder, spice.values(log), context, codes, note)


def mixer_table(folder, found):
    """Mixer bias current, gate voltage and input capacitance seen from out, one row a level."""
    currents = mixer_currents()
    gate = read_table(folder / "mixer.txt", 1)[:, 0]
    if gate.size != len(currents):
        raise TrimError(f"mixer.txt holds {gate.size} levels, expected {len(currents)}")
    admittance = np.array([-1 / complex_value(found, f"mixer{index}") for index in range(len(currents))])
    return np.column_stack([currents, gate, admittance.imag / (2 * math.pi * FREQUENCY)])


def analyse(folder, found, context, codes, note):
    amplitude = context.amplitude
    sweeps = {"m1a": read_table(folder / "m1a.txt", 4), "m2": m2_table(read_table(folder / "m2.txt", 6)),
              "out": out_table(folder, found, context.inductors["lo"]), "mixer": mixer_table(folder, found)}
    off = read_table(folder / "m1b_off.txt", 6)
    labels = list(node_expressions(context.gates))
    predicted = {}
    operating = {}
    note("code  vpd (V)  |c1|  c1 (deg)  |gb/x|  |ga/s|  M1a g3 (A/V3)  M1b g3 (A/V3)  M2 drain g3 (A/V3)  "
         "out q3 (F/V2)  predicted, low, high (dBm)")
    for code in codes:
        keys = [f"op{code}_{label}" for label in labels]
        if not all(key in found for key in keys):
            raise TrimError(f"operating point of code {code} was not printed")
        op = {label: found[key] for label, key in zip(labels, keys)}
        network = network_of(found, code, labels)
        sweeps["m1b"] = m1b_table(read_table(folder / f"m1b_{code}.txt", 6), off)
        devices = fit_devices(op, network, sweeps, amplitude)
        prediction = compose(network, devices, amplitude)
        predicted[code] = prediction.iip3_dbm
        operating[code] = op
        c1 = network.h["x"] / network.h["s"]
        note(f"{code:4d}  {op['vpd']:.4f}  {abs(c1):5.3f}  {math.degrees(np.angle(c1)):7.1f}  "
             f"{abs(network.h['gb'] / network.h['x']):6.3f}  {abs(network.h['ga'] / network.h['s']):6.3f}  "
             f"{devices.m1a.term(3, 0):+.4e}  {devices.m1b.g3:+.4e}  {devices.m2.term(0, 3):+.4e}  "
             f"{devices.charge.coefficients[3]:+.4e}  "
             f"{prediction.iip3_dbm:7.2f} {prediction.low_dbm:7.2f} {prediction.high_dbm:7.2f}")
    return predicted, operating


def two_tone(folder, title, codes, vdd, operating):
    deck = folder / "trim_two_tone.sp"
    deck.write_text(title + two_tone_control(codes, vdd))
    log = spice.run(deck, folder)
    check_log(log, deck.name, "two-tone done")
    checks = spice.values(log)
    for code in codes:
        if code not in operating:
            continue
        for label in ("s", "x", "vpd"):
            before = operating[code][label]
            after = checks.get(f"check{code}_{label}")
            if after is None or abs(after - before) > AGREEMENT * max(abs(before), 1e-3):
                raise TrimError(f"v({label}) at code {code} reads {after} in the two-tone run and {before} "
                                "in the search, so the runs drew different circuits")
    readings = {}
    for code in codes:
        time_points, signal = iip3.read_wrdata(folder / f"tone_{code}.txt", "v(out)")
        readings[code] = iip3.iip3(time_points, signal, PIN_DBM)
    return readings


@dataclass
class Context:
    """What every deck of one corner or sample shares."""
    gates: dict
    inductors: dict
    gate: str
    vdd: float
    amplitude: float
    title: str


def prepare(folder, header, netlist, macro, label, note):
    """Writes the circuit file of the decks and reads what the search needs from the netlists."""
    text = expand(netlist)
    gates = gate_nets(text)
    defined = set(subcircuits(text))
    inductors, wire = macro_parts(macro)
    amplitude = source_amplitude()
    note(f"{label}; " + ", ".join(f"{k} {v * 1e9:.4g} nH" for k, v in inductors.items()))
    note("gates " + ", ".join(f"{k} {v}" for k, v in gates.items()) + f"; {wire or 'no wire-load estimates'}")

    # Every run parses this one circuit file under the same header and seed. IHP's
    # mismatch is drawn per instance at parse time in deck order, so the runs hold
    # the same sample, and the two-tone run's operating point is compared with the
    # search's to make sure of it.
    circuit = folder / "trim_circuit.sp"
    gate = mixer_gate(text if "mixer_load" in defined else (ROOT / "benches" / "mixer_load.sp").read_text())
    circuit.write_text(circuit_text(netlist, defined, inductors, wire, amplitude, gate))
    title = f"trim bench, {label}\n.include {header}\n.include {circuit}\n"
    return Context(gates, inductors, gate, supply(header), amplitude, title)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search and two-tone of the whole circuit")
    parser.add_argument("--macro", default=str(ROOT / "circuits" / "noolin.sp"))
    parser.add_argument("--codes", default=None, help="comma-separated codes to search, all by default")
    parser.add_argument("--curve", action="store_true", help="transistor two-tone at every searched code too")
    arguments = parser.parse_args(argv)
    started = time.time()

    header, netlist, folder, corner = environment()
    folder.mkdir(parents=True, exist_ok=True)
    codes = [int(code) for code in arguments.codes.split(",")] if arguments.codes else list(CODES)
    if 0 not in codes and corner == "tt":
        codes.insert(0, 0)

    with open(folder / "trim.log", "w") as log:
        def note(text):
            log.write(text + "\n")
            log.flush()

        context = prepare(folder, header, netlist, arguments.macro, f"corner {corner}", note)
        predicted, operating = search(folder, context, codes, note)
        code = best_code({c: v for c, v in predicted.items() if c != 0} or predicted)
        searched = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"picked code {code}, predicted {predicted[code]:.2f} dBm; search took {time.time() - started:.0f} s, "
             f"ngspice CPU {searched.ru_utime + searched.ru_stime:.1f} s")

        tones = [code] + ([0] if corner == "tt" and code != 0 else [])
        if arguments.curve:
            tones += [c for c in codes if c not in tones]
        readings = two_tone(folder, context.title, tones, context.vdd, operating)
        note("code  two-tone (dBm)  low  high  predicted (dBm)")
        for tone_code in sorted(readings):
            reading = readings[tone_code]
            note(f"{tone_code:4d}  {reading.iip3_dbm:7.2f}  {reading.low_dbm:7.2f}  {reading.high_dbm:7.2f}  "
                 f"{predicted.get(tone_code, math.nan):7.2f}")
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"whole bench took {time.time() - started:.0f} s, ngspice CPU {children.ru_utime + children.ru_stime:.0f} s")

    print(f"code = {code}")
    print(f"iip3_dbm = {readings[code].iip3_dbm:.3f}")
    print(f"iip3_predicted_dbm = {predicted[code]:.3f}")
    if corner == "tt":
        off = readings[0].iip3_dbm
        print(f"iip3_off_dbm = {off:.3f}")
        print(f"pd_gain_db = {readings[code].iip3_dbm - off:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, spice.SimulationError, fit.FitError, iip3.WaveformError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
