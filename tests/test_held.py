#==============================================================================
# test_held.py  Known-answer tests of the calibrated bench's measurements
#==============================================================================

import math

import numpy as np
import pytest

from benches.measure import MeasureError, Transient, read_transient
from benches.measure import common, tone

#------------------------------------------------------------------------------
# Two-tone gain of the calibration transient
#------------------------------------------------------------------------------
WINDOW = (15.5e-6, 25.5e-6)


def tones(gain_100k, gain_1m, source_100k=0.04, source_1m=0.04):
    time = np.linspace(0, 25.5e-6, 25501)
    source = source_100k * np.sin(2 * math.pi * 1e5 * time) + source_1m * np.sin(2 * math.pi * 1e6 * time)
    output = (gain_100k * source_100k * np.sin(2 * math.pi * 1e5 * time - 0.1)
              + gain_1m * source_1m * np.sin(2 * math.pi * 1e6 * time - 2.4))
    return Transient(time, output), Transient(time, source)


@pytest.mark.parametrize("gain_100k, gain_1m", [(1.0, 0.7079), (0.7079, 1.0)])
def test_gain_of_the_one_megahertz_tone(gain_100k, gain_1m):
    output, source = tones(gain_100k, gain_1m)
    gain = tone.relative_gain_db(output, source, 1e5, 1e6, window=WINDOW)
    assert gain == pytest.approx(20 * math.log10(gain_1m / gain_100k), abs=0.02)


def test_unequal_source_tones_cancel():
    output, source = tones(1.0, 0.5, source_100k=0.02, source_1m=0.05)
    assert tone.relative_gain_db(output, source, 1e5, 1e6, window=WINDOW) == pytest.approx(-6.02, abs=0.02)


def test_window_past_the_record_fails():
    output, source = tones(1.0, 0.7079)
    with pytest.raises(MeasureError):
        tone.relative_gain_db(output, source, 1e5, 1e6, window=(15.5e-6, 35.5e-6))


def test_garbled_tone_record_fails(tmp_path):
    (tmp_path / "calibration_tones.txt").write_text("0 1 0 1\nnot numbers here\n")
    with pytest.raises(MeasureError):
        read_transient(tmp_path / "calibration_tones.txt")


#------------------------------------------------------------------------------
# Common-mode check
#------------------------------------------------------------------------------
def log_of(levels):
    return "\n".join(f"cm_{loop}_mv = {value}" for loop, value in levels.items()) + "\n"


def test_each_loop_is_read():
    levels = {"n1": -3.5, "n2": 12.25, "n3": -0.5, "rep": 1.0}
    assert common.errors("noise = 1\n" + log_of(levels)) == levels


@pytest.mark.parametrize("first, second", [(-430.0, 15.0), (15.0, -430.0)])
def test_worst_loop_in_either_order(first, second):
    loop, error = common.worst({"n1": first, "n2": second, "n3": 2.0, "rep": -1.0})
    assert (loop, error) == (("n1", 430.0) if abs(first) > abs(second) else ("n2", 430.0))


def test_worst_is_a_distance():
    assert common.worst({"n1": -90.0, "n2": 85.0, "n3": 0.0, "rep": 0.0}) == ("n1", 90.0)


def test_missing_loop_fails():
    with pytest.raises(MeasureError, match="cm_rep_mv"):
        common.errors(log_of({"n1": 1.0, "n2": 1.0, "n3": 1.0}))


def test_loop_printed_twice_fails():
    with pytest.raises(MeasureError):
        common.errors(log_of({"n1": 1.0, "n2": 1.0, "n3": 1.0, "rep": 1.0}) + "cm_n2_mv = 2\n")


@pytest.mark.parametrize("text", ["nan", "0.5.1", ""])
def test_garbled_level_fails(text):
    with pytest.raises(MeasureError):
        common.errors(log_of({"n1": 1.0, "n2": text, "n3": 1.0, "rep": 1.0}))


def test_deck_lines_take_the_reference_of_each_loop():
    lines = common.deck_lines(index=0)
    assert "v(xanalog.mid)[0]" in lines and lines.count("v(vcm)[0]") == 3
    assert "[" not in common.deck_lines()
