"""The slice islands X of the drawn core, and any li or metal over them: python3 scripts/check_islands.py GDS.

Needs a python with the klayout module. An island is a piece of diffusion in the band, between gates,
that no contact reaches. Exits non-zero if anything lies over one or the count is not 304.
"""

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()


def region(number, datatype):
    index = layout.find_layer(number, datatype)
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


# the band lies above the array's top tap row
array_top = max(shape.bbox().top for shape in region(65, 44).each() if shape.bbox().width() > 90_000)
band = db.Region(db.Box(top.bbox().left, array_top, top.bbox().right, top.bbox().top))
islands = ((region(65, 20) & band) - region(66, 20)).merged().not_interacting(region(66, 44))
layers = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
over = {name: (islands & region(*layer)).count() for name, layer in layers.items()}
areas = sorted(island.area() * 1e-6 for island in islands.each())
print(f"{islands.count()} islands, {areas[0]:.5f} to {areas[-1]:.5f} um2 each; over them: "
      + ", ".join(f"{name} {count}" for name, count in over.items()))
sys.exit(0 if islands.count() == 304 and not any(over.values()) else 1)
