# Deliberate test bug: adds an NSDM shape 0.30 um from another NSDM shape in a built GDS, under the
# 0.38 um spacing rule of n+ implant, and writes the file back in place. DRC must fail on it.
# It damages the built GDS and not the generator, because Magic bridges implant gaps under 0.38 um
# when it writes GDS (design review, R5).
import sys

import klayout.db as kdb

from aralia.kit import SKY130_GDS

NSDM = SKY130_GDS["nsdm"]
OTHERS = [SKY130_GDS[name] for name in ("psdm", "diff", "tap", "diode")]
GAP = 300
SHAPE = (400, 800)
RULE = 380

path = sys.argv[1]
layout = kdb.Layout()
layout.read(path)
top = layout.top_cell()
nsdm_index = layout.find_layer(*NSDM)
nsdm = kdb.Region(top.begin_shapes_rec(nsdm_index)).merged()
others = kdb.Region()
for layer in OTHERS:
    index = layout.find_layer(*layer)
    if index is not None:
        others.insert(kdb.Region(top.begin_shapes_rec(index)))
cell = top.bbox()

# First NSDM shape, from the left, with room for the new shape on its right
for polygon in sorted(nsdm.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
    box = polygon.bbox()
    added = kdb.Box(box.right + GAP, box.bottom, box.right + GAP + SHAPE[0], box.bottom + SHAPE[1])
    near = kdb.Region(added.enlarged(RULE, RULE))
    if not cell.contains(added.p1) or not cell.contains(added.p2):
        continue
    if (near & nsdm).count() != 1 or not (near & others).is_empty():
        continue
    top.shapes(nsdm_index).insert(added)
    layout.write(path)
    print(f"cut_implant_spacing: NSDM {added} placed {GAP} nm from {box} in {path}")
    sys.exit(0)
sys.exit(f"cut_implant_spacing: no place for an NSDM shape {GAP} nm from another in {path}")
