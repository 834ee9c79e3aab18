#!/usr/bin/env python3
#==============================================================================
# core_integrator.py  Node-2 integrator phase of the core alone
#==============================================================================
"""Sets the tuning current for a 1.00 MHz cutoff of the core's own filter,
then prints the phase at 1 MHz of V2/(V1 - V3), the lossless integrator of
node 2. Runs through the sign-off command on the netlist it gives for
cirf_core, extracted once the core is drawn.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.calibrate import BenchError, environment, fill, simulate  # noqa: E402
from benches.measure import MeasureError, read_sweep  # noqa: E402
from benches.measure.cutoff import cutoff_hz, node2_integrator, phase_deg_at  # noqa: E402
from benches.measure.search import log_secant  # noqa: E402

TARGET_HZ = 1.00e6
START_A = 7.2e-6


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    runs = []

    def cutoff_at(current):
        values = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ITUNE": f"{current:.6e}"}
        simulate("core_ac", fill("core_ac.sp", values), folder)
        runs.append(current)
        return cutoff_hz(read_sweep(folder / "core_ac.txt"))

    try:
        current, cutoff = log_secant(cutoff_at, START_A, TARGET_HZ)
        if runs[-1] != current:
            cutoff_at(current)
        record = folder / "core_ac.txt"
        transfer = node2_integrator(*(read_sweep(record, vector=k) for k in range(3)))
        phase = phase_deg_at(transfer, TARGET_HZ)
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"itune_ua = {current * 1e6:.4f}")
    print(f"fc_mhz = {cutoff / 1e6:.5f}")
    print(f"phase_deg = {phase:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
