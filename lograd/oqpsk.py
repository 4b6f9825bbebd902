"""Half-sine O-QPSK record and its spectral mask"""
import numpy as np
from scipy import signal

from lograd.measure import MeasureError

CHIP_RATE = 2e6
SAMPLES_PER_CHIP = 32
SAMPLE_RATE = CHIP_RATE * SAMPLES_PER_CHIP
FILTER_ORDER = 3
FILTER_CUTOFF = 2e6
RESOLUTION_BW = 100e3
REFERENCE_SPAN = 1e6
MASK_OFFSET = 3.5e6
MASK_RELATIVE_DB = -20.0


def record(chips, seed, filtered=True):
    """Complex baseband envelope of random chips, scaled to a mean power of 1.

    Even chips go to I and odd chips to Q, each as a half-sine pulse two chips
    long, so Q lags I by one chip and the envelope is constant. The filtered
    record passes a Butterworth low-pass on I and Q, as a DAC path would, and
    its first 16 chips, where the filter starts up, are dropped.
    """
    if chips < 64 or chips % 2:
        raise MeasureError("the record needs an even number of chips, 64 or more")
    bits = 2 * np.random.default_rng(seed).integers(0, 2, chips) - 1
    pulse = np.sin(np.pi * np.arange(2 * SAMPLES_PER_CHIP) / (2 * SAMPLES_PER_CHIP))
    length = (chips + 2) * SAMPLES_PER_CHIP
    in_phase = np.zeros(length)
    quadrature = np.zeros(length)
    for index, bit in enumerate(bits):
        start = index * SAMPLES_PER_CHIP
        rail = in_phase if index % 2 == 0 else quadrature
        rail[start:start + 2 * SAMPLES_PER_CHIP] += bit * pulse
    envelope = (in_phase + 1j * quadrature)[SAMPLES_PER_CHIP:chips * SAMPLES_PER_CHIP]
    if filtered:
        numerator, denominator = signal.butter(FILTER_ORDER, FILTER_CUTOFF, fs=SAMPLE_RATE)
        envelope = signal.lfilter(numerator, denominator, envelope)[16 * SAMPLES_PER_CHIP:]
    return envelope / np.sqrt(np.mean(np.abs(envelope) ** 2))


def band_power(envelope, sample_rate=SAMPLE_RATE, resolution_bw=RESOLUTION_BW):
    """Power in a band of resolution_bw centred on each frequency of a Welch spectrum.

    The Welch bins are a tenth of the resolution bandwidth wide, and ten
    neighbouring bins are summed, which is a 100 kHz filter with square sides.
    """
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.ndim != 1 or not np.all(np.isfinite(envelope)):
        raise MeasureError("the envelope must be one finite complex record")
    segment = int(round(10 * sample_rate / resolution_bw))
    if envelope.size < 4 * segment:
        raise MeasureError(f"the record holds {envelope.size} samples, fewer than four Welch segments")
    freq, density = signal.welch(envelope, fs=sample_rate, window="hann", nperseg=segment,
                                 return_onesided=False, detrend=False, scaling="density")
    order = np.argsort(freq)
    freq, density = freq[order], density[order]
    bins = density * sample_rate / segment
    power = np.convolve(bins, np.ones(10), mode="same")
    return freq, power


def mask_margin_db(envelope, sample_rate=SAMPLE_RATE):
    """Margin to the relative limit of -20 dB beyond 3.5 MHz offset.

    The reference is the highest band power within 1 MHz of the carrier.
    A positive margin means that the spectrum lies under the mask.
    """
    freq, power = band_power(envelope, sample_rate)
    near = np.abs(freq) <= REFERENCE_SPAN
    far = np.abs(freq) > MASK_OFFSET
    if not np.any(far):
        raise MeasureError("the record's sample rate does not reach the mask offset")
    reference = float(np.max(power[near]))
    worst = float(np.max(power[far]))
    if reference <= 0:
        raise MeasureError("the record has no power near the carrier")
    return MASK_RELATIVE_DB - 10 * np.log10(max(worst, reference * 1e-30) / reference)
