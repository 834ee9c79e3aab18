#==============================================================================
# test_model.py  Known-answer tests of the real-number model
#==============================================================================

import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["model/cirf_model.sv", "model/cirf_blocks.sv", "rtl/cal_sar.sv"]
BUTTERWORTH = ROOT / "tests" / "cases" / "model_butterworth.txt"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "cirf_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *SOURCES], cwd=ROOT, check=True)
    return path


def run(image, params, *extra):
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", *extra],
                          capture_output=True, text=True, timeout=120)
    values = {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout)}
    return done, values


def variant(tmp_path, change):
    text = BUTTERWORTH.read_text()
    path = tmp_path / "params.txt"
    path.write_text(change(text))
    return path


def replace_line(key, line):
    return lambda text: re.sub(rf"(?m)^{key} .*$", line, text)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_search_and_cutoff_of_the_ideal_filter(image):
    done, values = run(image, BUTTERWORTH)
    assert done.returncode == 0, done.stdout + done.stderr
    assert values["code"] == 20
    assert values["fc_mhz"] == pytest.approx(1.000, abs=1e-4)
    assert values["itune_ua"] == pytest.approx(28.5, abs=1e-3)
    assert values["cal_cycles"] == 69


def test_cutoff_before_calibration_in_both_orders(image, tmp_path):
    done, values = run(image, BUTTERWORTH)
    low, high = math.sqrt(8 / 28.5), math.sqrt(71 / 28.5)
    assert values["fc_lowest_mhz"] == pytest.approx(low, rel=1e-4)
    assert values["fc_highest_mhz"] == pytest.approx(high, rel=1e-4)
    assert values["fc_reset_mhz"] == pytest.approx(math.sqrt(40 / 28.5), rel=1e-4)

    falling = "\n".join(f"dac {c} {(71 - c) * 1e-6:.6e}" for c in range(64))
    path = variant(tmp_path, lambda text: re.sub(r"(?ms)^dac 0 .*?^dac 63 [^\n]*$", falling, text))
    done, values = run(image, path)
    assert done.returncode == 0, done.stdout
    assert values["fc_lowest_mhz"] == pytest.approx(low, rel=1e-4)
    assert values["fc_highest_mhz"] == pytest.approx(high, rel=1e-4)


@pytest.mark.parametrize("offset, code", [(0.02, 19), (-0.02, 21)])
def test_comparator_offset_moves_the_code_its_own_way(image, tmp_path, offset, code):
    path = variant(tmp_path, replace_line("comparator_offset", f"comparator_offset {offset}"))
    done, values = run(image, path)
    assert done.returncode == 0, done.stdout
    assert values["code"] == code


def test_chopping_cancels_the_replica_offset(image, tmp_path):
    path = variant(tmp_path, replace_line("replica_offset", "replica_offset 0.02"))
    done, values = run(image, path)
    assert values["code"] == 20


def test_sweep_file_lists_every_code(image, tmp_path):
    sweep = tmp_path / "sweep.txt"
    run(image, BUTTERWORTH, f"+sweep={sweep}")
    rows = [line.split() for line in sweep.read_text().splitlines() if not line.startswith("#")]
    assert [int(row[0]) for row in rows] == list(range(64))
    assert float(rows[20][2]) == pytest.approx(1e6 * math.sqrt(28 / 28.5), rel=1e-4)


#------------------------------------------------------------------------------
# Bad parameter files
#------------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    replace_line("dac 17", ""),
    replace_line("vref", "vref"),
    replace_line("half", "half 0.5e-6\nwindows 4e-7"),
    lambda text: text.replace("cell 1.000000e-04", "cell 1.000000e-04 x", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("replica 1.0")),
])
def test_bad_file_fails(image, tmp_path, change):
    done, values = run(image, variant(tmp_path, change))
    assert done.returncode != 0
    assert "fc_mhz" not in values


def test_missing_file_fails(image, tmp_path):
    done, values = run(image, tmp_path / "none.txt")
    assert done.returncode != 0 and not values
