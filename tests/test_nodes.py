#==============================================================================
# test_nodes.py  Known-answer tests of the node fit
#==============================================================================

import math
import pathlib

import numpy as np
import pytest

from benches.measure import MeasureError, nodes
from tests.test_measure import measure, write_sweep

CELL = {"gm": 15.7e-6, "pole_hz": 40e6, "c1": 6.4e-12, "c2": 12.4e-12, "c3": 6.3e-12,
        "g1": 2.8e-6, "g2": 1.9e-6, "g3": 1.6e-6}
FREQ = np.logspace(math.log10(5e4), math.log10(5e6), 41)
INJECTED = 1e-9


def record(values=CELL, current=INJECTED):
    return nodes.transfers(values, FREQ, current=current)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_fit_returns_the_cell_it_was_built_from():
    got = nodes.fit(FREQ, *record(), INJECTED)
    for name, value in CELL.items():
        assert got[name] == pytest.approx(value, rel=1e-6), name


def test_fit_separates_gm_from_capacitance():
    # doubling gm and every C and G leaves gm/C alone; only the injected
    # current tells the two apart
    doubled = {name: 2 * value if name != "pole_hz" else value for name, value in CELL.items()}
    got = nodes.fit(FREQ, *record(doubled), INJECTED)
    assert got["gm"] == pytest.approx(2 * CELL["gm"], rel=1e-6)
    assert got["c2"] == pytest.approx(2 * CELL["c2"], rel=1e-6)


def test_fit_reads_twice_the_current_as_half_the_cell():
    got = nodes.fit(FREQ, *record(), 2 * INJECTED)
    assert got["gm"] == pytest.approx(2 * CELL["gm"], rel=1e-6)


def test_unlike_nodes_are_kept_apart():
    swapped = dict(CELL, c1=CELL["c3"] * 1.5, c3=CELL["c1"] * 0.7)
    got = nodes.fit(FREQ, *record(swapped), INJECTED)
    assert got["c1"] == pytest.approx(swapped["c1"], rel=1e-6)
    assert got["c3"] == pytest.approx(swapped["c3"], rel=1e-6)


def test_input_drive_gives_a_butterworth_at_one_megahertz():
    # Gm = wc Cu / 2 with C2 = 2 Cu and no loss or pole: 3 dB down at 1 MHz
    unit = 5e-12
    ideal = {"gm": math.pi * 1e6 * unit, "pole_hz": 1e15, "c1": unit, "c2": 2 * unit, "c3": unit,
             "g1": 0.0, "g2": 0.0, "g3": 0.0}
    freq = np.array([1e3, 1e6])
    gain = np.abs(nodes.transfers(ideal, freq, vin=1.0)[2])
    assert gain[0] == pytest.approx(1.0, rel=1e-6)
    assert 20 * math.log10(gain[1] / gain[0]) == pytest.approx(-10 * math.log10(2), abs=1e-6)


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------
def test_reversed_current_fails():
    with pytest.raises(MeasureError):
        nodes.fit(FREQ, *record(), -INJECTED)


def test_not_a_number_fails():
    v1, v2, v3 = record()
    v2[7] = np.nan
    with pytest.raises(MeasureError):
        nodes.fit(FREQ, v1, v2, v3, INJECTED)


def test_short_record_fails():
    v1, v2, v3 = record()
    with pytest.raises(MeasureError):
        nodes.fit(FREQ[:5], v1[:5], v2[:5], v3[:5], INJECTED)


def test_command_reads_a_record(tmp_path):
    path = write_sweep(tmp_path / "nodes.txt", FREQ, *record())
    done, values = measure("nodes", path, "--current", INJECTED)
    assert done.returncode == 0, done.stderr
    assert values["gm_us"] == pytest.approx(15.7, rel=1e-5)
    assert values["c2_pf"] == pytest.approx(12.4, rel=1e-5)


def test_command_fails_on_a_missing_record(tmp_path):
    done, values = measure("nodes", tmp_path / "none.txt", "--current", INJECTED)
    assert done.returncode != 0 and not values


def test_command_fails_on_a_garbled_record(tmp_path):
    path = write_sweep(tmp_path / "nodes.txt", FREQ, *record())
    lines = pathlib.Path(path).read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    done, values = measure("nodes", path, "--current", INJECTED)
    assert done.returncode != 0 and not values
