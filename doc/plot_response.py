#!/usr/bin/env python3
#==============================================================================
# plot_response.py  Datasheet plots from calibrated bench runs
#==============================================================================
"""Draws doc/response.png and doc/function.png from the run folders of the
calibrated bench, one per corner.

Usage: python3 doc/plot_response.py [--extracted] RUN_FOLDER...

Each RUN_FOLDER is the --out folder of a `signoff sim` or `signoff run`; the
corner folders below it are found by their held_ac.txt and calibration_tones.txt.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.measure import read_sweep, read_transient  # noqa: E402

COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def corner_of(path):
    return path.parent.name


def main(arguments):
    view, folders = "schematic", arguments
    if arguments[:1] == ["--extracted"]:
        view, folders = "extracted core", arguments[1:]
    ac_files = sorted(p for folder in folders for p in Path(folder).rglob("held_ac.txt")
                      if p.parent.parent.name == "calibrated")
    tone_files = sorted(p for folder in folders for p in Path(folder).rglob("calibration_tones.txt"))
    if not ac_files or not tone_files:
        print("error: no held_ac.txt or calibration_tones.txt below the folders given", file=sys.stderr)
        return 1
    here = Path(__file__).resolve().parent

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path in ac_files:
        sweep = read_sweep(path)
        axis.semilogx(sweep.freq, 20 * np.log10(np.abs(sweep.value)), label=corner_of(path),
                      color=COLOURS.get(corner_of(path)))
    axis.axhline(-3.0103, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"Calibrated response, {view}")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(here / "response.png")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path in tone_files:
        record = read_transient(path, vector=0)
        axis.plot(record.time * 1e6, record.value * 1e3, label=corner_of(path), linewidth=0.7,
                  color=COLOURS.get(corner_of(path)))
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title("Whole circuit: calibration, then 100 kHz and 1 MHz tones")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(here / "function.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
