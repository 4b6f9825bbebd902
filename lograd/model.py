"""Behavioural model of Lograd"""
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from lograd.measure import MeasureError

REFERENCE_DBM = -30.0


def watts(level_dbm):
    return 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10)


def to_dbm(power_w):
    power_w = np.asarray(power_w, dtype=float)
    if np.any(power_w <= 0) or not np.all(np.isfinite(power_w)):
        raise MeasureError("power must be positive and finite to be written in dBm")
    return 10 * np.log10(power_w / 1e-3)


@dataclass
class AmAm:
    """Rapp limiter after a gain that can expand.

    With r the input amplitude (square root of the available power) and
    u = (r / r_knee)^2, the drive reaching the limiter is

        v = g r (1 + e u / (1 + u))

    which rises by the factor 1 + e above the knee, and the output amplitude is

        A = v / (1 + (v / a_sat)^(2 p))^(1 / (2 p))
    """
    gain_db: float
    a_sat: float
    smoothness: float
    expansion: float
    r_knee: float

    def __call__(self, r):
        r = np.asarray(r, dtype=float)
        g = 10 ** (self.gain_db / 20)
        u = (r / self.r_knee) ** 2
        v = g * r * (1 + self.expansion * u / (1 + u))
        p = self.smoothness
        return v / (1 + (v / self.a_sat) ** (2 * p)) ** (1 / (2 * p))


@dataclass
class AmPm:
    """Phase shift read from the ladder, linear in dB of drive between its points and held beyond them.

    A table follows the small dip before saturation that the cascode shows,
    which no two- or three-parameter law fitted here without running to its bounds.
    """
    drive_dbm: list
    phase_deg: list

    def __call__(self, r):
        power = np.maximum(np.asarray(r, dtype=float) ** 2, 1e-30)
        return np.deg2rad(np.interp(10 * np.log10(power / 1e-3), self.drive_dbm, self.phase_deg))


@dataclass
class Supply:
    """Supply current against the output amplitude A: i = i_q + k1 A + k2 A^2"""
    quiescent_a: float
    k1: float
    k2: float

    def __call__(self, a_out):
        a_out = np.asarray(a_out, dtype=float)
        return self.quiescent_a + self.k1 * a_out + self.k2 * a_out ** 2


@dataclass
class CodeModel:
    """Model of one power code"""
    code: str
    am_am: AmAm
    am_pm: AmPm
    supply: Supply
    vdd: float

    def output_dbm(self, input_dbm):
        return to_dbm(self.am_am(np.sqrt(watts(input_dbm))) ** 2)

    def gain_db(self, input_dbm):
        return self.output_dbm(input_dbm) - np.asarray(input_dbm, dtype=float)

    def dc_power_w(self, input_dbm):
        return self.vdd * self.supply(self.am_am(np.sqrt(watts(input_dbm))))

    def p1db(self, highest_dbm=20.0, step_db=0.01):
        """Output and input P1dB against the model's own gain at -30 dBm"""
        drive = np.arange(REFERENCE_DBM, highest_dbm + step_db / 2, step_db)
        gain = self.gain_db(drive)
        threshold = gain[0] - 1.0
        below = np.nonzero(gain <= threshold)[0]
        if below.size == 0:
            raise MeasureError(f"code {self.code}: the model does not compress by 1 dB below {highest_dbm} dBm")
        first = below[0]
        fraction = (gain[first - 1] - threshold) / (gain[first - 1] - gain[first])
        input_at = drive[first - 1] + fraction * step_db
        return input_at + threshold, input_at

    def pae_pct(self, input_dbm):
        gained = watts(self.output_dbm(input_dbm)) - watts(input_dbm)
        return 100 * gained / self.dc_power_w(input_dbm)

    def apply(self, envelope):
        """Complex output envelope (square root of watts) of a complex input envelope"""
        envelope = np.asarray(envelope, dtype=complex)
        r = np.abs(envelope)
        return self.am_am(r) * np.exp(1j * (np.angle(envelope) + self.am_pm(r)))


