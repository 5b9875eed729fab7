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

# DC sweep ranges about the operating point, wide enough for the largest swing
SOURCE_SWEEP = (-0.16, 0.16, 0.015)
DRAIN_SWEEP = (-0.44, 0.44, 0.03)
DIAGONAL_SWEEP = (-0.36, 0.36, 0.02)
M2_SOURCE_SWEEP = (-0.2, 0.2, 0.04)
M2_DRAIN_SWEEP = (-1.0, 1.0, 0.1)
OUT_SWEEP = (-1.0, 1.0, 0.05)
MIXER_CURRENTS = (-90e-6, 90e-6, 15e-6)

PORTS = ("a", "b", "m", "o")
DRAIN_CHARGE = ("cdd", "cgdol", "cjd")
FREQUENCIES = {"fd": DIFFERENCE, "f0": FREQUENCY, "f2": SECOND}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
INDUCTOR_ENDS = {"ls": {"s", "vss"}, "l2": {"x", "y"}, "ld": {"vdd", "y"}, "lo": {"out", "vss"}}


class TrimError(RuntimeError):
    pass


def mixer_currents():
    start, stop, step = MIXER_CURRENTS
    return [round(start + step * index, 12) for index in range(round((stop - start) / step) + 1)]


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


def instance(line):
    words = re.sub(r"\s*=\s*", "=", line.lower()).split()
    positional = []
    for word in words:
        if "=" in word or word == "params:":
            break
        positional.append(word)
    if len(positional) < 3:
        raise TrimError(f"unreadable instance: {line}")
    parameters = dict(word.split("=", 1) for word in words[len(positional):] if "=" in word)
    return {"name": positional[0], "nodes": positional[1:-1], "model": positional[-1], "parameters": parameters}


def subcircuits(text):
    found = {}
    current = None
    top = Subcircuit("", [])
    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if words[0] == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise TrimError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif words[0] == ".param":
            target = current or top
            target.parameters.update(word.split("=", 1) for word in words[1:] if "=" in word)
        elif words[0].startswith("x"):
            (current or top).instances.append(instance(line))
    found[""] = top
    return found


def resolve(value, parameters):
    value = value.strip("{}' ")
    if value in parameters:
        return resolve(parameters[value], parameters)
    return number(value)


@dataclass
class Probe:
    name: str
    device: str
    gate: str

    def quantity(self, label):
        return self.name.replace("[ids]", f"[{label}]")


def hierarchy(netlist_text):
    """ngspice names of M1a, M1b and M2 and of their gates, inside the core instance xcore."""
    cells = subcircuits(netlist_text)
    if "noolin_core" not in cells:
        raise TrimError("netlist holds no noolin_core")
    core = cells["noolin_core"]
    core_ports = dict(zip(core.ports, ["rfin", "s", "x", "y", "out", "vpd", "vdd", "0",
                                       "code0", "code1", "code2", "code3"]))

    def net(local, path, mapping):
        return mapping.get(local, f"{path}.{local}")

    def find(cell_name, kind, test):
        blocks = [i for i in core.instances if i["model"] == cell_name]
        if len(blocks) != 1:
            raise TrimError(f"noolin_core holds {len(blocks)} instances of {cell_name}")
        block = blocks[0]
        cell = cells.get(cell_name)
        if cell is None:
            raise TrimError(f"netlist holds no {cell_name}")
        path = f"xcore.{block['name']}"
        outer = {port: net(node, "xcore", core_ports) for port, node in zip(cell.ports, block["nodes"])}
        devices = [i for i in cell.instances if i["model"] == kind and test(dict(zip("dgsb", i["nodes"])), cell.ports)]
        if len(devices) != 1:
            raise TrimError(f"{cell_name} holds {len(devices)} candidates for its RF device")
        device = devices[0]
        terminals = dict(zip("dgsb", device["nodes"]))
        return Probe(f"@n.{path}.{device['name']}.n{kind}[ids]", f"{path}.{device['name']}",
                     net(terminals["g"], path, outer))

    return {
        "a": find("cg_stage", "sg13_lv_nmos", lambda t, p: t["s"] == p[0] and t["d"] == p[1]),
        "b": find("pd_aux", "sg13_lv_nmos", lambda t, p: t["d"] == p[0] and t["s"] == p[2]),
        "m": find("folded_cascode", "sg13_lv_pmos", lambda t, p: t["s"] == p[0] and t["d"] == p[1]),
    }


def macro_parts(macro_path):
    """Inductor values and the wire-load instance of the macro, so the bench copies no numbers."""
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
            wire = item
    missing = set(INDUCTOR_ENDS) - set(inductors)
    if missing:
        raise TrimError(f"{macro_path} lacks the inductors {sorted(missing)}")
    if wire is None:
        raise TrimError(f"{macro_path} holds no wire_load instance")
    extra = " ".join(f"{k}={v}" for k, v in wire["parameters"].items())
    return inductors, extra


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


def circuit_text(netlist, defined, inductors, wire_parameters, amplitude, gate):
    includes = [netlist]
    for cell, path in (("inductor", "circuits/inductor.sp"), ("wire_load", "circuits/wire_load.sp"),
                       ("mixer_load", "benches/mixer_load.sp")):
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
Xwire s x y out 0 wire_load {wire_parameters}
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


