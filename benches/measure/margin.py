#==============================================================================
# margin.py  Phase margin of broken-loop .ac records
#==============================================================================
"""Phase margin from broken-loop .ac wrdata records.

    python3 -m benches.measure.margin FILE [FILE ...] [--vector K] [--return-ratio]

Each record holds the loop gain T of a negative-feedback loop, so that the
closed loop goes as 1/(1 + T) and T is positive at low frequency. A record of
the raw return signal (returned over injected, which is -T) is read with
--return-ratio. The margin is 180 + phase(T) at the first frequency where
|T| falls through 1, with the phase unwrapped from the lowest frequency. A
record whose T is not positive at its lowest frequency is refused, because
its loop would not be a negative-feedback loop there.

With one file pm_deg is printed. With several, pm_NAME_deg is printed for
each file (NAME is the file's stem) and pm_deg is the least of them.
"""

import argparse
import math
import pathlib
import re

import numpy as np

from benches.measure import MeasureError, read_sweep, report, run


def crossover(sweep):
    """Unity-gain frequency and the unwrapped phase of T there, in degrees."""
    magnitude = np.abs(sweep.value)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is exactly zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {sweep.freq[0]:g} Hz, so the loop has no gain to cross over")
    if sweep.value[0].real <= 0:
        raise MeasureError(f"T has a phase of {math.degrees(np.angle(sweep.value[0])):.1f} deg at {sweep.freq[0]:g} Hz, "
                           "not that of a negative-feedback loop")

    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"|T| never falls to 1 (least {magnitude.min():.3g}, up to {sweep.freq[-1]:g} Hz)")
    upper = below[0]
    lower = upper - 1

    logs = np.log(sweep.freq[[lower, upper]])
    levels = np.log(magnitude[[lower, upper]])
    share = levels[0] / (levels[0] - levels[1])
    phase = np.degrees(np.unwrap(np.angle(sweep.value[:upper + 1])))
    return (float(math.exp(logs[0] + share * (logs[1] - logs[0]))),
            float(phase[lower] + share * (phase[upper] - phase[lower])))


def phase_margin_deg(sweep):
    return 180 + crossover(sweep)[1]


def least_margin(margins):
    """Name and value of the least margin in a mapping of name to margin."""
    if not margins:
        raise MeasureError("no loop to judge")
    name = min(margins, key=margins.get)
    return name, margins[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.measure.margin")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vector", type=int, default=0)
    parser.add_argument("--return-ratio", action="store_true")
    options = parser.parse_args(argv)

    margins = {}
    for path in options.files:
        sweep = read_sweep(path, options.vector)
        if options.return_ratio:
            sweep.value = -sweep.value
        name = re.sub(r"\W", "_", pathlib.Path(path).stem)
        while name in margins:
            name += "_"
        try:
            margins[name] = phase_margin_deg(sweep)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

    values = {f"pm_{name}_deg": margin for name, margin in margins.items()} if len(margins) > 1 else {}
    values["pm_deg"] = least_margin(margins)[1]
    report(values)


if __name__ == "__main__":
    run(main)
