import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# The kit's PCells are made one at a time, each in its own layout, and flattened so that
# gdstk reads plain shapes.
requests = json.load(open(sys.argv[1]))
folder = sys.argv[2]
os.makedirs(folder, exist_ok=True)
for name, pcell, parameters in requests:
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"PCell {pcell} {parameters} was not made")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    options.write_context_info = False
    layout.write(os.path.join(folder, name + ".gds"), options)
