# Core fill block

import sys

import pya

GDS = "build/layout/chipnotchmixer_core.gds"
TOP = "chipnotchmixer_core"
BLOCK = "build/layout/chipnotchmixer_fillblock.gds"

# Magic writes the core again with this block cell placed in it, because
# the ports of a GDS that another tool wrote do not come back as ports.

# Metal (layer, datatype), its fill-block layer, the clearance kept from
# the drawn metal and the smallest block piece kept (um, um2). The block
# stays clear of the metal of its own layer because Magic reads it back as
# an obstruction type that would otherwise fill the enclosure round every
# via and trip its via rules.
LAYERS = [
    ("met1", (68, 20), (62, 24), 0.5, 1.0),
    ("met2", (69, 20), (105, 52), 0.5, 1.0),
    ("met3", (70, 20), (107, 24), 0.6, 2.0),
    ("met4", (71, 20), (112, 4), 0.6, 2.0),
    ("met5", (72, 20), (117, 4), 2.0, 16.0),
]

print(f"fillblock: reading {GDS}")
layout = pya.Layout()
layout.read(GDS)
top = layout.cell(TOP)
if top is None:
    sys.exit(f"fillblock: {GDS} holds no cell {TOP}")
dbu = layout.dbu
outline = pya.Region(top.bbox())
blocks = pya.Layout()
blocks.dbu = dbu
cell = blocks.create_cell("chipnotchmixer_fillblock")

# Draw each layer's block over the core outside its own metal
for name, metal, block, clearance, smallest in LAYERS:
    drawn = pya.Region(top.begin_shapes_rec(layout.layer(*metal))).merged()
    free = outline - drawn.sized(round(clearance / dbu))
    half = round(0.5 / dbu)
    free = free.sized(-half).sized(half) & free
    free = free.with_area(round(smallest / dbu / dbu), None, False)
    cell.shapes(blocks.layer(*block)).insert(free)
    share = free.area() / outline.area()
    print(f"fillblock: {name} block on {block[0]}/{block[1]} covers {100 * share:.1f} % of the core")

blocks.write(BLOCK)
print(f"fillblock: wrote {BLOCK}")
