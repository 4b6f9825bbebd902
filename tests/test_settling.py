"""Tests of the settling-time code"""
import math

import numpy as np
import pytest

from lograd.settling import SettlingError, check_off, read_trace, settling_time

TAU = 1e-6
BAND = 1e-3


def exponential(start=0.5, tau=TAU, stop=20e-6, points=20001):
    time = np.linspace(0, stop, points)
    return time, 0.7 - start * np.exp(-time / tau)


def test_exponential_gives_known_time():
    time, value = exponential()
    expected = TAU * math.log(0.5 / BAND)
    got = settling_time(time, value, 0, time[-1], BAND, 2e-6, 0.05)
    print(f"exponential: {got*1e6:.3f} us against {expected*1e6:.3f} us")
    assert got == pytest.approx(expected, rel=0.01)


def test_double_tau_is_caught():
    time, value = exponential(tau=2 * TAU, stop=40e-6, points=40001)
    got = settling_time(time, value, 0, time[-1], BAND, 2e-6, 0.05)
    print(f"double tau: {got*1e6:.3f} us")
    assert got == pytest.approx(2 * TAU * math.log(0.5 / BAND), rel=0.01)
    assert got > 1.5 * TAU * math.log(0.5 / BAND)


def test_falling_exponential():
    time, value = exponential()
    got = settling_time(time, 1.4 - value, 0, time[-1], BAND, 2e-6, 0.05)
    print(f"falling: {got*1e6:.3f} us")
    assert got == pytest.approx(TAU * math.log(0.5 / BAND), rel=0.01)


def test_flat_zero_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(SettlingError):
        settling_time(time, np.zeros_like(time), 0, time[-1], BAND, 2e-6, 0.05)
    print("flat zero: rejected")


def test_never_settling_fails():
    time = np.linspace(0, 20e-6, 2001)
    value = 0.7 + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(SettlingError):
        settling_time(time, value, 0, time[-1], BAND, 2e-6, 0.005)
    print("oscillation: rejected")


def test_late_settling_fails():
    time, value = exponential(stop=7e-6, points=7001)
    with pytest.raises(SettlingError):
        settling_time(time, value, 0, time[-1], BAND, 2e-6, 0.05)
    print("settling at the end of the run: rejected")


def test_bias_on_before_wake_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(SettlingError):
        check_off(time, np.full_like(time, 0.2), 2e-6, 8e-6, 0.05)
    check_off(time, np.full_like(time, 0.01), 2e-6, 8e-6, 0.05)
    print("bias left on: rejected, bias off: accepted")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SettlingError):
        read_trace(tmp_path / "absent.dat")
    print("missing file: rejected")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 0.1\n1e-9 not-a-number\n")
    with pytest.raises(SettlingError):
        read_trace(path)
    path.write_text("")
    with pytest.raises(SettlingError):
        read_trace(path)
    print("garbled and empty files: rejected")


def test_reads_wrdata_columns(tmp_path):
    path = tmp_path / "trace.dat"
    path.write_text(" 0.0  0.0  0.0  1.0\n 1e-6  0.5  1e-6  2.0\n")
    time, value = read_trace(path, column=3)
    assert list(value) == [1.0, 2.0]
    print("wrdata columns: read")


def test_rise_during_ramp_counts_from_origin():
    time, value = exponential()
    start = 3e-6
    with pytest.raises(SettlingError):
        settling_time(time, value, start, time[-1], BAND, 2e-6, 0.2)
    got = settling_time(time, value, start, time[-1], BAND, 2e-6, 0.2, origin=0.0)
    print(f"from the ramp end: {got*1e6:.3f} us")
    assert got == pytest.approx(TAU * math.log(0.5 / BAND) - start, rel=0.01)
