#!/usr/bin/env python3
"""Bias settling after power-up and after wake-up"""
import os
import sys
from pathlib import Path

import numpy as np

from lograd.settling import SettlingError, check_off, check_range, read_trace, settling_time

# event times, as in the deck
RAMP_END = 1e-6
SLEEP = 15e-6
WAKE = 20e-6

BAND = 1e-3
HOLD = 2e-6
MINIMUM_STEP = 0.2
OFF_LEVEL = 0.05
OVERDRIVE_MV = (22.0, 46.0)


def event(time, gate, threshold, name, start, stop, origin):
    """Check one event and return its settling time in us"""
    settle = settling_time(time, gate, start, stop, BAND, HOLD, MINIMUM_STEP, origin)
    final = np.interp(stop, time, gate)
    overdrive_mv = 1e3 * (final - np.interp(stop, time, threshold))
    print(f"startup: {name} settles in {settle*1e6:.3f} us at {final:.4f} V, overdrive {overdrive_mv:.1f} mV")
    check_range(f"{name} overdrive (mV)", overdrive_mv, *OVERDRIVE_MV)
    return settle * 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, gate = read_trace(folder / "startup.dat", column=1)
    _, threshold = read_trace(folder / "startup.dat", column=3)
    try:
        power_up = event(time, gate, threshold, "power-up", RAMP_END, SLEEP, 0.0)
        check_off(time, gate, WAKE - 1e-6, WAKE, OFF_LEVEL)
        print(f"startup: bias off before wake-up (below {OFF_LEVEL*1e3:.0f} mV)")
        wake_up = event(time, gate, threshold, "wake-up", WAKE, time[-1], WAKE)
    except SettlingError as error:
        sys.exit(f"startup: no figure, {error}")
    print(f"settle_us = {power_up:.4f}")
    print(f"settle_us = {wake_up:.4f}")


if __name__ == "__main__":
    main()
