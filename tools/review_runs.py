import argparse
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
WIRE_INSTANCE = re.compile(r"^\s*x\S*\s[^;\n]*\bwire_load\b.*$", re.I | re.M)

TOP = """{title}
{header}
.include noolin.sp
.include {root}/benches/mixer_load.sp
.include {root}/benches/code.sp
.include {root}/benches/enable.sp
Vdd vdd 0 {{vdd}}
Vddm vddm 0 {{vdd}}
Rsource source rfin 50
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load
{body}
.end
"""

C1_BODY = """Vsource source 0 dc 0 ac 1
.control
ac lin 1 7.25g 7.25g
let c1 = v(xdut.x)/v(xdut.s)
let c1_magnitude = mag(c1)
let c1_degrees = 180/pi*cph(c1)
print c1_magnitude c1_degrees
.endc"""

# -20 dBm available per tone
PEAK_BODY = """.param emf={2*sqrt(2*50*10e-6)}
Vtone1 source middle dc 0 sin(0 {emf} 7.2g)
Vtone2 middle 0 dc 0 sin(0 {emf} 7.3g)
.control
option method=gear reltol=1e-4
op
let m2_vdsat = abs(@n.xdut.xcore.xfc.xm2.nsg13_lv_pmos[vdss])
print m2_vdsat
tran 2p 14n 0 2p
let source_to_drain = v(xdut.y) - v(out)
meas tran out_peak max v(out) from=4n to=14n
meas tran m2_vsd_min min source_to_drain from=4n to=14n
print out_peak m2_vsd_min
.endc"""


def has_wires(macro_text):
    found = WIRE_INSTANCE.findall(macro_text)
    if len(found) > 1:
        raise spice.SimulationError("the macro holds more than one wire-load instance")
    return bool(found)


def copy_macro(folder, wires=True):
    """Copy of circuits/ in folder, with the macro's wire-load instance left out unless wires is set.

    A macro without the instance is copied as it is in either case.
    """
    shutil.copytree(ROOT / "circuits", folder, dirs_exist_ok=True)
    macro = (folder / "noolin.sp").read_text()
    if not wires and has_wires(macro):
        (folder / "noolin.sp").write_text(WIRE_INSTANCE.sub("* wire loads left out", macro))


def simulate(folder, title, corner, body, names):
    deck = folder / "deck.sp"
    deck.write_text(TOP.format(title=title, header=spice.header(corner), root=ROOT, body=body))
    found = spice.values(spice.run(deck, folder))
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"{deck} printed no {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/review")
    parser.add_argument("--report", default="doc/runs/review_cases.md")
    args = parser.parse_args()
    out = Path(args.out).resolve()

    # C1 WITH AND WITHOUT WIRE LOADS
    # Once the estimates have left the macro, only the run without them is made.
    estimates = has_wires((ROOT / "circuits" / "noolin.sp").read_text())
    c1 = {}
    for label, wires in ((("with", True),) if estimates else ()) + (("without", False),):
        folder = out / f"c1_{label}"
        copy_macro(folder, wires)
        c1[label] = simulate(folder, "c1 at 7.25 GHz", "tt", C1_BODY, ("c1_magnitude", "c1_degrees"))

    # M2 AT THE TWO-TONE PEAK
    peak = {}
    for corner in ("ss_hot", "ss_cold", "ff_cold"):
        folder = out / f"peak_{corner}"
        copy_macro(folder)
        peak[corner] = simulate(folder, "M2 at the two-tone peak", corner, PEAK_BODY,
                                ("m2_vdsat", "out_peak", "m2_vsd_min"))

    lines = [
        "# Runs behind the second review's cases",
        "",
        "Written by tools/review_runs.py (`make review-runs`) from schematic runs at the default code of benches/code.sp. Do not edit by hand.",
        "",
        "## c1 with and without the wire-load estimates",
        "",
        "AC at 7.25 GHz, tt, v(x)/v(s)." + ("" if estimates else
                                            " The macro holds no wire-load estimates, so only the run without them is made."),
        "",
        "| wire loads | magnitude | phase (degrees) |",
        "|---|---|---|",
    ]
    lines += [f"| {label} | {c1[label]['c1_magnitude']:.3f} | {c1[label]['c1_degrees']:.1f} |" for label in c1]
    lines += [
        "",
        "## M2 at the peak of the -20 dBm two-tone",
        "",
        "Tones at 7.2 and 7.3 GHz, read from 4 to 14 ns.",
        "",
        "| corner | peak at out (V) | least Vsd of M2 (V) | Vdsat of M2 (V) | margin (V) |",
        "|---|---|---|---|---|",
    ]
    for corner, found in peak.items():
        margin = found["m2_vsd_min"] - found["m2_vdsat"]
        lines.append(f"| {corner} | {found['out_peak']:.3f} | {found['m2_vsd_min']:.3f} | "
                     f"{found['m2_vdsat']:.3f} | {margin:.3f} |")
    Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
