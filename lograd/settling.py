"""Settling time of a bias trace"""
import warnings
from pathlib import Path

import numpy as np


class SettlingError(ValueError):
    """A trace that cannot give a settling time"""


def read_trace(path, column=1):
    """Read time and one value column of an ngspice wrdata file"""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"no trace file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise SettlingError(f"garbled trace file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] <= column:
        raise SettlingError(f"trace file {path} has {data.shape[0]} rows of {data.shape[1]} columns")
    time, value = data[:, 0], data[:, column]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettlingError(f"trace file {path} holds values that are not numbers")
    if np.any(np.diff(time) < 0):
        raise SettlingError(f"time in {path} runs backwards")
    return time, value


def settling_time(time, value, start, stop, tolerance, hold, minimum_step, origin=None):
    """Time from start until the trace stays within tolerance of its value at stop

    The trace must move by at least minimum_step between origin (start unless
    given) and stop, and must then stay inside the band for at least hold
    before stop.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SettlingError(f"no samples between {start:g} s and {stop:g} s")
    window_time, window_value = time[inside], value[inside]
    final = window_value[-1]

    # reject a bias that never started
    origin = start if origin is None else origin
    moving = (time >= origin) & (time <= stop)
    step = np.max(np.abs(value[moving] - final))
    initial_step = abs(np.interp(origin, time, value) - final)
    if max(step, initial_step) < minimum_step:
        raise SettlingError(f"trace moved by {max(step, initial_step):.3g}, less than {minimum_step:g}")

    # find the last excursion outside the band
    outside = np.nonzero(np.abs(window_value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_time.size:
        raise SettlingError("trace is still outside the band at the end of the window")
    edge_a, edge_b = window_time[last], window_time[last + 1]
    error_a = abs(window_value[last] - final) - tolerance
    error_b = abs(window_value[last + 1] - final) - tolerance
    settled = edge_a + (edge_b - edge_a) * error_a / (error_a - error_b)
    if stop - settled < hold:
        raise SettlingError(f"trace settled {stop - settled:.3g} s before the end, less than {hold:g} s")
    return settled - start


def check_off(time, value, start, stop, level):
    """Raise unless the trace stays below level from start to stop"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SettlingError(f"no samples between {start:g} s and {stop:g} s")
    peak = np.max(value[inside])
    if peak > level:
        raise SettlingError(f"bias reached {peak:.3g} V while off, above {level:g} V")


def check_range(name, value, low, high):
    """Raise unless value lies in [low, high]"""
    if not np.isfinite(value) or not low <= value <= high:
        raise SettlingError(f"{name} = {value:.4g} is outside {low:g} to {high:g}")
