#!/usr/bin/env python3
"""Peak device voltages under overdrive"""
import os
import sys
from pathlib import Path

import numpy as np

from lograd import measure

FREQ = 2.44e9
CYCLES = 10
THIN_OXIDE_V = 1.8


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    trace = measure.read_columns(run / "stress.dat", ["gate_p", "gate_n", "drain_p", "drain_n", "cascode_gate"])

    # last ten cycles, well after the 5 ns rise
    stop = trace["time"][-1]
    start = stop - CYCLES / FREQ
    points = 64 * CYCLES * 8
    samples = {name: measure.resample(trace["time"], trace[name], start, stop, points)[1]
               for name in ("gate_p", "gate_n", "drain_p", "drain_n", "cascode_gate")}
    gates = np.concatenate([samples["gate_p"], samples["gate_n"]])
    drains = np.concatenate([samples["drain_p"], samples["drain_n"]])
    # the four-unit segment's cascode gate line, which carries most of the drain current
    cascode_gate = np.concatenate([samples["cascode_gate"], samples["cascode_gate"]])

    # time a cycle that a gate spends above the thin-oxide rating, averaged over both gates
    over_s = np.count_nonzero(gates > THIN_OXIDE_V) / gates.size / FREQ
    print(f"gate_peak_v = {gates.max():.3f}")
    print(f"gate_over_ps = {1e12 * over_s:.1f}")
    print(f"gate_low_v = {gates.min():.3f}")
    print(f"drain_peak_v = {drains.max():.3f}")
    print(f"drain_to_cascode_gate_peak_v = {np.max(drains - cascode_gate):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"stress: {error}")
