# ----------------------------------------------------------------------
# vco_core_npn.py  kit npn13G2 PCell for the core pair
# ----------------------------------------------------------------------
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # registers SG13_dev

nx, path = int(sys.argv[1]), sys.argv[2]

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
static.name = f"npn13G2_nx{nx}"
layout.delete_cell(variant.cell_index())

options = pya.SaveLayoutOptions()
options.select_cell(static.cell_index())
layout.write(path, options)
