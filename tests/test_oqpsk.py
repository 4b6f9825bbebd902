"""Tests of the O-QPSK record and the mask margin"""
import numpy as np
import pytest

from lograd import oqpsk
from lograd.measure import MeasureError

CHIPS = 4096
SEED = 1


def hard_limiter(envelope):
    return envelope / np.abs(envelope)


def test_unfiltered_record_has_a_constant_envelope():
    envelope = oqpsk.record(CHIPS, SEED, filtered=False)
    assert np.abs(envelope) == pytest.approx(1.0, abs=1e-9)


def test_filtered_record_has_unit_mean_power_and_ripple():
    envelope = oqpsk.record(CHIPS, SEED)
    assert np.mean(np.abs(envelope) ** 2) == pytest.approx(1.0, rel=1e-9)
    ripple = np.abs(envelope)
    assert 0.02 < ripple.max() - ripple.min() < 0.2


def test_limiter_moves_the_margin_only_on_the_filtered_record():
    # On the constant envelope a memoryless limiter only scales the record.
    plain = oqpsk.record(CHIPS, SEED, filtered=False)
    assert oqpsk.mask_margin_db(plain) - oqpsk.mask_margin_db(hard_limiter(plain)) == pytest.approx(0.0, abs=1e-6)

    # On the filtered record the limiter takes the ripple off and the skirts regrow.
    filtered = oqpsk.record(CHIPS, SEED)
    linear = oqpsk.mask_margin_db(filtered)
    limited = oqpsk.mask_margin_db(hard_limiter(filtered))
    print(f"linear {linear:.2f} dB, limiter {limited:.2f} dB")
    assert linear - limited == pytest.approx(3.39, abs=0.3)


def test_margin_of_the_unfiltered_record():
    # Half-sine O-QPSK at 2 Mchip/s has its sidelobes about 34 to 36 dB down
    # beyond 3.5 MHz, so it clears the -20 dB mask by 14 to 16 dB.
    margin = oqpsk.mask_margin_db(oqpsk.record(CHIPS, SEED, filtered=False))
    assert 14.0 < margin < 17.0


def test_band_power_of_a_known_tone():
    time = np.arange(131072) / oqpsk.SAMPLE_RATE
    power_w = 2e-3
    tone = np.sqrt(power_w) * np.exp(2j * np.pi * 1.23e6 * time)
    freq, power = oqpsk.band_power(tone)
    assert np.max(power) == pytest.approx(power_w, rel=1e-3)
    assert abs(freq[np.argmax(power)] - 1.23e6) <= 50e3
    # a tone 3 dB weaker reads 3 dB lower
    _, half = oqpsk.band_power(tone / np.sqrt(2))
    assert 10 * np.log10(np.max(power) / np.max(half)) == pytest.approx(3.0103, abs=1e-3)


def test_tone_beyond_the_offset_breaks_the_mask():
    time = np.arange(131072) / oqpsk.SAMPLE_RATE
    carrier = np.exp(2j * np.pi * 0.2e6 * time)
    spur = 0.3 * np.exp(2j * np.pi * -5.0e6 * time)
    # the spur is 20 log 0.3 = -10.5 dB against the carrier, 9.5 dB over the mask
    assert oqpsk.mask_margin_db(carrier + spur) == pytest.approx(-9.54, abs=0.05)


@pytest.mark.parametrize("envelope", [
    np.ones(100, dtype=complex),
    np.array([1.0, np.nan] * 40000, dtype=complex),
    np.ones((2, 70000), dtype=complex),
])
def test_garbled_record_fails(envelope):
    with pytest.raises(MeasureError):
        oqpsk.mask_margin_db(envelope)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        oqpsk.record(10, SEED)
