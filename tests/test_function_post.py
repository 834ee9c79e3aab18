#==============================================================================
# test_function_post.py  Known-answer tests of the function bench gain
#==============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "function_post.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in values.items()}


def write_tones(folder, gain_100k, gain_1m, source_100k=0.04, source_1m=0.04):
    time = np.linspace(0, 40e-6, 40001)
    source = source_100k * np.sin(2 * math.pi * 1e5 * time) + source_1m * np.sin(2 * math.pi * 1e6 * time)
    output = (gain_100k * source_100k * np.sin(2 * math.pi * 1e5 * time - 0.1)
              + gain_1m * source_1m * np.sin(2 * math.pi * 1e6 * time - 2.4))
    np.savetxt(folder / "function_tones.txt", np.column_stack([time, output, time, source]), fmt="%.10e")


@pytest.mark.parametrize("gain_100k, gain_1m", [(1.0, 0.7079), (0.7079, 1.0)])
def test_gain_of_the_one_megahertz_tone(tmp_path, gain_100k, gain_1m):
    write_tones(tmp_path, gain_100k, gain_1m)
    done, values = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["gain_1mhz_db"] == pytest.approx(20 * math.log10(gain_1m / gain_100k), abs=0.02)


def test_unequal_source_tones_cancel(tmp_path):
    write_tones(tmp_path, 1.0, 0.5, source_100k=0.02, source_1m=0.05)
    done, values = run_post(tmp_path)
    assert values["gain_1mhz_db"] == pytest.approx(-6.02, abs=0.02)


def test_missing_record_fails(tmp_path):
    done, values = run_post(tmp_path)
    assert done.returncode != 0 and "gain_1mhz_db" not in values


def test_garbled_record_fails(tmp_path):
    (tmp_path / "function_tones.txt").write_text("0 1 0 1\nnot numbers here\n")
    done, values = run_post(tmp_path)
    assert done.returncode != 0 and "gain_1mhz_db" not in values
