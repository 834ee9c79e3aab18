#==============================================================================
# test_measure.py  Known-answer tests of benches.measure
#==============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from benches.measure import MeasureError, Sweep, Transient, read_sweep, read_transient
from benches.measure import cutoff, margin, tone

ROOT = pathlib.Path(__file__).resolve().parents[1]


#------------------------------------------------------------------------------
# Record writers
#------------------------------------------------------------------------------
def write_transient(path, time, *vectors):
    columns = []
    for value in vectors:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def write_sweep(path, freq, *vectors):
    columns = []
    for value in vectors:
        columns += [freq, value.real, value.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def uneven_time(stop, freq, seed=1):
    """Time points of 40 to 400 per period, as a variable-step run gives."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1 / (400 * freq), 1 / (40 * freq), int(stop * freq * 500))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def measure(module, *arguments):
    command = [sys.executable, "-m", f"benches.measure.{module}", *map(str, arguments)]
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    values = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return done, values


#------------------------------------------------------------------------------
# Tone
#------------------------------------------------------------------------------
F0 = 2e5


def distorted(time):
    """0.1 V at 200 kHz with HD2 at -50 dBc and HD3 at -40 dBc on 0.6 V."""
    angle = 2 * math.pi * F0 * time
    return (0.6 + 0.1 * np.cos(angle + 0.3) + 0.1 * 10 ** (-50 / 20) * np.cos(2 * angle + 2.0)
            + 0.1 * 10 ** (-40 / 20) * np.cos(3 * angle + 1.0))


def test_tone_amplitude_and_phase():
    time = uneven_time(30e-6, F0)
    amplitude, phase = tone.tone(Transient(time, distorted(time)), F0, periods=4)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert phase == pytest.approx(math.degrees(0.3), abs=0.1)


def test_third_harmonic_level():
    time = uneven_time(30e-6, F0)
    record = Transient(time, distorted(time))
    assert tone.hd_dbc(record, F0, 3, periods=4) == pytest.approx(-40, abs=0.2)
    assert tone.hd_dbc(record, F0, 2, periods=4) == pytest.approx(-50, abs=0.2)


def test_gain_of_two_tones_in_one_window():
    time = uneven_time(20e-6, 1e6)
    value = 0.2 * np.cos(2 * math.pi * 1e5 * time) + 0.05 * np.cos(2 * math.pi * 1e6 * time + 0.5)
    record = Transient(time, value)
    assert tone.gain_db(record, 1e5, 1e6, window=(10e-6, 20e-6)) == pytest.approx(-12.04, abs=0.02)
    assert tone.gain_db(record, 1e6, 1e5, window=(10e-6, 20e-6)) == pytest.approx(12.04, abs=0.02)


def test_gain_of_tones_in_turn():
    time = uneven_time(30e-6, 1e6)
    value = np.where(time < 20e-6, 0.2 * np.cos(2 * math.pi * 1e5 * time), 0.1 * np.sin(2 * math.pi * 1e6 * time))
    record = Transient(time, value)
    gain = tone.gain_db(record, 1e5, 1e6, window=(0, 20e-6), window2=(20e-6, 30e-6))
    assert gain == pytest.approx(-6.02, abs=0.02)


def test_tone_command_line(tmp_path):
    time = uneven_time(30e-6, F0)
    path = write_transient(tmp_path / "out.txt", time, 0.6 + (distorted(time) - 0.6) / 2, 0.6 - (distorted(time) - 0.6) / 2)
    done, values = measure("tone", path, "--freq", F0, "--periods", 4, "--hd3", "--minus", 1)
    assert done.returncode == 0, done.stderr
    assert values["hd3_dbc"] == pytest.approx(-40, abs=0.2)
    assert values["amplitude"] == pytest.approx(0.1, rel=1e-3)


def test_gain_command_line(tmp_path):
    time = uneven_time(20e-6, 1e6)
    value = 0.2 * np.cos(2 * math.pi * 1e5 * time) + 0.1 * np.cos(2 * math.pi * 1e6 * time)
    path = write_transient(tmp_path / "out.txt", time, value)
    done, values = measure("tone", path, "--gain", "1e5:1e6", "--window", "10e-6:20e-6")
    assert done.returncode == 0, done.stderr
    assert values["gain_db"] == pytest.approx(-6.02, abs=0.02)


def test_tone_refuses_a_short_window():
    time = uneven_time(10e-6, F0)
    with pytest.raises(MeasureError, match="whole periods"):
        tone.hd_dbc(Transient(time, distorted(time)), F0, periods=4)


#------------------------------------------------------------------------------
# Cutoff
#------------------------------------------------------------------------------
def log_grid(start, stop, per_decade, offset=0.37):
    exponents = np.arange(math.log10(start) * per_decade + offset, math.log10(stop) * per_decade)
    return 10 ** (exponents / per_decade)


def test_first_order_cutoff():
    freq = log_grid(1e3, 1e8, 20)
    sweep = Sweep(freq, 2 / (1 + 1j * freq / 1e6))
    assert cutoff.cutoff_hz(sweep) / 1e6 == pytest.approx(1.00, abs=0.005)
    assert cutoff.dc_gain_db(sweep) == pytest.approx(6.02, abs=0.01)


def test_butterworth_cutoff():
    freq = log_grid(1e3, 1e8, 20)
    s = 1j * freq / 1e6
    sweep = Sweep(freq, 1 / (s ** 3 + 2 * s ** 2 + 2 * s + 1))
    assert cutoff.cutoff_hz(sweep) / 1e6 == pytest.approx(1.00, abs=0.005)


def test_cutoff_command_line(tmp_path):
    freq = log_grid(1e3, 1e8, 20)
    path = write_sweep(tmp_path / "ac.txt", freq, 0.5 / (1 + 1j * freq / 2e6), 1 / (1 + 1j * freq / 1e6))
    done, values = measure("cutoff", path, "--vector", 1)
    assert done.returncode == 0, done.stderr
    assert values["fc_mhz"] == pytest.approx(1.00, abs=0.005)
    assert values["dc_gain_db"] == pytest.approx(0.0, abs=0.01)
    done, values = measure("cutoff", path)
    assert values["fc_mhz"] == pytest.approx(2.00, abs=0.01)
    assert values["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_cutoff_fails_without_crossing():
    freq = log_grid(1e3, 1e5, 20)
    with pytest.raises(MeasureError, match="never falls"):
        cutoff.cutoff_hz(Sweep(freq, 1 / (1 + 1j * freq / 1e6)))


def test_integrator_phase_at_one_megahertz():
    """An integrator with a 20 MHz pole lags 90 + 2.86 deg at 1 MHz; one with lead reads the other side."""
    freq = log_grid(1e4, 1e8, 40)
    s = 2j * math.pi * freq
    lagging = Sweep(freq, 1 / (s * (1 + s / (2 * math.pi * 20e6))))
    assert cutoff.phase_deg_at(lagging, 1e6) == pytest.approx(-92.86, abs=0.05)
    leaking = Sweep(freq, 1 / (s + 2 * math.pi * 50e3))
    assert cutoff.phase_deg_at(leaking, 1e6) == pytest.approx(-87.14, abs=0.05)
    inverted = Sweep(freq, -lagging.value)
    assert cutoff.phase_deg_at(inverted, 1e6) == pytest.approx(87.14, abs=0.05)


def leapfrog_nodes(freq, pole_hz=None):
    """V3, V1 and V2 of the ideal 1 MHz leapfrog filter; node 2 lags by an optional pole."""
    s = 1j * freq / 1e6
    lag = np.ones(len(freq)) if pole_hz is None else 1 / (1 + 1j * freq / pole_hz)
    nodes = []
    for k in range(len(freq)):
        matrix = np.array([[s[k] + 1, 1, 0],
                           [-lag[k], 2 * s[k], lag[k]],
                           [0, -1, s[k] + 1]], dtype=complex)
        nodes.append(np.linalg.solve(matrix, np.array([2, 0, 0], dtype=complex)))
    node1, node2, node3 = np.array(nodes).T
    return [Sweep(freq, values) for values in (node3, node1, node2)]


def test_node2_integrator_of_the_ideal_filter():
    freq = log_grid(1e4, 1e7, 40)
    output, node1, node2 = leapfrog_nodes(freq)
    assert abs(output.value[0]) == pytest.approx(1.0, rel=1e-3)
    transfer = cutoff.node2_integrator(output, node1, node2)
    assert cutoff.phase_deg_at(transfer, 1e6) == pytest.approx(-90.0, abs=0.01)
    assert abs(np.interp(1e6, freq, np.abs(transfer.value))) == pytest.approx(0.5, rel=1e-3)
    lagging = cutoff.node2_integrator(*leapfrog_nodes(freq, pole_hz=20e6))
    assert cutoff.phase_deg_at(lagging, 1e6) == pytest.approx(-92.86, abs=0.05)


def test_node2_integrator_with_nodes_swapped_reads_the_other_side():
    freq = log_grid(1e4, 1e7, 40)
    output, node1, node2 = leapfrog_nodes(freq, pole_hz=20e6)
    swapped = cutoff.node2_integrator(node1, output, node2)
    assert cutoff.phase_deg_at(swapped, 1e6) == pytest.approx(87.14, abs=0.05)


def test_node2_integrator_refuses_unlike_sweeps():
    freq = log_grid(1e4, 1e7, 40)
    output, node1, node2 = leapfrog_nodes(freq)
    with pytest.raises(MeasureError, match="different frequencies"):
        cutoff.node2_integrator(output, node1, Sweep(freq * 1.01, node2.value))
    with pytest.raises(MeasureError, match="exactly zero"):
        cutoff.node2_integrator(output, Sweep(freq, output.value.copy()), node2)


def test_phase_outside_the_record_fails():
    freq = log_grid(1e4, 1e5, 20)
    with pytest.raises(MeasureError, match="outside"):
        cutoff.phase_deg_at(Sweep(freq, 1 / (1j * freq)), 1e6)


#------------------------------------------------------------------------------
# Phase margin
#------------------------------------------------------------------------------
def two_pole_loop(freq, pm_deg, unity=1e6, pole=1e3):
    """T = A0/((1 + jf/f1)(1 + jf/f2)) with f2 and A0 set for the margin at unity."""
    second = unity / math.tan(math.radians(180 - pm_deg - math.degrees(math.atan(unity / pole))))
    gain = math.hypot(1, unity / pole) * math.hypot(1, unity / second)
    return gain / ((1 + 1j * freq / pole) * (1 + 1j * freq / second))


def test_two_pole_margin():
    freq = log_grid(10, 1e9, 20)
    assert margin.phase_margin_deg(Sweep(freq, two_pole_loop(freq, 52))) == pytest.approx(52, abs=0.5)
    assert margin.crossover(Sweep(freq, two_pole_loop(freq, 52)))[0] == pytest.approx(1e6, rel=0.01)


def test_margin_of_a_phase_past_minus_180():
    freq = log_grid(10, 1e9, 20)
    loop = two_pole_loop(freq, 40) / (1 + 1j * freq / 1e6) ** 2
    sweep = Sweep(freq, loop)
    unity, phase = margin.crossover(sweep)
    assert phase < -180
    assert margin.phase_margin_deg(sweep) < 0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_margin_in_either_order(tmp_path, order):
    freq = log_grid(10, 1e9, 20)
    margins = {"a": 52, "b": 70}
    paths = [write_sweep(tmp_path / f"{name}.txt", freq, two_pole_loop(freq, margins[name])) for name in order]
    done, values = measure("margin", *paths)
    assert done.returncode == 0, done.stderr
    assert values["pm_deg"] == pytest.approx(52, abs=0.5)
    assert values["pm_a_deg"] == pytest.approx(52, abs=0.5)
    assert values["pm_b_deg"] == pytest.approx(70, abs=0.5)


def test_return_ratio_sign(tmp_path):
    freq = log_grid(10, 1e9, 20)
    path = write_sweep(tmp_path / "loop.txt", freq, -two_pole_loop(freq, 52))
    done, values = measure("margin", path, "--return-ratio")
    assert done.returncode == 0, done.stderr
    assert values["pm_deg"] == pytest.approx(52, abs=0.5)
    done, values = measure("margin", path)
    assert done.returncode != 0
    assert "negative-feedback" in done.stderr


@pytest.mark.parametrize("scale", [1e-6, 1e3])
def test_margin_fails_without_crossing(scale):
    freq = log_grid(10, 1e5, 20)
    with pytest.raises(MeasureError):
        margin.phase_margin_deg(Sweep(freq, scale * two_pole_loop(freq, 52)))


#------------------------------------------------------------------------------
# Bad inputs
#------------------------------------------------------------------------------
def good_record(module, path):
    if module == "tone":
        time = uneven_time(30e-6, F0)
        return write_transient(path, time, distorted(time)), ["--freq", F0, "--hd3"]
    freq = log_grid(10, 1e9, 20)
    return write_sweep(path, freq, two_pole_loop(freq, 52)), []


def corrupt(text, kind):
    lines = text.splitlines()
    middle = len(lines) // 2
    if kind == "empty":
        return ""
    if kind == "garbled":
        lines[middle] = lines[middle].replace("e", "x", 1)
    elif kind == "ragged":
        lines[middle] = lines[middle].rsplit(None, 1)[0]
    elif kind == "nan":
        lines[middle] = lines[middle].rsplit(None, 1)[0] + " nan"
    elif kind == "too_short":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("module", ["tone", "cutoff", "margin"])
def test_good_record_passes(tmp_path, module):
    path, arguments = good_record(module, tmp_path / "good.txt")
    done, values = measure(module, path, *arguments)
    assert done.returncode == 0, done.stderr
    assert values


@pytest.mark.parametrize("module", ["tone", "cutoff", "margin"])
@pytest.mark.parametrize("kind", ["empty", "garbled", "ragged", "nan", "too_short"])
def test_bad_input_fails(tmp_path, module, kind):
    path, arguments = good_record(module, tmp_path / "bad.txt")
    path.write_text(corrupt(path.read_text(), kind))
    done, values = measure(module, path, *arguments)
    assert done.returncode != 0
    assert done.stderr.strip()
    assert not values


@pytest.mark.parametrize("module", ["tone", "cutoff", "margin"])
def test_missing_input_fails(tmp_path, module):
    done, values = measure(module, tmp_path / "absent.txt", *good_record(module, tmp_path / "good.txt")[1])
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_readers_take_a_header_and_one_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" time  v(a)  v(b)\n 0  1  2\n 1  2  4\n 2  3  6\n 3  4  8\n")
    record = read_transient(path, vector=1, least=2)
    assert list(record.value) == [2, 4, 6, 8]
    path.write_text(" frequency  v(b)  v(b)\n 1e3  1  -1\n 1e4  0.5  -0.5\n")
    sweep = read_sweep(path)
    assert sweep.value[1] == 0.5 - 0.5j


def test_reader_refuses_a_missing_vector(tmp_path):
    path = write_sweep(tmp_path / "ac.txt", np.array([1e3, 1e4]), np.array([1 + 0j, 0.5 + 0j]))
    with pytest.raises(MeasureError, match="no vector 1"):
        read_sweep(path, vector=1)
