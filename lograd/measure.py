"""RF power, compression and ring-down measurements"""
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot give a trustworthy figure"""


def read_columns(path, names):
    """Read an ngspice wrdata file whose columns are time/value pairs.

    wrdata writes the scale before every vector, so a file of n vectors has
    2n columns. The scale is returned once, then each named vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and several rows, "
                           f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def dbm(watts):
    """Power in dBm"""
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasureError("power must be positive to be written in dBm")
    return 10 * np.log10(watts / 1e-3)


def available_power(amplitude, source_resistance=50.0):
    """Available power of a source of open-circuit peak voltage amplitude and resistance"""
    return amplitude ** 2 / (8 * source_resistance)


def resample(time, value, start, stop, points):
    """Sample a transient trace on a uniform grid from start, excluding stop"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must be rising and hold two points or more")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the trace "
                           f"({time[0]:g} s to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def spectrum(time, value, freq, cycles, stop=None, points_per_cycle=64):
    """Peak-amplitude spectrum over a whole number of cycles of freq ending at stop.

    Returns the frequencies and the amplitude of each line. The window is
    rectangular, so a line at any multiple of freq / cycles falls in one bin.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("the window must hold a whole number of cycles")
    stop = time[-1] if stop is None else stop
    start = stop - cycles / freq
    points = int(cycles * points_per_cycle)
    _, samples = resample(time, value, start, stop, points)
    lines = np.fft.rfft(samples) / points
    amplitude = 2 * np.abs(lines)
    amplitude[0] /= 2
    frequencies = np.arange(amplitude.size) * freq / cycles
    return frequencies, amplitude


def tone_amplitude(time, value, freq, cycles, stop=None):
    """Peak amplitude of the tone at freq, over a whole number of cycles ending at stop"""
    _, amplitude = spectrum(time, value, freq, cycles, stop)
    return amplitude[int(cycles)]


def tone_phasor(time, value, freq, cycles, stop=None, points_per_cycle=64):
    """Complex peak amplitude of the tone at freq against cos(2 pi freq t), over whole cycles ending at stop"""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("the window must hold a whole number of cycles")
    stop = time[-1] if stop is None else stop
    grid, samples = resample(time, value, stop - cycles / freq, stop, int(cycles * points_per_cycle))
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def tone_power(time, voltage, freq, resistance, cycles, stop=None):
    """Power of the tone at freq in a resistance, from the voltage across it"""
    return tone_amplitude(time, voltage, freq, cycles, stop) ** 2 / (2 * resistance)


def mean_over(time, value, start, stop, points=4096):
    """Mean of a trace over a window"""
    _, samples = resample(time, value, start, stop, points)
    return float(np.mean(samples))


def largest_spur_dbc(time, value, freq, cycles, stop=None, reference=None):
    """Largest line that is neither DC nor a harmonic of freq, in dB below the fundamental.

    The fundamental is the trace's own unless a reference amplitude is given.
    """
    frequencies, amplitude = spectrum(time, value, freq, cycles, stop)
    carrier = amplitude[int(cycles)] if reference is None else reference
    if carrier <= 0:
        raise MeasureError("no fundamental to refer the spurs to")
    harmonic = np.zeros(amplitude.size, dtype=bool)
    harmonic[::int(cycles)] = True
    others = amplitude[~harmonic]
    if others.size == 0:
        raise MeasureError("the window is too short to hold any non-harmonic line")
    worst = max(float(np.max(others)), carrier * 1e-12)
    return 20 * np.log10(worst / carrier)


def p1db(input_dbm, output_dbm, reference_gain_db):
    """Output and input power where the gain first falls 1 dB below the reference gain.

    The crossing is interpolated linearly in gain between the last drive above
    the threshold and the first one at or below it.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.size != output_dbm.size or input_dbm.size < 2:
        raise MeasureError("input and output powers must be paired, two or more")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input power must rise through the sweep")
    gain = output_dbm - input_dbm
    threshold = reference_gain_db - 1.0
    below = np.nonzero(gain <= threshold)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 1 dB below the reference: the sweep ends too early")
    first = below[0]
    if first == 0:
        raise MeasureError("the gain is already compressed at the first drive")
    fraction = (gain[first - 1] - threshold) / (gain[first - 1] - gain[first])
    input_at = input_dbm[first - 1] + fraction * (input_dbm[first] - input_dbm[first - 1])
    return input_at + threshold, input_at


def check_sweep(input_dbm, output_dbm, reference_gain_db, largest_step_db=0.25, past_peak_db=6.0,
                tolerance_db=0.01):
    """Raise unless the sweep steps finely through compression and runs far enough past the gain peak.

    Through compression means from the last drive whose gain is still 0.5 dB
    above the P1dB threshold to the first drive at or below that threshold.
    Measured drive levels carry a little error, hence the tolerance.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain = np.asarray(output_dbm, dtype=float) - input_dbm
    peak = input_dbm[int(np.argmax(gain))]
    if input_dbm[-1] < peak + past_peak_db - tolerance_db:
        raise MeasureError(f"the sweep ends at {input_dbm[-1]:.2f} dBm, less than {past_peak_db} dB "
                           f"past the gain peak at {peak:.2f} dBm")
    threshold = reference_gain_db - 1.0
    below = np.nonzero(gain <= threshold)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 1 dB below the reference")
    first = below[0]
    above = np.nonzero(gain[:first] > threshold + 0.5)[0]
    start = above[-1] if above.size else 0
    steps = np.diff(input_dbm[start:first + 1])
    if steps.size == 0 or np.max(steps) > largest_step_db + tolerance_db:
        raise MeasureError(f"the sweep steps by more than {largest_step_db} dB through compression")


def gain_expansion(input_dbm, output_dbm, reference_gain_db):
    """Peak gain of the sweep less the reference gain"""
    gain = np.asarray(output_dbm, dtype=float) - np.asarray(input_dbm, dtype=float)
    return float(np.max(gain) - reference_gain_db)


def pae(output_w, input_w, dc_w):
    """Power-added efficiency in percent"""
    if dc_w <= 0:
        raise MeasureError("DC power must be positive")
    return 100 * (output_w - input_w) / dc_w


def ring_time(time, value, start, fraction=0.01):
    """Time from start until the deviation from the final value stays below a fraction of its peak.

    The final value is the mean of the last tenth of the trace. The result is
    refused when the trace does not ring at all or is still above the band in
    its last tenth.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 20:
        raise MeasureError("too few points after the kick")
    time, value = time[after], value[after]
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    deviation = np.abs(value - np.mean(value[tail]))
    peak = float(np.max(deviation))
    if peak <= 0:
        raise MeasureError("the trace does not move after the kick")
    outside = np.nonzero(deviation >= fraction * peak)[0]
    last = outside[-1]
    if time[last] >= time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasureError("the ringing has not decayed by the end of the run")
    return float(time[last] - start)


def worst(values, sense):
    """Smallest value for a lower bound ('min'), largest for an upper bound ('max')"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst of")
    if sense == "min":
        return float(np.min(values))
    if sense == "max":
        return float(np.max(values))
    raise MeasureError(f"unknown sense {sense!r}")
