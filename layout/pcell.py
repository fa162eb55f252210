# Makes one kit PCell (library SG13_dev) into a GDS file, for layout/cobia_core.py.
# Run one at a time (the kit's PCells are not safe to run in parallel):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcell.py \
#     -rd pcell=npn13G2 -rd cell=npn4 -rd out=build/layout/pcells/npn4.gds \
#     -rd params='{"Nx": 4, "le": "0.9u", "we": "0.07u"}'
import json
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
params = json.loads(params)  # noqa: F821 (set by klayout -rd)
pc = layout.create_cell(pcell, "SG13_dev", params)  # noqa: F821
if pc is None:
    raise SystemExit("no PCell %s in SG13_dev" % pcell)  # noqa: F821
top = layout.create_cell(cell)  # noqa: F821
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
top.flatten(True)
for c in list(layout.each_cell()):
    if c.cell_index() != top.cell_index():
        layout.delete_cell(c.cell_index())
layout.write(out)  # noqa: F821
