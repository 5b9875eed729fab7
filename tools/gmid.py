import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

WIDTH = 10e-6
FINGERS = 4
STEP = 0.005
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS = (0.13e-6, 0.26e-6)
COLUMNS = ("vgs", "id_per_w", "gm_id", "ft_ghz", "gds_id", "gm3_sign")

DECK = """gm/ID sweep of {cell}
{header}
Vd d 0 {vds}
Vg g 0 0
Vb b 0 0
XM1 dd gg 0 b {cell} w={width} l={length} ng={fingers}
Ed dd 0 d 0 {sign}
Eg gg 0 g 0 {sign}
.control
set wr_singlescale
set wr_vecnames
save @n.xm1.n{cell}[ids] @n.xm1.n{cell}[gm] @n.xm1.n{cell}[gds] @n.xm1.n{cell}[cgg]
dc Vg 0 1.2 {step}
wrdata {data} @n.xm1.n{cell}[ids] @n.xm1.n{cell}[gm] @n.xm1.n{cell}[gds] @n.xm1.n{cell}[cgg]
.endc
.end
"""


def table(raw):
    """Derived columns from the raw sweep: vgs, ids, gm, gds, cgg, all magnitudes."""
    vgs, ids, gm, gds, cgg = (np.abs(raw[:, k]) for k in range(5))
    ids = np.maximum(ids, 1e-15)
    ft = gm / (2 * math.pi * np.maximum(cgg, 1e-21)) / 1e9

    # third derivative of the drain current, sign only
    gm3 = np.gradient(np.gradient(gm, vgs), vgs) / 2
    return np.column_stack([vgs, ids / WIDTH, gm / ids, ft, gds / ids, np.sign(gm3)])


def sweep(kind, length, corner, folder):
    cell = DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    vds = spice.corners()[corner]["vdd"] / 2
    tag = f"{kind}_l{round(length * 1e9)}"
    data = folder / f"{tag}.raw.txt"
    deck = folder / f"{tag}.sp"
    deck.write_text(DECK.format(cell=cell, header=spice.header(corner), vds=vds, width=WIDTH,
                                length=length, fingers=FINGERS, sign=sign, step=STEP, data=data.name))
    spice.run(deck, folder)
    raw = np.loadtxt(data, skiprows=1)
    if raw.ndim != 2 or raw.shape[1] != 5 or raw.shape[0] < 10:
        raise spice.SimulationError(f"{data} has no usable sweep")
    rows = table(raw)
    np.savetxt(folder / f"{tag}.csv", rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
    return tag, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for kind in DEVICES:
        for length in LENGTHS:
            tag, rows = sweep(kind, length, args.corner, folder)
            print(f"{tag}: gm/ID {rows[:, 2].max():.1f} peak, fT {rows[:, 3].max():.1f} GHz peak")


if __name__ == "__main__":
    main()
