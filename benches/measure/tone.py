#==============================================================================
# tone.py  Tone amplitude, harmonic level and tone-to-tone gain
#==============================================================================
"""Tone measurements on a transient wrdata record.

    python3 -m benches.measure.tone FILE --freq F [--periods N] [--window T0:T1]
                                         [--hd3 | --harmonic H]
    python3 -m benches.measure.tone FILE --gain F1:F2 [--periods N] [--window T0:T1]
                                         [--window2 T0:T1]

The first form prints amplitude and phase_deg of the tone at F, and with
--hd3 or --harmonic also hdH_dbc. The second prints gain_db, the level of the
tone at F2 relative to the tone at F1. Both tones are taken from --window,
or F2 from --window2 where the tones follow one another. Each tone is fitted
over the last N whole periods of its window (all that fit if N is not given).
--vector K picks the K-th vector of the file (from 0) and --minus K subtracts
another, for a differential output.
"""

import argparse
import math

import numpy as np

from benches.measure import MeasureError, number_pair, read_transient, report, run

HARMONICS_FITTED = 7
SAMPLES_PER_PERIOD = 8


#------------------------------------------------------------------------------
# Window and fit
#------------------------------------------------------------------------------
def _window(record, freq, periods, window):
    start, stop = (record.time[0], record.time[-1]) if window is None else window
    if not record.time[0] <= start < stop <= record.time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record "
                           f"({record.time[0]:g} to {record.time[-1]:g} s)")
    whole = math.floor((stop - start) * freq + 1e-6)
    if periods is None:
        periods = whole
    if periods < 1 or periods > whole:
        raise MeasureError(f"the window holds {whole} whole periods of {freq:g} Hz, "
                           f"{max(periods, 1)} are needed")
    return stop - periods / freq, stop


def _fit(record, freqs, start, stop):
    """Least-squares amplitudes of cosines at freqs over [start, stop].

    The raw, unevenly spaced samples are fitted with weights equal to the
    time that each one stands for, so that the fit approaches the integral
    over the window and the sample density near fast edges carries no weight.
    """
    inside = (record.time > start) & (record.time < stop)
    time = np.concatenate(([start], record.time[inside], [stop]))
    value = np.interp(time, record.time, record.value)
    if len(time) < 2 * len(freqs) + 2:
        raise MeasureError(f"{len(time)} samples in the window, too few to fit {len(freqs)} tones")

    spacing = np.diff(time)
    weight = np.concatenate(([spacing[0]], spacing[:-1] + spacing[1:], [spacing[-1]])) / 2
    basis = [np.ones_like(time)]
    for freq in freqs:
        angle = 2 * math.pi * freq * time
        basis += [np.cos(angle), np.sin(angle)]
    matrix = np.stack(basis, axis=1) * np.sqrt(weight)[:, None]
    solution, _, rank, _ = np.linalg.lstsq(matrix, value * np.sqrt(weight), rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the tones can't be told apart in this window")

    # value = a*cos(wt) + b*sin(wt) = |a - jb| * cos(wt + angle(a - jb))
    return solution[1::2] - 1j * solution[2::2]


def _model(freqs, limit):
    """Harmonics of every tone, without repeats, up to the usable bandwidth."""
    model = []
    for freq in freqs:
        for order in range(1, HARMONICS_FITTED + 1):
            harmonic = freq * order
            if harmonic <= limit and not any(abs(harmonic - other) <= 1e-9 * harmonic for other in model):
                model.append(harmonic)
    return model


def _phasors(record, freqs, start, stop):
    count = np.count_nonzero((record.time >= start) & (record.time <= stop))
    limit = count / (SAMPLES_PER_PERIOD * (stop - start))
    if max(freqs) > limit:
        raise MeasureError(f"{count} samples in the window are too few for {max(freqs):g} Hz")
    model = _model(freqs, limit)
    phasors = _fit(record, model, start, stop)
    return [phasors[next(k for k, other in enumerate(model) if abs(other - freq) <= 1e-9 * freq)] for freq in freqs]


#------------------------------------------------------------------------------
# Measurements
#------------------------------------------------------------------------------
def tone(record, freq, periods=None, window=None):
    """Amplitude and phase in degrees of the cosine at freq (time from zero)."""
    start, stop = _window(record, freq, periods, window)
    phasor = _phasors(record, [freq], start, stop)[0]
    return abs(phasor), math.degrees(np.angle(phasor))


def hd_dbc(record, f0, harmonic=3, periods=None, window=None):
    """Level of the given harmonic of f0 relative to the fundamental."""
    if harmonic < 2:
        raise MeasureError("a harmonic is of order 2 or more")
    start, stop = _window(record, f0, periods, window)
    fundamental, overtone = _phasors(record, [f0, harmonic * f0], start, stop)
    if abs(fundamental) == 0:
        raise MeasureError(f"no tone at {f0:g} Hz")
    return 20 * math.log10(max(abs(overtone), 1e-300) / abs(fundamental))


def gain_db(record, f1, f2, periods=None, window=None, window2=None):
    """Level of the tone at f2 relative to the tone at f1."""
    if window2 is None:
        start, stop = _window(record, min(f1, f2), periods, window)
        first, second = _phasors(record, [f1, f2], start, stop)
    else:
        first = _phasors(record, [f1], *_window(record, f1, periods, window))[0]
        second = _phasors(record, [f2], *_window(record, f2, periods, window2))[0]
    if abs(first) == 0 or abs(second) == 0:
        raise MeasureError("one of the tones is missing")
    return 20 * math.log10(abs(second) / abs(first))


def relative_gain_db(output, source, f1, f2, periods=None, window=None):
    """Gain of the tone at f2 relative to the tone at f1, less the same ratio
    of the source, so that unequal source tones cancel."""
    return gain_db(output, f1, f2, periods, window) - gain_db(source, f1, f2, periods, window)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.measure.tone")
    parser.add_argument("file")
    parser.add_argument("--vector", type=int, default=0)
    parser.add_argument("--minus", type=int)
    parser.add_argument("--periods", type=int)
    parser.add_argument("--window", type=number_pair, metavar="T0:T1")
    parser.add_argument("--window2", type=number_pair, metavar="T0:T1")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--freq", type=float)
    action.add_argument("--gain", type=number_pair, metavar="F1:F2")
    parser.add_argument("--hd3", action="store_const", const=3, dest="harmonic")
    parser.add_argument("--harmonic", type=int)
    options = parser.parse_args(argv)

    record = read_transient(options.file, options.vector, options.minus)
    if options.gain:
        f1, f2 = options.gain
        report({"gain_db": gain_db(record, f1, f2, options.periods, options.window, options.window2)})
        return
    amplitude, phase = tone(record, options.freq, options.periods, options.window)
    values = {"amplitude": amplitude, "phase_deg": phase}
    if options.harmonic:
        name = f"hd{options.harmonic}_dbc"
        values[name] = hd_dbc(record, options.freq, options.harmonic, options.periods, options.window)
    report(values)


if __name__ == "__main__":
    run(main)
