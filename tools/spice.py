import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "noolin.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|interrupted due to error|Timestep too small|"
                   r"Unable to open input file|no such command|^Undefined parameter", re.M)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner_name, mismatch=False):
    corner = corners()[corner_name]
    models = pdk_root() / MODELS
    tail = "_mismatch" if mismatch else ""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    return "\n".join([
        f"* {corner_name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {models}/cornerRES.lib res_{res}{tail}",
        f".lib {models}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{tail}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n"


def init_folder(folder):
    """ngspice reads .spiceinit from SPICE_USERINIT_DIR; the kit's OSDI models load there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck_path, folder):
    """Runs one deck in batch mode and returns its log; any ngspice error raises."""
    deck_path = Path(deck_path).resolve()
    folder = Path(folder).resolve()
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(init_folder(folder / "init"))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck_path.stem + ".log")).write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise SimulationError(f"{deck_path.name} failed, see {folder / (deck_path.stem + '.log')}")
    return log


def values(log):
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
