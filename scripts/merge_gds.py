# klayout -b -r scripts/merge_gds.py -rd out=OUT.gds -rd cells="a.gds b.gds"
import sys

import pya

target = out  # noqa: F821 (set by klayout -rd)
sources = cells.split()  # noqa: F821

merged = pya.Layout()
merged.dbu = 0.001
for source in sources:
    part = pya.Layout()
    part.read(source)
    if abs(part.dbu - merged.dbu) > 1e-12:
        sys.exit(f"{source}: database unit {part.dbu} um, expected {merged.dbu} um")
    for cell in part.top_cells():
        if merged.cell(cell.name) is not None:
            sys.exit(f"{source}: cell {cell.name} is already in {target}")
        copy = merged.create_cell(cell.name)
        copy.copy_tree(cell)

merged.write(target)
