# IHP PCell devices for the core layout

import json

import pya

# Read {cell name: [PCell name, {parameter: string}]}; spec and out come from klayout's -rd options
spec = json.load(open(spec))  # noqa: F821
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.dbu = 0.001

# Draw each device on its own, then keep a flat copy under the name asked for
names = []
for name, (pcell, parameters) in spec.items():
    print(f"pcells: {name} = {pcell} {parameters}")
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"the PCell {pcell} drew nothing for {name}")
    device = layout.create_cell(name)
    device.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    device.flatten(True)
    names.append(name)

# Write the flat copies only
options = pya.SaveLayoutOptions()
options.clear_cells()
for name in names:
    options.add_cell(layout.cell(name).cell_index())
layout.write(out, options)  # noqa: F821
print(f"pcells: wrote {len(names)} devices to {out}")  # noqa: F821
