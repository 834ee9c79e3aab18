#!/usr/bin/env python3
#==============================================================================
# plot_calibration.py  Datasheet plots of calibration, model and yield
#==============================================================================
"""Draws doc/calibration.png, doc/model_sweep.png and doc/yield.png.

Usage: python3 doc/plot_calibration.py RUN_FOLDER...

Each RUN_FOLDER is the --out folder of a `signoff run` or `signoff sim`. The
calibrated bench's calibration_trace.txt gives the calibration trace, the
model bench's model_sweep.txt the cutoff against code before calibration,
and the command logs of the mc bench's samples the yield histogram.
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.measure import read_transient  # noqa: E402

COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
HERE = Path(__file__).resolve().parent


def found(folders, name, bench):
    """Files of one bench below the folders, leaving out the planted-fault runs."""
    return sorted(p for folder in folders for p in Path(folder).rglob(name)
                  if p.parent.parent.name == bench and "faults" not in p.parts)


#------------------------------------------------------------------------------
# Calibration trace
#------------------------------------------------------------------------------
def calibration(path):
    bits = [read_transient(path, vector=k) for k in range(6)]
    reading = read_transient(path, vector=6)
    reference = read_transient(path, vector=7)
    strobe = read_transient(path, vector=8)
    high = 0.5 * np.max(strobe.value)
    code = sum((b.value > high).astype(int) << k for k, b in enumerate(bits))
    rises = np.nonzero((strobe.value[1:] > high) & (strobe.value[:-1] <= high))[0] + 1

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    upper.step(bits[0].time * 1e6, code, where="post", color="tab:blue")
    upper.set_ylabel("code")
    upper.set_ylim(-2, 66)
    upper.grid(True, linewidth=0.3)
    upper.set_title(f"Calibration at the {path.parent.name} corner, whole circuit")

    lower.plot(reading.time * 1e6, reading.value * 1e3, color="tab:blue", linewidth=0.6, label="replica reading")
    lower.plot(reference.time * 1e6, reference.value * 1e3, color="grey", linewidth=0.6, label="reference")
    lower.plot(reading.time[rises] * 1e6, reading.value[rises] * 1e3, "o", color="tab:red", markersize=4,
               label="at the strobe")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("mV")
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=8)
    start = reading.time[rises[0]] * 1e6 - 1.5 if len(rises) else 0
    lower.set_xlim(start, start + 8)
    figure.tight_layout()
    figure.savefig(HERE / "calibration.png")


#------------------------------------------------------------------------------
# Model: cutoff against code before calibration
#------------------------------------------------------------------------------
def model_sweep(paths):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path in paths:
        corner = path.parent.name
        table = np.loadtxt(path, comments="#")
        axis.plot(table[:, 0], table[:, 2] / 1e6, label=corner, color=COLOURS.get(corner))
        log = (path.parent / "command.log").read_text()
        match = re.search(r"(?m)^code = (\d+)$", log)
        if match:
            code = int(match.group(1))
            axis.plot(code, table[code, 2] / 1e6, "o", color=COLOURS.get(corner))
    axis.axhspan(0.95, 1.05, color="grey", alpha=0.2)
    axis.set_xlabel("code")
    axis.set_ylabel("cutoff (MHz)")
    axis.set_title("Model: cutoff against code before calibration (dot: code found)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(HERE / "model_sweep.png")


#------------------------------------------------------------------------------
# Yield run
#------------------------------------------------------------------------------
def yield_histogram(logs):
    cutoffs = []
    for path in logs:
        match = re.search(r"(?m)^fc_mhz = ([-+0-9.eE]+)$", path.read_text())
        if not match:
            raise ValueError(f"{path}: no fc_mhz")
        cutoffs.append(float(match.group(1)))
    inside = sum(0.95 <= fc <= 1.05 for fc in cutoffs)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    low = min(0.90, np.floor(min(cutoffs) * 20) / 20)
    high = max(1.10, np.ceil(max(cutoffs) * 20) / 20)
    axis.hist(cutoffs, bins=np.arange(low, high + 0.001, 0.01), color="tab:orange")
    axis.axvspan(0.95, 1.05, color="grey", alpha=0.2)
    axis.set_xlabel("calibrated cutoff of the model (MHz)")
    axis.set_ylabel("samples")
    axis.set_title(f"Yield run, slow, 1.08 V, 85 C: {inside} of {len(cutoffs)} within 5 %")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "yield.png")


def main(folders):
    traces = found(folders, "calibration_trace.txt", "calibrated")
    sweeps = found(folders, "model_sweep.txt", "model")
    samples = found(folders, "command.log", "mc")
    if not traces or not sweeps or not samples:
        print("error: no calibration trace, model sweep or mc sample below the folders given", file=sys.stderr)
        return 1
    typical = [p for p in traces if p.parent.name == "typical"]
    calibration((typical or traces)[0])
    model_sweep(sweeps)
    yield_histogram(samples)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
