"""Tests of the behavioural model and its fit"""
import numpy as np
import pytest

from lograd import measure, model
from lograd.measure import MeasureError

GAIN_DB = 16.0
LADDER_DB = np.array([-10.0, -7.0, -4.0, -1.0, 2.0, 5.0])
FLAT = model.AmPm([-30.0, 0.0], [0.0, 0.0])


def rapp(gain_db, a_sat, smoothness):
    def curve(r):
        v = 10 ** (gain_db / 20) * r
        return v / (1 + (v / a_sat) ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return curve


def expanding(gain_db, a_sat):
    """Gain that rises by 2.5 dB over about 8 dB of drive, then a Rapp limiter with p = 3"""
    def curve(r):
        level = model.to_dbm(np.asarray(r) ** 2)
        rise_db = 2.5 * (1 + np.tanh((level + 8.0) / 4.0)) / 2
        v = 10 ** ((gain_db + rise_db) / 20) * r
        return v / (1 + (v / a_sat) ** 6) ** (1 / 6)
    return curve


def true_p1db(curve):
    drive = np.arange(-30.0, 20.0, 0.001)
    output = model.to_dbm(curve(np.sqrt(model.watts(drive))) ** 2)
    return measure.p1db(drive, output, output[0] - drive[0])


def ladder_of(curve, input_p1db):
    drive = np.concatenate([[model.REFERENCE_DBM], input_p1db + LADDER_DB])
    return drive, model.to_dbm(curve(np.sqrt(model.watts(drive))) ** 2)


@pytest.mark.parametrize("name, curve", [
    ("rapp p=2", rapp(GAIN_DB, 0.12, 2.0)),
    ("rapp p=3", rapp(GAIN_DB, 0.12, 3.0)),
    ("expanding", expanding(GAIN_DB, 0.12)),
])
def test_fit_recovers_p1db(name, curve):
    output_p1db, input_p1db = true_p1db(curve)
    # place the ladder 0.5 dB off the true compression point, as an estimate would be
    drive, output = ladder_of(curve, input_p1db + 0.5)
    fitted, error_db = model.fit_am_am(GAIN_DB, drive, output)
    print(f"{name}: true P1dB {output_p1db:.3f} dBm, fit error {error_db:.4f} dB, model {fitted}")
    assert model.CodeModel("111", fitted, FLAT, model.Supply(1e-3, 0, 0), 1.8).p1db()[0] \
        == pytest.approx(output_p1db, abs=0.2)


def test_fit_sees_the_expansion():
    curve = expanding(GAIN_DB, 0.12)
    _, input_p1db = true_p1db(curve)
    drive, output = ladder_of(curve, input_p1db)
    fitted, _ = model.fit_am_am(GAIN_DB, drive, output)
    code = model.CodeModel("111", fitted, FLAT, model.Supply(1e-3, 0, 0), 1.8)

    # compare the peak gain of both curves over the same drives
    sweep = np.arange(-30, input_p1db, 0.1)
    true_peak = np.max(model.to_dbm(curve(np.sqrt(model.watts(sweep))) ** 2) - sweep) - GAIN_DB
    print(f"true expansion {true_peak:.3f} dB")
    assert true_peak > 0.9
    assert np.max(code.gain_db(sweep)) - GAIN_DB == pytest.approx(true_peak, abs=0.25)


def test_rapp_p1db_is_below_the_saturated_power():
    # a Rapp curve with p = 2 compresses by 1 dB at (10^0.2 - 1)^(1/4) of its saturated amplitude
    curve = rapp(GAIN_DB, 0.1, 2.0)
    output_p1db, _ = true_p1db(curve)
    saturated_dbm = model.to_dbm(0.1 ** 2)
    x = (10 ** 0.2 - 1) ** 0.25
    assert output_p1db == pytest.approx(saturated_dbm + 20 * np.log10(x) - 1.0, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_am_pm_table_keeps_its_sign_and_size(sign):
    drive = np.concatenate([[model.REFERENCE_DBM], -5.0 + LADDER_DB])
    phase = sign * np.array([0.0, 0.2, 0.4, 0.7, -1.1, 0.5, 6.7])
    table = model.fit_am_pm(drive, phase + 30.0)
    assert np.rad2deg(table(np.sqrt(model.watts(drive)))) == pytest.approx(phase, abs=1e-9)
    # halfway between two steps in dB, and held past the last one
    assert np.rad2deg(table(np.sqrt(model.watts(-1.5)))) == pytest.approx(sign * 3.6, abs=1e-9)
    assert np.rad2deg(table(np.sqrt(model.watts(10.0)))) == pytest.approx(sign * 6.7, abs=1e-9)
    assert table(0.0) == pytest.approx(0.0)


def test_supply_current_fit_and_dc_power():
    am_am = model.AmAm(GAIN_DB, 0.12, 2.0, 0.0, 1.0)
    drive = np.concatenate([[model.REFERENCE_DBM], -5.0 + LADDER_DB])
    a_out = am_am(np.sqrt(model.watts(drive)))
    current = 6e-3 + 0.05 * a_out + 0.2 * a_out ** 2
    supply = model.fit_supply(am_am, 6e-3, drive, current)
    assert (supply.k1, supply.k2) == pytest.approx((0.05, 0.2), rel=1e-6)
    code = model.CodeModel("111", am_am, FLAT, supply, 1.8)
    assert code.dc_power_w(-100.0) == pytest.approx(1.8 * 6e-3, rel=1e-4)


def test_apply_scales_and_turns_the_envelope():
    am_am = model.AmAm(GAIN_DB, 0.12, 2.0, 0.0, 1.0)
    am_pm = model.AmPm([-30.0, -10.0, 0.0], [0.0, 0.0, 10.0])
    code = model.CodeModel("111", am_am, am_pm, model.Supply(1e-3, 0, 0), 1.8)
    small = np.sqrt(model.watts(-50.0)) * np.exp(1j * 0.5)
    out = code.apply(np.array([small]))[0]
    assert 20 * np.log10(abs(out) / abs(small)) == pytest.approx(GAIN_DB, abs=0.01)
    large = np.sqrt(model.watts(-5.0))
    turned = code.apply(np.array([large]))[0]
    assert np.rad2deg(np.angle(turned)) == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("drive, output", [
    ([-30, -15, -12, -9, -6, -3, 0], [-14, 1, 4, 7, np.nan, 12, 13]),
    ([-30, -15, -12, -9], [-14, 1, 4, 7]),
    ([-30, -15, -9, -12, -6, -3, 0], [-14, 1, 7, 4, 10, 12, 13]),
    ([-30, -15, -12, -9, -6, -3, 0], [-14, 1, 4, 7, 10, 12]),
])
def test_fit_refuses_a_garbled_ladder(drive, output):
    with pytest.raises(MeasureError):
        model.fit_am_am(GAIN_DB, drive, output)


def test_model_without_compression_fails():
    linear = model.AmAm(GAIN_DB, 1e3, 2.0, 0.0, 1.0)
    code = model.CodeModel("111", linear, FLAT, model.Supply(1e-3, 0, 0), 1.8)
    with pytest.raises(MeasureError):
        code.p1db()
