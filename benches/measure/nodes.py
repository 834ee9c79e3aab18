#==============================================================================
# nodes.py  Cell and node parameters from the filter's node transfers
#==============================================================================
"""Gm, parasitic pole and node capacitance and conductance of the filter.

    python3 -m benches.measure.nodes FILE --current AMPS

FILE is an .ac record of V1, V2 and V3 (differential) with a current of
AMPS per side injected into node 2 and the filter input at rest, taken from
about 50 kHz to 5 MHz. Above that the cells' second poles show, which one
pole does not describe. With
g = 2 Gm / (1 + s/wp) for one cell and yk = s Ck + Gk for node k, the
leapfrog's node equations are

    y1 V1 = -g (V1 + V2)
    y2 V2 =  g (V1 - V3) + 2 I
    y3 V3 =  g (V2 - V3)

For a given pole they are linear in Gm, Ck and Gk, so those come from one
least-squares solve, and the pole is searched in log frequency for the least
residual. The injected current sets the scale.
"""

import argparse
import math

import numpy as np

from benches.measure import MeasureError, read_sweep, report, run

POLE_RANGE_HZ = (3e6, 3e10)
NAMES = ("gm", "c1", "c2", "c3", "g1", "g2", "g3")
SCALES = np.array([1e-5, 1e-12, 1e-12, 1e-12, 1e-7, 1e-7, 1e-7])


def _rows(freq, v1, v2, v3, current, pole_hz):
    s = 2j * math.pi * freq
    lag = 1 + s / (2 * math.pi * pole_hz)
    zero = np.zeros_like(s)
    # each complex equation scaled to capacitance units
    w = np.abs(s)

    # node 1: G1 lag + C1 s lag + 2 Gm (V1 + V2)/V1 = 0
    a = (v1 + v2) / v1
    node1 = np.stack([2 * a, lag * s, zero, zero, lag, zero, zero], axis=1) / w[:, None]
    rhs1 = zero

    # node 2: (G2 + C2 s) lag V2 - 2 Gm (V1 - V3) = 2 I lag
    scale2 = w * np.abs(v2) / abs(current)
    node2 = np.stack([-2 * (v1 - v3), zero, lag * s * v2, zero, zero, lag * v2, zero], axis=1) / (current * scale2[:, None])
    rhs2 = 2 * lag / scale2

    # node 3: G3 lag + C3 s lag - 2 Gm (V2 - V3)/V3 = 0
    b = (v2 - v3) / v3
    node3 = np.stack([-2 * b, zero, zero, lag * s, zero, zero, lag], axis=1) / w[:, None]
    rhs3 = zero

    matrix = np.concatenate([node1, node2, node3])
    rhs = np.concatenate([rhs1, rhs2, rhs3])
    return np.concatenate([matrix.real, matrix.imag]), np.concatenate([rhs.real, rhs.imag])


def _solve(freq, v1, v2, v3, current, pole_hz):
    matrix, rhs = _rows(freq, v1, v2, v3, current, pole_hz)
    scaled = matrix * SCALES
    solution, _, rank, _ = np.linalg.lstsq(scaled, rhs, rcond=None)
    if rank < len(NAMES):
        raise MeasureError("the node transfers do not fix every parameter")
    residual = float(np.linalg.norm(scaled @ solution - rhs))
    return solution * SCALES, residual


def fit(freq, v1, v2, v3, current):
    """Dictionary of gm, pole_hz, c1..c3 and g1..g3 (S, Hz, F, S)."""
    freq = np.asarray(freq, dtype=float)
    v1, v2, v3 = (np.asarray(v, dtype=complex) for v in (v1, v2, v3))
    if not (len(freq) == len(v1) == len(v2) == len(v3)) or len(freq) < 8:
        raise MeasureError("the three transfers need the same eight or more frequencies")
    if not (np.all(np.isfinite(freq)) and all(np.all(np.isfinite(v)) for v in (v1, v2, v3))):
        raise MeasureError("the record holds a value that is not a number")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must be positive and rising")
    if np.any(v1 == 0) or np.any(v2 == 0) or np.any(v3 == 0):
        raise MeasureError("a node voltage is exactly zero")
    if not (current > 0 and math.isfinite(current)):
        raise MeasureError("the injected current must be positive")

    # coarse grid, then golden section on the best bracket
    logs = np.linspace(math.log(POLE_RANGE_HZ[0]), math.log(POLE_RANGE_HZ[1]), 61)
    errors = [_solve(freq, v1, v2, v3, current, math.exp(x))[1] for x in logs]
    best = int(np.argmin(errors))
    if best in (0, len(logs) - 1):
        raise MeasureError(f"the parasitic pole lies outside {POLE_RANGE_HZ[0]:g} to {POLE_RANGE_HZ[1]:g} Hz")
    low, high = logs[best - 1], logs[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if _solve(freq, v1, v2, v3, current, math.exp(a))[1] < _solve(freq, v1, v2, v3, current, math.exp(b))[1]:
            high = b
        else:
            low = a
    pole = math.exp((low + high) / 2)
    solution, _ = _solve(freq, v1, v2, v3, current, pole)

    values = dict(zip(NAMES, (float(x) for x in solution)))
    values["pole_hz"] = pole
    for name in ("gm", "c1", "c2", "c3", "g1", "g2", "g3"):
        if values[name] <= 0:
            raise MeasureError(f"the fit gives {name} = {values[name]:.4g}, not positive")
    return values


def transfers(values, freq, current=0.0, vin=0.0):
    """V1, V2, V3 of the node equations, for tests and for the model's checks."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    g = 2 * values["gm"] / (1 + s / (2 * math.pi * values["pole_hz"]))
    y = [s * values[f"c{k}"] + values[f"g{k}"] for k in (1, 2, 3)]
    out = np.empty((3, len(freq)), dtype=complex)
    for n in range(len(freq)):
        matrix = np.array([[y[0][n] + g[n], g[n], 0],
                           [-g[n], y[1][n], g[n]],
                           [0, -g[n], y[2][n] + g[n]]])
        out[:, n] = np.linalg.solve(matrix, [2 * g[n] * vin, 2 * current, 0])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.measure.nodes")
    parser.add_argument("file")
    parser.add_argument("--current", type=float, required=True)
    options = parser.parse_args(argv)

    sweeps = [read_sweep(options.file, vector=k) for k in range(3)]
    if not all(np.array_equal(sweeps[0].freq, sweep.freq) for sweep in sweeps):
        raise MeasureError("the three sweeps have different frequencies")
    values = fit(sweeps[0].freq, *(sweep.value for sweep in sweeps), options.current)
    report({"gm_us": values["gm"] * 1e6, "pole_mhz": values["pole_hz"] / 1e6,
            "c1_pf": values["c1"] * 1e12, "c2_pf": values["c2"] * 1e12, "c3_pf": values["c3"] * 1e12,
            "g1_us": values["g1"] * 1e6, "g2_us": values["g2"] * 1e6, "g3_us": values["g3"] * 1e6})


if __name__ == "__main__":
    run(main)
