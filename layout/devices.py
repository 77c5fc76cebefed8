# Kit device cells for the clock core
# Runs inside KLayout (klayout -zz -r layout/devices.py -rd spec=FILE -rd out=FILE).
import json

import pya

spec_path = globals()["spec"]
out_path = globals()["out"]
with open(spec_path) as handle:
    devices = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"

# Make one PCell at a time and keep a flat copy under our own name
for name, (pcell, params) in sorted(devices.items()):
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"devices: the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    print(f"devices: {name} {cell.bbox()}")

# Keep only the flat cells
keep = {layout.cell(name).cell_index() for name in devices}
for index in list(layout.each_top_cell()):
    if index not in keep:
        layout.delete_cell_rec(index)

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out_path, options)
