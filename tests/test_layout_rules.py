#==============================================================================
# test_layout_rules.py  Known answers of the LU.b and wide-metal scripts
#==============================================================================
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LU_B = ROOT / "layout" / "lu_b.py"
WIDE = ROOT / "layout" / "wide_spacing.py"
CASES = ROOT / "tests" / "cases"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
def gds(folder, shapes, name="case.gds"):
    """Write {layer: [(x1, y1, x2, y2) in um]} as one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def run(script, path, *options):
    done = subprocess.run([sys.executable, str(script), str(path), *options], capture_output=True, text=True)
    found = re.search(r"violations: (\d+)$", done.stdout, re.M)
    return done.returncode, int(found[1]) if found else None


def tie(x, y):
    return [(x, y, x + 1, y + 1)]


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------
def test_lu_b_clean(tmp_path):
    path = gds(tmp_path, {ACTIV: [(0, 0, 4, 2)] + tie(10, 0), PSD: tie(10, 0)})
    assert run(LU_B, path) == (0, 0)


@pytest.mark.parametrize("far, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach(tmp_path, far, expected):
    # the N+ area's far corner sits at this distance from the tie's near edge
    path = gds(tmp_path, {ACTIV: [(0.5 - far, 0, -0.5, 0.5)] + [(0.5, 0, 1.5, 0.5)], PSD: [(0.5, 0, 1.5, 0.5)]})
    assert run(LU_B, path) == (expected, expected)


def test_lu_b_part_of_an_area(tmp_path):
    # one area, tied at one end and 40 um long, is one violation
    path = gds(tmp_path, {ACTIV: [(2, 0, 42, 2)] + tie(0, 0), PSD: tie(0, 0)})
    assert run(LU_B, path) == (1, 1)


def test_lu_b_counts_each_area(tmp_path):
    far = [(50, 0, 52, 2), (50, 10, 52, 12), (-40, 0, -38, 2)]
    path = gds(tmp_path, {ACTIV: far + [(5, 0, 7, 2)] + tie(0, 0), PSD: tie(0, 0)})
    assert run(LU_B, path) == (1, 3)


def test_lu_b_well_and_p_plus(tmp_path):
    # N+ in a well and P+ outside one are not N+ areas of the rule
    path = gds(tmp_path, {ACTIV: [(50, 0, 52, 2), (80, 0, 82, 2)] + tie(0, 0), PSD: tie(0, 0) + [(80, 0, 82, 2)],
                          NWELL: [(49, -1, 53, 3)]})
    assert run(LU_B, path) == (0, 0)


def test_lu_b_tie_inside_a_well(tmp_path):
    # P+ inside a well ties no substrate
    path = gds(tmp_path, {ACTIV: [(30, 0, 32, 2)] + tie(0, 0) + tie(25, 0), PSD: tie(0, 0) + tie(25, 0), NWELL: [(24, -1, 27, 2)]})
    assert run(LU_B, path) == (1, 1)


#------------------------------------------------------------------------------
# Spacing beside wide metal
#------------------------------------------------------------------------------
def pair(width, run, space, other=0.2):
    """A wide line, and a line beside it at space whose length is the parallel run."""
    return [(0, 0, run + 20, width), (10, width + space, 10 + run, width + space + other)]


@pytest.mark.parametrize("metal, shapes, expected", [
    ("Metal1", pair(0.4, 2.0, 0.20), 1),
    ("Metal1", pair(0.4, 2.0, 0.23), 0),
    ("Metal1", pair(0.3, 2.0, 0.20), 0),
    ("Metal1", pair(0.4, 0.9, 0.20), 0),
    ("Metal2", pair(0.5, 2.0, 0.23), 1),
    ("Metal2", pair(0.5, 2.0, 0.25), 0),
    ("Metal2", pair(0.39, 2.0, 0.23), 0),
    ("Metal5", pair(0.5, 1.5, 0.22), 1),
    ("Metal3", pair(12.0, 12.0, 0.5), 1),
    ("Metal3", pair(12.0, 12.0, 0.65), 0),
    ("Metal3", pair(12.0, 9.0, 0.5), 0),
    ("TopMetal2", pair(6.0, 60.0, 4.0, 2.0), 1),
    ("TopMetal2", pair(6.0, 60.0, 5.1, 2.0), 0),
    ("TopMetal2", pair(6.0, 40.0, 4.0, 2.0), 0),
    ("TopMetal2", pair(4.8, 60.0, 4.0, 2.0), 0),
])
def test_wide_spacing(tmp_path, metal, shapes, expected):
    assert run(WIDE, gds(tmp_path, {METAL[metal]: shapes})) == (expected, expected)


def test_wide_spacing_two_wide_lines_once(tmp_path):
    path = gds(tmp_path, {METAL["Metal2"]: [(0, 0, 3, 0.5), (0, 0.7, 3, 1.2)]})
    assert run(WIDE, path) == (1, 1)


def test_wide_spacing_counts_each_place(tmp_path):
    shapes = pair(0.5, 2.0, 0.23) + [(40, 0, 42, 0.5), (40, 0.72, 42, 0.92), (50, 0, 52, 0.5), (50, 0.7, 52, 0.9)]
    assert run(WIDE, gds(tmp_path, {METAL["Metal2"]: shapes})) == (1, 3)


#------------------------------------------------------------------------------
# Inputs that can't be checked
#------------------------------------------------------------------------------
@pytest.mark.parametrize("script", [LU_B, WIDE])
def test_missing_file(tmp_path, script):
    assert run(script, tmp_path / "absent.gds") == (2, None)


@pytest.mark.parametrize("script", [LU_B, WIDE])
def test_unreadable_file(script):
    assert run(script, CASES / "garbled_stream.txt") == (2, None)


@pytest.mark.parametrize("script", [LU_B, WIDE])
def test_unknown_kit(tmp_path, script):
    path = gds(tmp_path, {ACTIV: [(0, 0, 1, 1)], METAL["Metal1"]: [(0, 0, 1, 1)]})
    assert run(script, path, "--kit", "nokit") == (2, None)


@pytest.mark.parametrize("script", [LU_B, WIDE])
def test_no_layer_of_the_table(tmp_path, script):
    assert run(script, gds(tmp_path, {(63, 0): [(0, 0, 1, 1)]})) == (2, None)


@pytest.mark.parametrize("script", [LU_B, WIDE])
def test_two_top_cells(tmp_path, script):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
        cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run(script, path) == (2, None)
