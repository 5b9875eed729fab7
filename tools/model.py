import math
import re
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "noolin.va"
MODULE = "noolin_core_model"
NODES = ("r", "s", "x", "y", "o")
GATES = ("a", "b", "m")
CHARGED = ("s", "x", "y", "o")
PAIRS = ("sx", "yo")
SIGNIFICANT = 12
WIDTH = 100

DECLARATION = re.compile(r"^\s*parameter\s+real\s+([A-Za-z_]\w*)\b", re.M)
NAME = re.compile(r"[A-Za-z_]\w*")


class ModelError(ValueError):
    pass


# PARAMETERS
def terms(prefix, order, highest_first=None):
    """Names of a two-variable polynomial, by total degree, the first variable's power falling."""
    names = []
    for total in range(1, order + 1):
        top = total if highest_first is None else min(total, highest_first)
        names += [f"{prefix}_{first}_{total - first}" for first in range(top, -1, -1)]
    return names


def parameter_names():
    names = [f"v0_{node}" for node in NODES]
    for gate in GATES:
        names += [f"k{gate}_{node}" for node in NODES]
    names += [f"i0_{node}" for node in NODES]
    for kind in ("g", "c"):
        names += [f"{kind}_{row}{column}" for row in NODES for column in NODES]
    names += terms("a", 5)
    names += [f"b_{power}" for power in range(1, 8)]
    names += terms("m", 5, highest_first=3)
    for port in CHARGED:
        names += [f"h_{port}{voltage}_{power}" for voltage in CHARGED for power in range(2, 5)]
        names += [f"h_{port}_{pair}" for pair in PAIRS]
    names += ["idd", "noise_v"]
    names += [f"window_{voltage}" for voltage in ("u", "w", "v", "p", "q", "s", "x", "y", "o")]
    return tuple(names)


PARAMETERS = parameter_names()


def declared(path=SOURCE):
    """Parameter names of a Verilog-A source in their order of declaration."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such model source")
    names = DECLARATION.findall(path.read_text())
    if not names:
        raise ModelError(f"{path}: no real parameters declared")
    return names


def check_declarations(path=SOURCE):
    names = declared(path)
    repeated = sorted({name for name in names if names.count(name) > 1})
    missing = [name for name in PARAMETERS if name not in names]
    extra = [name for name in names if name not in PARAMETERS]
    if repeated or missing or extra:
        raise ModelError(f"{path}: missing {missing}, extra {extra}, repeated {repeated}")
    if tuple(names) != PARAMETERS:
        raise ModelError(f"{path}: parameters declared in another order")


# DECK TEXT
def model_card(name, values, defaults=False):
    """A .model card in the module's order; with defaults, absent parameters keep the module's own."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ModelError(f"{name!r} is not a model name")
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown parameters {unknown}")
    missing = [parameter for parameter in PARAMETERS if parameter not in values]
    if missing and not defaults:
        raise ModelError(f"{len(missing)} parameters missing, the first {missing[:5]}")

    fields = []
    for parameter in PARAMETERS:
        if parameter not in values:
            continue
        value = values[parameter]
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ModelError(f"{parameter} = {value!r} is not a finite number")
        fields.append(f"{parameter}={float(value):.{SIGNIFICANT}g}")

    lines = [f".model {name} {MODULE} ("]
    line = "+"
    for field in fields:
        if len(line) + 1 + len(field) > WIDTH and line != "+":
            lines.append(line)
            line = "+"
        line += " " + field
    lines += [line, "+ )"]
    return "\n".join(lines) + "\n"


def wrapper(name):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ModelError(f"{name!r} is not a model name")
    return "\n".join([
        ".subckt noolin_core rfin s x y out vpd vdd vss code0 code1 code2 code3 en",
        f"Nmodel rfin s x y out vdd vss {name}",
        ".ends noolin_core",
    ]) + "\n"


# LOADING
def osdi_path():
    path = ROOT / "build" / "model" / "noolin.osdi"
    if not path.is_file():
        raise ModelError(f"{path} is missing, build it with make model")
    return path


def load_line(path=None):
    """Lines that load the compiled model, to follow a deck's title line directly.

    ngspice runs a pre_ command of a .control block before it parses the netlist, so the
    model loads whatever .spiceinit SPICE_USERINIT_DIR points at. Loading it a second
    time, as a .spiceinit that also names it does, is harmless.
    """
    path = Path(path).resolve() if path is not None else osdi_path()
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    if re.search(r"\s", str(path)):
        raise ModelError(f"{path}: ngspice splits a path at white space")
    return f".control\npre_osdi {path}\n.endc\n"
