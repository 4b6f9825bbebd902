#!/usr/bin/env python3
"""Cascode level dip, bias excursion and settling after each code step"""
import os
import sys
from pathlib import Path

import numpy as np

from lograd import measure

# step times and codes, as in the deck
STEPS = [("001 to 010", 15e-6), ("010 to 011", 20e-6), ("011 to 100", 25e-6), ("100 to 011", 30e-6),
         ("011 to 111", 35e-6), ("111 to 000 to 111", 40e-6)]
END = 45e-6
LEVEL_BAND = 5e-3
BIAS_BAND = 1e-3
NAMES = ["level", "replica_level", "bias", "line1", "line2", "line4"]


def settle(time, value, start, stop, band):
    """Time from start until the trace stays within band of its value at stop"""
    window = (time >= start) & (time <= stop)
    final = value[window][-1]
    outside = np.nonzero(np.abs(value[window] - final) > band)[0]
    return 0.0 if outside.size == 0 else float(time[window][outside[-1]] - start)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    trace = measure.read_columns(run / "code_step.dat", NAMES)
    time = trace["time"]
    stops = [moment for _, moment in STEPS[1:]] + [END]
    for (name, start), stop in zip(STEPS, stops):
        before = (time > start - 1e-6) & (time < start)
        after = (time >= start) & (time <= stop)
        dip = float(np.mean(trace["level"][before]) - np.min(trace["level"][after]))
        replica_dip = float(np.mean(trace["replica_level"][before]) - np.min(trace["replica_level"][after]))
        excursion = float(np.max(np.abs(trace["bias"][after] - np.mean(trace["bias"][before]))))
        lines = max(settle(time, trace[line], start, stop, LEVEL_BAND) for line in ("line1", "line2", "line4"))
        level_settle = settle(time, trace["level"], start, stop, LEVEL_BAND)
        bias_settle = settle(time, trace["bias"], start, stop, BIAS_BAND)
        print(f"code_step: {name}: vcas dip {dip*1e3:.1f} mV, rep_cas dip {replica_dip*1e3:.2f} mV, "
              f"vbias excursion {excursion*1e3:.2f} mV, vcas settles in {level_settle*1e6:.3f} us, "
              f"lines in {lines*1e6:.3f} us, vbias in {bias_settle*1e6:.3f} us")
        print(f"vcas_dip_mv = {dip*1e3:.2f}")
        print(f"rep_cas_dip_mv = {replica_dip*1e3:.3f}")
        print(f"vbias_excursion_mv = {excursion*1e3:.3f}")
        print(f"line_settle_us = {lines*1e6:.4f}")
        print(f"vbias_settle_us = {bias_settle*1e6:.4f}")
    print(f"vcas_v = {np.interp(STEPS[0][1] - 0.1e-6, time, trace['level']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"code_step: {error}")
