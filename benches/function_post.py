#!/usr/bin/env python3
#==============================================================================
# function_post.py  Two-tone gain of the function bench
#==============================================================================
"""Prints gain_1mhz_db: the 1 MHz transfer relative to the 100 kHz one."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.measure import MeasureError, read_transient  # noqa: E402
from benches.measure.tone import gain_db  # noqa: E402

WINDOW = (20e-6, 40e-6)


def relative_gain_db(path):
    """Output tone ratio less the source tone ratio, so unequal tones cancel."""
    output = read_transient(path, vector=0)
    source = read_transient(path, vector=1)
    return gain_db(output, 1e5, 1e6, window=WINDOW) - gain_db(source, 1e5, 1e6, window=WINDOW)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gain = relative_gain_db(folder / "function_tones.txt")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gain_1mhz_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
