import os
import sys

import pya

# klayout -zz -r layout/kit_cells.py -rd out=build/layout, with KLAYOUT_PATH at the kit's klayout folder
out = globals().get("out") or "build/layout"
os.makedirs(out, exist_ok=True)

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.exit("kit_cells: library SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")

# sg13g2_pr.gds holds only Nx = 1, so both hbts come from the pcell
# The dummies get a cell of their own so that the centroid report can leave them out.
cells = {
    "npn13G2_nx8": ("npn13G2", {"Nx": 8, "le": "0.9u", "we": "0.07u"}),
    "npn13G2_nx1": ("npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"}),
    "npn13G2_dummy": ("npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"}),
    "rsil_ballast": ("rsil", {"w": "2u", "l": "33.2u"}),
    "rppd_base": ("rppd", {"w": "1u", "l": "1.08u"}),
    "cmim_half": ("cmim", {"w": "100u", "l": "50u"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

# the kit's generators are run one after another, never in parallel
for name, (pcell_name, params) in cells.items():
    variant = layout.create_cell(pcell_name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if variant is None:
        sys.exit(f"kit_cells: pcell {pcell_name} missing")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    print(name, cell.dbbox().to_s())

path = os.path.join(out, "kit_cells.gds")
layout.write(path)
print("wrote", path)
