#==============================================================================
# cutoff.py  Cutoff frequency and DC gain of an .ac record
#==============================================================================
"""Cutoff of an .ac wrdata record.

    python3 -m benches.measure.cutoff FILE [--vector K] [--minus K] [--drop-db D]

Prints dc_gain_db, the gain at the lowest frequency of the record, and fc_mhz,
the frequency at which the gain has first fallen D dB below it (half power,
3.0103 dB, unless given). The crossing is interpolated in log frequency
between the two points that straddle it.
"""

import argparse
import math

import numpy as np

from benches.measure import MeasureError, read_sweep, report, run

HALF_POWER_DB = 10 * math.log10(2)


def gain_db(sweep):
    magnitude = np.abs(sweep.value)
    if np.any(magnitude == 0):
        raise MeasureError("the record has a gain of exactly zero")
    return 20 * np.log10(magnitude)


def dc_gain_db(sweep):
    return float(gain_db(sweep)[0])


def cutoff_hz(sweep, drop_db=HALF_POWER_DB):
    if drop_db <= 0:
        raise MeasureError("the drop must be positive")
    gain = gain_db(sweep)
    level = gain[0] - drop_db
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never falls {drop_db:g} dB below its value at "
                           f"{sweep.freq[0]:g} Hz (least {gain.min() - gain[0]:.3g} dB, up to {sweep.freq[-1]:g} Hz)")
    upper = below[0]
    lower = upper - 1
    share = (gain[lower] - level) / (gain[lower] - gain[upper])
    logs = np.log(sweep.freq[[lower, upper]])
    return float(math.exp(logs[0] + share * (logs[1] - logs[0])))


def phase_deg_at(sweep, freq):
    """Phase at freq, unwrapped from the lowest frequency, interpolated in log f."""
    if not sweep.freq[0] <= freq <= sweep.freq[-1]:
        raise MeasureError(f"{freq:g} Hz lies outside the record ({sweep.freq[0]:g} to {sweep.freq[-1]:g} Hz)")
    if np.any(sweep.value == 0):
        raise MeasureError("the record has a gain of exactly zero")
    phase = np.degrees(np.unwrap(np.angle(sweep.value)))
    return float(np.interp(math.log(freq), np.log(sweep.freq), phase))


def node2_integrator(output, node1, node2):
    """V2/(V1 - V3) of the leapfrog filter's lossless node, from three sweeps."""
    if not (np.array_equal(output.freq, node1.freq) and np.array_equal(output.freq, node2.freq)):
        raise MeasureError("the three sweeps have different frequencies")
    drive = node1.value - output.value
    if np.any(drive == 0):
        raise MeasureError("V1 - V3 is exactly zero at some frequency")
    return type(output)(output.freq, node2.value / drive)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.measure.cutoff")
    parser.add_argument("file")
    parser.add_argument("--vector", type=int, default=0)
    parser.add_argument("--minus", type=int)
    parser.add_argument("--drop-db", type=float, default=HALF_POWER_DB)
    options = parser.parse_args(argv)

    sweep = read_sweep(options.file, options.vector, options.minus)
    report({"dc_gain_db": dc_gain_db(sweep),
            "fc_mhz": cutoff_hz(sweep, options.drop_db) / 1e6})


if __name__ == "__main__":
    run(main)
