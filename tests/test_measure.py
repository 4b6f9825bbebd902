"""Tests of the power and compression measurements"""
import numpy as np
import pytest

from lograd import measure
from lograd.measure import MeasureError

FREQ = 2.44e9

# Measured gain table of the published design at code 111 (section 3, Table 3)
PUBLISHED_INPUT_DBM = [-30, -20, -15, -13, -11, -9.63, -8]
PUBLISHED_OUTPUT_DBM = [-13.12, -3.33, 1.29, 3.04, 4.99, 6.24, 6.35]


def uneven_time(stop, step=4e-12, seed=3):
    """Rising time points with the uneven steps of a transient run"""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_tone_power_of_known_tone():
    time = uneven_time(40e-9)
    voltage = 2.0 * np.sin(2 * np.pi * FREQ * time + 0.3) + 0.5
    power = measure.tone_power(time, voltage, FREQ, 50.0, cycles=80)
    assert power == pytest.approx(2.0 ** 2 / (2 * 50.0), rel=2e-3)


def test_tone_phasor_of_known_tone():
    time = uneven_time(40e-9)
    voltage = 0.8 * np.cos(2 * np.pi * FREQ * time + 0.7) + 0.3 * np.cos(2 * np.pi * 3 * FREQ * time) + 0.2
    phasor = measure.tone_phasor(time, voltage, FREQ, cycles=80)
    assert abs(phasor) == pytest.approx(0.8, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=2e-3)
    # a sine lags the cosine by a quarter cycle
    lagging = measure.tone_phasor(time, np.sin(2 * np.pi * FREQ * time), FREQ, cycles=80)
    assert np.angle(lagging) == pytest.approx(-np.pi / 2, abs=2e-3)


def test_tone_power_ignores_harmonics_and_dc():
    time = uneven_time(40e-9)
    voltage = 1.0 * np.sin(2 * np.pi * FREQ * time) + 0.7 * np.sin(2 * np.pi * 2 * FREQ * time) + 1.1
    assert measure.tone_power(time, voltage, FREQ, 50.0, cycles=80) == pytest.approx(0.01, rel=2e-3)


def test_dbm_and_available_power():
    assert measure.dbm(1e-3) == pytest.approx(0.0)
    assert measure.dbm(2e-3) == pytest.approx(3.0103, abs=1e-3)
    # 0.01 V a side in antiphase is 0.02 V open circuit behind 50 ohm: -30 dBm
    assert measure.dbm(measure.available_power(0.02, 50.0)) == pytest.approx(-30.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.dbm(0.0)


def test_spur_found_between_harmonics():
    time = uneven_time(60e-9)
    spur = 0.01 * np.sin(2 * np.pi * 0.61e9 * time)
    voltage = np.sin(2 * np.pi * FREQ * time) + 0.3 * np.sin(2 * np.pi * 3 * FREQ * time) + spur
    assert measure.largest_spur_dbc(time, voltage, FREQ, cycles=100) == pytest.approx(-40.0, abs=0.5)


def test_spur_against_reference_amplitude():
    time = uneven_time(60e-9)
    common = 0.02 * np.sin(2 * np.pi * 0.61e9 * time) + 0.5 * np.sin(2 * np.pi * 2 * FREQ * time)
    assert measure.largest_spur_dbc(time, common, FREQ, cycles=100, reference=2.0) == pytest.approx(-40.0, abs=0.5)


def test_spur_absent_is_low():
    time = uneven_time(60e-9)
    voltage = np.sin(2 * np.pi * FREQ * time) + 0.3 * np.sin(2 * np.pi * 2 * FREQ * time)
    assert measure.largest_spur_dbc(time, voltage, FREQ, cycles=100) < -60


def test_window_outside_trace_fails():
    time = uneven_time(10e-9)
    with pytest.raises(MeasureError):
        measure.tone_power(time, np.sin(2 * np.pi * FREQ * time), FREQ, 50.0, cycles=100)


def test_p1db_of_published_table():
    output_p1db, input_p1db = measure.p1db(PUBLISHED_INPUT_DBM, PUBLISHED_OUTPUT_DBM, 16.88)
    assert output_p1db == pytest.approx(6.1, abs=0.1)
    assert input_p1db == pytest.approx(-9.74, abs=0.05)


def test_p1db_moves_when_flat_stretch_is_lowered():
    lowered = list(PUBLISHED_OUTPUT_DBM)
    for index in range(2, 6):
        lowered[index] -= 0.15
    output_p1db, _ = measure.p1db(PUBLISHED_INPUT_DBM, lowered, 16.88)
    assert output_p1db == pytest.approx(3.4, abs=0.2)


def test_p1db_needs_compression_and_rising_drive():
    with pytest.raises(MeasureError):
        measure.p1db([-30, -20, -10], [-10, 0, 10], 20.0)
    with pytest.raises(MeasureError):
        measure.p1db([-30, -10, -20], [-10, 0, 10], 20.0)
    with pytest.raises(MeasureError):
        measure.p1db([-30, -20], [-15, -5], 20.0)


def test_check_sweep():
    fine = np.arange(-16, 0.01, 0.25)
    drive = np.concatenate([[-30, -25, -20, -18], fine])
    gain = 15 + 0.5 * np.exp(-((drive + 12) / 3) ** 2) - np.clip(drive + 8, 0, None) * 0.5
    output = drive + gain
    measure.check_sweep(drive, output, gain[0])
    short = drive <= -6.5
    with pytest.raises(MeasureError):
        measure.check_sweep(drive[short], output[short], gain[0])
    coarse = np.concatenate([drive[:4], fine[::4]])
    with pytest.raises(MeasureError):
        measure.check_sweep(coarse, np.interp(coarse, drive, output), gain[0])


def test_gain_expansion_and_pae():
    assert measure.gain_expansion([-30, -20, -10], [-10, 1.2, 9.5], 20.0) == pytest.approx(1.2)
    assert measure.pae(4.2e-3, 0.11e-3, 15.3e-3) == pytest.approx(26.73, abs=0.01)
    with pytest.raises(MeasureError):
        measure.pae(1e-3, 1e-4, 0.0)


def test_ring_time_of_known_decay():
    time = np.linspace(0, 300e-9, 30001)
    kick = 10e-9
    tau = 5e-9
    value = 0.9 + np.where(time >= kick, np.exp(-(time - kick) / tau) * np.cos(2 * np.pi * 1e9 * (time - kick)), 0)
    found = measure.ring_time(time, value, kick)
    assert found == pytest.approx(tau * np.log(100), rel=0.03)


def test_ring_time_refuses_flat_and_undecayed():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(MeasureError):
        measure.ring_time(time, np.full_like(time, 0.9), 0.0)
    with pytest.raises(MeasureError):
        measure.ring_time(time, np.sin(2 * np.pi * 1e9 * time), 0.0)


def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0], "min") == 1.0
    assert measure.worst([1.0, 3.0], "min") == 1.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0, np.nan], "max")


def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    columns = measure.read_columns(good, ["a", "b"])
    assert list(columns["b"]) == [2.0, 4.0]
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.dat", ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    with pytest.raises(MeasureError):
        measure.read_columns(garbled, ["a", "b"])
    with pytest.raises(MeasureError):
        measure.read_columns(good, ["a", "b", "c"])
