# ----------------------------------------------------------------------------
# finish_gds.py - adds the resistor layers that Magic leaves out
# ----------------------------------------------------------------------------
"""Usage: python3 layout/finish_gds.py build/layout/CELL.gds

Rewrites the file in place. Running it twice gives the same result.
"""

import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# Rppd.d and Rhi.e ask for 0.18 um around the resistor poly, heads included
ENCLOSURE_UM = 0.18

# EXTBlock pieces closer than EXTB.b (0.31 um) are merged
MERGE_UM = 0.155


def resistor_polygons(layout, top, polyres):
    """PolyRes shapes of the whole hierarchy, split into rhigh and the rest."""
    rhigh = db.Region()
    other = db.Region()
    shapes = top.begin_shapes_rec(polyres)
    while not shapes.at_end():
        polygon = shapes.shape().polygon.transformed(shapes.trans())
        if layout.cell(shapes.cell_index()).name.startswith("rhigh"):
            rhigh.insert(polygon)
        else:
            other.insert(polygon)
        shapes.next()
    return rhigh, other


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu
    layer = {key: layout.layer(*key) for key in (GATPOLY, NSD, EXTBLOCK, POLYRES)}

    poly = db.Region(top.begin_shapes_rec(layer[GATPOLY]))
    poly += db.Region(top.begin_shapes_rec(layer[POLYRES]))
    poly.merge()
    rhigh, other = resistor_polygons(layout, top, layer[POLYRES])
    if rhigh.is_empty() and other.is_empty():
        return

    grow = round(ENCLOSURE_UM / dbu)
    merge = round(MERGE_UM / dbu)

    # Whole resistor: body plus both contact heads
    rhigh_poly = poly.interacting(rhigh)
    all_poly = poly.interacting(rhigh + other)

    extblock = db.Region(top.shapes(layer[EXTBLOCK])) + all_poly.sized(grow)
    extblock = extblock.sized(merge).sized(-merge)
    top.shapes(layer[EXTBLOCK]).clear()
    top.shapes(layer[EXTBLOCK]).insert(extblock.merged())

    # rhigh carries nSD exactly where pSD is (Rhi.b)
    if not rhigh_poly.is_empty():
        nsd = db.Region(top.shapes(layer[NSD])) + rhigh_poly.sized(grow)
        top.shapes(layer[NSD]).clear()
        top.shapes(layer[NSD]).insert(nsd.merged())

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    main(sys.argv[1])
