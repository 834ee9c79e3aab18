#!/usr/bin/env python3
#==============================================================================
# wide_spacing.py  Spacing beside wide metal measured on a GDS file
#==============================================================================
"""Exit status 0 when clean, 1 on a violation, 2 when the check can't run."""

import argparse
import sys

import klayout.db as db

# (metal, wider than, parallel run above, least space), all in um
RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    *((metal, 0.39, 1.0, 0.24) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *((metal, 10.0, 10.0, 0.6) for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

TABLES = {
    "ihp-sg13g2": {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
                   "TopMetal2": (134, 0)},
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
        regions[name] = (db.Region() if index is None else db.Region(top.begin_shapes_rec(index))).merged()
    return layout.dbu, regions


#------------------------------------------------------------------------------
# Rules
#------------------------------------------------------------------------------
def violations(dbu, metal, wider, run, space):
    """Places where metal comes nearer than space to a part wider than wider, over a run above run.

    Two wide lines face each other twice in the check, so markers that touch are counted once.
    """
    half = round(wider / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()
    # Unshielded, because a wide line's own edge would otherwise hide the line beside it.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None, False)
    return pairs.polygons(1).merged()


def main(argv=None):
    parser = argparse.ArgumentParser(description="spacing beside wide metal")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default: the only top cell)")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        dbu, regions = read(args.gds, args.kit, args.top)
    except CannotRun as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2
    total = 0
    for metal, wider, run, space in RULES:
        found = violations(dbu, regions[metal], wider, run, space)
        for polygon in found.each():
            box = polygon.bbox()
            print(f"  {metal} wider than {wider:g} um: space under {space:g} um at ({box.center().x * dbu:g}, {box.center().y * dbu:g})")
        total += found.count()
    print(f"wide-metal spacing violations: {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
