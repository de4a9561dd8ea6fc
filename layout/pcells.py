# IHP PCell devices for the core layout
#
# Run by layout/core.py through "klayout -zz -r layout/pcells.py -rd spec=FILE -rd out=FILE".
# The spec is a JSON object {cell name: [PCell name, {parameter: string}]}.

import json

import pya

spec = json.load(open(spec))  # noqa: F821 (set by -rd)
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

options = pya.SaveLayoutOptions()
options.clear_cells()
for name in names:
    options.add_cell(layout.cell(name).cell_index())
layout.write(out, options)  # noqa: F821 (set by -rd)
print(f"pcells: wrote {len(names)} devices to {out}")  # noqa: F821
