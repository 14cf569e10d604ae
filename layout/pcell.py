# One IHP SG13_dev PCell into a small GDS, for layout/*.py to read with gdstk.
# Run by KLayout (never imported):  klayout -zz -r layout/pcell.py -rd cell=cmim -rd out=F.gds \
#   -rd params="w=20u;l=20u"    with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.
# The kit's PCells run one at a time (signoff notes, IHP section); parameters go in as strings.
import pya

params = dict(kv.split("=", 1) for kv in params.split(";") if kv)  # noqa: F821 (set by -rd)
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("pcell.py: library SG13_dev not found; is KLAYOUT_PATH the kit's klayout folder?")
decl = lib.layout().pcell_declaration(cell)  # noqa: F821
if decl is None:
    raise SystemExit(f"pcell.py: no PCell {cell} in SG13_dev")  # noqa: F821
pcell = layout.create_cell(cell, "SG13_dev", params)  # noqa: F821
if pcell is None:
    raise SystemExit(f"pcell.py: {cell} {params} gave no cell")  # noqa: F821
top = layout.create_cell(name)  # noqa: F821
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)  # noqa: F821
