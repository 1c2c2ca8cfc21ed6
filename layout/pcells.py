"""Kit PCell writer"""

# Run by $PYTHON_EXE, which has KLayout's module. Each argument is
# NAME:CELL:PARAMETERS-AS-JSON:OUTPUT, and each PCell goes to its own GDS.

import json
import os
import sys

# Find the kit's PCell library
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Generate one PCell at a time
for argument in sys.argv[1:]:
    name, kind, parameters, output = argument.split("|")
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(kind, "SG13_dev", json.loads(parameters))
    if device is None:
        sys.exit(f"pcells: the kit has no PCell {kind}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(output)
    print(f"pcells: wrote {output}")