def _checked(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be a list of finite numbers")
    if size is not None and values.size != size:
        raise MeasureError(f"{name} holds {values.size} values, expected {size}")
    return values


def fit_am_am(gain_db, input_dbm, output_dbm):
    """Fit the limiter and expansion to the reference drive and a ladder, holding the small-signal gain.

    The fit minimises the output error in dB at every ladder point. It starts
    from several smoothness values and expansions and keeps the best, because
    the error surface has a shallow valley along which e and r_knee trade.
    """
    input_dbm = _checked("input_dbm", input_dbm)
    output_dbm = _checked("output_dbm", output_dbm, input_dbm.size)
    if input_dbm.size < 5:
        raise MeasureError(f"the ladder holds {input_dbm.size} drive levels, five or more are needed")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("the ladder's drive must rise")
    if not np.isfinite(gain_db):
        raise MeasureError("the small-signal gain is not finite")
    r = np.sqrt(watts(input_dbm))
    g = 10 ** (gain_db / 20)
    linear = g * r

    # Keep the knee no lower than 6 dB under the first drive (the -30 dBm
    # reference), so that the expansion cannot move the small-signal gain.
    knee_low = np.log(r[0] / 2)
    knee_high = np.log(r[-1] * 4)

    def unpack(x):
        return AmAm(gain_db, float(np.exp(x[0])), float(np.exp(x[1])), float(x[2]), float(np.exp(x[3])))

    def residual(x):
        return to_dbm(unpack(x)(r) ** 2) - output_dbm

    saturated = float(np.max(np.sqrt(watts(output_dbm))))
    best = None
    for smoothness in (0.7, 1.5, 3.0, 6.0):
        for expansion in (0.0, 0.3, 1.0):
            for knee in (r[0], r[r.size // 2]):
                start = [np.log(saturated * 1.2), np.log(smoothness), expansion, np.log(knee)]
                start[3] = float(np.clip(start[3], knee_low + 1e-6, knee_high - 1e-6))
                try:
                    result = optimize.least_squares(
                        residual, start, method="trf",
                        bounds=([np.log(saturated * 0.3), np.log(0.3), -0.5, knee_low],
                                [np.log(linear[-1] * 4), np.log(20.0), 10.0, knee_high]))
                except ValueError:
                    continue
                if best is None or result.cost < best.cost:
                    best = result
    if best is None or not best.success and best.cost > 1e-2:
        raise MeasureError("the AM-AM fit did not converge")
    return unpack(best.x), float(np.sqrt(2 * best.cost / r.size))


def fit_am_pm(input_dbm, phase_deg):
    """AM-PM table of the ladder, from its phase shift against the first drive"""
    input_dbm = _checked("input_dbm", input_dbm)
    phase_deg = _checked("phase_deg", phase_deg, input_dbm.size)
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("the ladder's drive must rise")
    return AmPm(input_dbm.tolist(), (phase_deg - phase_deg[0]).tolist())


def fit_supply(am_am, quiescent_a, input_dbm, current_a):
    """Fit the rise of the supply current with output amplitude, holding the quiescent current"""
    input_dbm = _checked("input_dbm", input_dbm)
    current_a = _checked("current_a", current_a, input_dbm.size)
    if not quiescent_a > 0:
        raise MeasureError("the quiescent current must be positive")
    a_out = am_am(np.sqrt(watts(input_dbm)))
    basis = np.column_stack([a_out, a_out ** 2])
    (k1, k2), *_ = np.linalg.lstsq(basis, current_a - quiescent_a, rcond=None)
    return Supply(float(quiescent_a), float(k1), float(k2))


def fit_code(code, gain_db, quiescent_a, vdd, input_dbm, output_dbm, phase_deg, current_a):
    """Model of one code from its small-signal gain, quiescent current and drive ladder"""
    am_am, am_am_error = fit_am_am(gain_db, input_dbm, output_dbm)
    am_pm = fit_am_pm(input_dbm, phase_deg)
    supply = fit_supply(am_am, quiescent_a, input_dbm, current_a)
    return CodeModel(code, am_am, am_pm, supply, vdd), am_am_error
