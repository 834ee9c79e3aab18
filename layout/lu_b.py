#!/usr/bin/env python3
#==============================================================================
# lu_b.py  Latch-up rule LU.b measured on a GDS file
#==============================================================================
"""Every part of an N+ area outside a well must lie within 20 um of a substrate tie.

Exit status 0 when clean, 1 on a violation, 2 when the check can't run.
"""

import argparse
import math
import sys

import klayout.db as db

REACH = 20.0   # um
SIDES = 64     # the reach is a polygon inside the circle, so it never passes a far point

TABLES = {
    "ihp-sg13g2": {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0)},
}


class CannotRun(Exception):
    pass


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------
def read(path, kit, top_name):
    table = TABLES.get(kit)
    if table is None:
        raise CannotRun(f"no layer table for the kit {kit}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise CannotRun(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CannotRun(f"{path} has {len(tops)} top cells; name one with --top")
        top = tops[0]
    found = {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}
    if not found & set(table.values()):
        raise CannotRun(f"{path} holds none of the layers of the {kit} table")
    regions = {}
    for name, (layer, datatype) in table.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


#------------------------------------------------------------------------------
# Rule
#------------------------------------------------------------------------------
def violations(dbu, regions):
    """The N+ areas outside a well with a part beyond the reach of every tie."""
    outside = regions["activ"] - regions["nwell"]
    n_plus = (outside - regions["psd"] - regions["nsd_block"]).merged()
    ties = outside & regions["psd"]
    radius = REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)), round(radius * math.sin(2 * math.pi * k / SIDES)))
                         for k in range(SIDES)])
    # Rounding may leave a vertex a grid step outside; shrink by one step to stay inside the circle.
    circle = circle.sized(-1)
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = n_plus - reach
    return n_plus.interacting(far)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b: N+ outside a well within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default: the only top cell)")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        dbu, regions = read(args.gds, args.kit, args.top)
    except CannotRun as error:
        print(f"lu_b: {error}", file=sys.stderr)
        return 2
    found = violations(dbu, regions)
    for polygon in found.each():
        box = polygon.bbox()
        print(f"  N+ area at ({box.left * dbu:g}, {box.bottom * dbu:g}; {box.right * dbu:g}, {box.top * dbu:g}) reaches beyond {REACH:g} um")
    print(f"LU.b violations: {found.count()}")
    return 1 if found.count() else 0


if __name__ == "__main__":
    sys.exit(main())
