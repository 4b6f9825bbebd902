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


def rise_time(time, value, start, stop, fraction=0.9):
    """First time after start at which a trace reaches a fraction of its value at stop"""
    final = np.interp(stop, time, value)
    above = np.nonzero((time >= start) & (time <= stop) & (value >= fraction * final))[0]
    return time[above[0]] if above.size else float("nan")


def order(time, columns, name, start, stop):
    """Print when the cascode levels and the replica gate rise, and the peak supply current"""
    level, replica_level, replica_gate, current = columns
    rises = {label: rise_time(time, trace, start, stop) for label, trace in
             (("vcas", level), ("rep_cas", replica_level), ("rep_g", replica_gate))}
    for label, moment in rises.items():
        print(f"startup: {name} {label} reaches 90 % at {(moment - start)*1e6:.3f} us")
    window = (time >= start) & (time <= stop)
    peak_ma = 1e3 * float(np.max(current[window]))
    print(f"startup: {name} peak supply current {peak_ma:.2f} mA")
    print(f"peak_supply_ma = {peak_ma:.3f}")
    print(f"rep_g_after_rep_cas_us = {(rises['rep_g'] - rises['rep_cas'])*1e6:.4f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, gate = read_trace(folder / "startup.dat", column=1)
    _, threshold = read_trace(folder / "startup.dat", column=3)
    columns = [read_trace(folder / "startup.dat", column=index)[1] for index in (5, 7, 9, 11)]
    order(time, columns, "power-up", 0.0, SLEEP)
    order(time, columns, "wake-up", WAKE, time[-1])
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