def node_expressions(probes):
    return {"s": "v(s)", "x": "v(x)", "y": "v(y)", "out": "v(out)", "vpd": "v(vpd)",
            "ga": f"v({probes['a'].gate})", "gb": f"v({probes['b'].gate})", "gm": f"v({probes['m'].gate})"}


def set_code(code, vdd):
    """Bit sources of benches/code.sp set by alter, which needs no reset and keeps the draw."""
    return [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):.6g}" for bit in range(4)]


def characterisation_control(probes, codes, default, vdd, gate):
    nodes = node_expressions(probes)
    ids = {port: probe.name for port, probe in probes.items()}
    lines = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]

    for code in codes:
        lines += [f"* CODE {code}"] + set_code(code, vdd) + ["op"]
        for label, expression in nodes.items():
            lines += [f"let op{code}_{label} = {expression}", f"print op{code}_{label}"]
        for port, name in ids.items():
            lines += [f"let op{code}_i{port} = {name}", f"print op{code}_i{port}"]

        # The forcing source rides on Ld's return, so one sweep moves M1b's gate and drain together.
        lines += [f"let force{code} = v(vpd) - v(ld_return)", f"alter vforce dc = force{code}",
                  "alter rforce = 1e-3", f"save all {ids['b']}",
                  "dc vld {} {} {}".format(*DIAGONAL_SWEEP),
                  f"wrdata m1b_{code}.txt {nodes['gb']} v(x) {ids['b']}",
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

    # M2's drain capacitance is its intrinsic part, the gate overlap and the junction
    drain = " ".join(probes["m"].quantity(label) for label in DRAIN_CHARGE)
    lines += ["* M1A GRID, M2 GRID AND THE DRAIN CHARGE"] + set_code(default, vdd) + [
              f"save all {ids['a']} {ids['m']} {drain}",
              "dc vls {} {} {} vld {} {} {}".format(*SOURCE_SWEEP, *DRAIN_SWEEP),
              f"wrdata m1a.txt v(s) v(x) {nodes['ga']} {ids['a']}",
              "dc vld {} {} {} vlo {} {} {}".format(*M2_SOURCE_SWEEP, *M2_DRAIN_SWEEP),
              f"wrdata m2.txt v(y) v(out) {nodes['gm']} {ids['m']}",
              "dc vlo {} {} {}".format(*OUT_SWEEP),
              f"wrdata out.txt v(out) {drain}"]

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


def search(folder, title, probes, codes, vdd, amplitude, gate, note):
    deck = folder / "trim_search.sp"
    deck.write_text(title + characterisation_control(probes, codes, default_code(), vdd, gate))
    log = spice.run(deck, folder)
    check_log(log, deck.name, "characterisation done")
    return analyse(folder, spice.values(log), probes, codes, amplitude, note)


def mixer_table(folder, found):
    """Mixer bias current, gate voltage and input capacitance seen from out, one row a level."""
    currents = mixer_currents()
    gate = read_table(folder / "mixer.txt", 1)[:, 0]
    if gate.size != len(currents):
        raise TrimError(f"mixer.txt holds {gate.size} levels, expected {len(currents)}")
    admittance = np.array([-1 / complex_value(found, f"mixer{index}") for index in range(len(currents))])
    return np.column_stack([currents, gate, admittance.imag / (2 * math.pi * FREQUENCY)])


def analyse(folder, found, probes, codes, amplitude, note):
    sweeps = {"m1a": read_table(folder / "m1a.txt", 4), "m2": read_table(folder / "m2.txt", 4),
              "out": read_table(folder / "out.txt", len(DRAIN_CHARGE) + 1), "mixer": mixer_table(folder, found)}
    labels = list(node_expressions(probes))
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
        sweeps["m1b"] = read_table(folder / f"m1b_{code}.txt", 3)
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

        text = expand(netlist)
        probes = hierarchy(text)
        defined = set(subcircuits(text))
        inductors, wire_parameters = macro_parts(arguments.macro)
        amplitude = source_amplitude()
        note(f"corner {corner}; " + ", ".join(f"{k} {v * 1e9:.4g} nH" for k, v in inductors.items()))
        for port, probe in probes.items():
            note(f"device {probe.device}, gate {probe.gate}")

        # Every run parses this one circuit file under the same header and seed. IHP's
        # mismatch is drawn per instance at parse time in deck order, so the runs hold
        # the same sample, and the two-tone run's operating point is compared with the
        # search's to make sure of it.
        circuit = folder / "trim_circuit.sp"
        gate = mixer_gate(text if "mixer_load" in defined else (ROOT / "benches" / "mixer_load.sp").read_text())
        circuit.write_text(circuit_text(netlist, defined, inductors, wire_parameters, amplitude, gate))
        title = f"trim bench, {corner}\n.include {header}\n.include {circuit}\n"

        vdd = supply(header)
        predicted, operating = search(folder, title, probes, codes, vdd, amplitude, gate, note)
        code = best_code({c: v for c, v in predicted.items() if c != 0} or predicted)
        searched = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"picked code {code}, predicted {predicted[code]:.2f} dBm; search took {time.time() - started:.0f} s, "
             f"ngspice CPU {searched.ru_utime + searched.ru_stime:.1f} s")

        tones = [code] + ([0] if corner == "tt" and code != 0 else [])
        if arguments.curve:
            tones += [c for c in codes if c not in tones]
        readings = two_tone(folder, title, tones, vdd, operating)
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
