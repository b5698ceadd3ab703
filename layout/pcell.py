# KLayout batch script: one kit PCell into one GDS file
#   klayout -zz -r layout/pcell.py -rd device=pmos -rd params='{"w": "2u", ...}' -rd out=FILE
# with KLAYOUT_PATH at the kit's klayout folder, so that the SG13_dev library is loaded

import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell(device, "SG13_dev", json.loads(params))
if cell is None:
    raise RuntimeError(f"the kit has no PCell {device}")

# keep the PCell under its own file's name, so cells read from several files never collide
name = out.rsplit("/", 1)[-1].removesuffix(".gds")
flat = layout.create_cell(name)
flat.copy_tree(cell)
flat.flatten(True)
options = pya.SaveLayoutOptions()
options.select_cell(flat.cell_index())
layout.write(out, options)
