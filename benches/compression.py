#!/usr/bin/env python3
"""Compression, efficiency and DC power at P1dB"""
import os
import sys
from pathlib import Path

import numpy as np

from lograd import measure

FREQ = 2.44e9
COARSE_STOPS = (80, 104, 128, 152, 176)
FINE_CYCLES = 8
FINE_STEPS = 180
WINDOW_CYCLES = 6
RADIATION_OHM = 50.0
SOURCE_OHM = 50.0
BIAS_ON_V = 0.3
REFERENCE_DBM = -30.0
SECOND_REFERENCE_DBM = -35.0
COLUMNS = ["vout", "vsource", "isupply", "vsupply", "vbias", "drain_p", "drain_n", "midp", "cascode_gate", "level"]


def step_figures(trace):
    """Available input power, output power, DC power, mean gate bias, harmonics and device extremes of every drive step"""
    time = trace["time"]
    stops = [cycles / FREQ for cycles in COARSE_STOPS]
    stops += [(COARSE_STOPS[-1] + FINE_CYCLES * step) / FREQ for step in range(1, FINE_STEPS + 1)]
    if time[-1] < stops[-1] * (1 - 1e-9):
        raise measure.MeasureError(f"the run ends at {time[-1]:.4g} s, before the last drive step at {stops[-1]:.4g} s")
    rows = []
    for step, stop in enumerate(stops):
        start = stop - WINDOW_CYCLES / FREQ
        source = measure.tone_amplitude(time, trace["vsource"], FREQ, WINDOW_CYCLES, stop)
        output = measure.tone_power(time, trace["vout"], FREQ, RADIATION_OHM, WINDOW_CYCLES, stop)
        current = measure.mean_over(time, trace["isupply"], start, stop)
        supply = measure.mean_over(time, trace["vsupply"], start, stop)
        vbias = measure.mean_over(time, trace["vbias"], start, stop)
        window = (time >= start) & (time <= stop)
        if not np.any(window):
            raise measure.MeasureError(f"no trace point in drive step {step}")
        drain = max(trace["drain_p"][window].max(), trace["drain_n"][window].max())
        midp = trace["midp"][window].min()
        cascode_gate = trace["cascode_gate"][window].min()
        level = measure.mean_over(time, trace["level"], start, stop)
        _, lines = measure.spectrum(time, trace["vout"], FREQ, WINDOW_CYCLES, stop)
        second, third = (20 * np.log10(lines[n * WINDOW_CYCLES] / lines[WINDOW_CYCLES]) for n in (2, 3))
        rows.append((measure.available_power(source, SOURCE_OHM), output, current * supply, vbias, second, third,
                     drain, midp, cascode_gate, level))
    return np.array(rows)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    trace = measure.read_columns(run / "compression.dat", COLUMNS)
    # gain of every step, refusing a run whose bias is off at any step
    rows = step_figures(trace)
    vbias = float(np.min(rows[:, 3]))
    if vbias < BIAS_ON_V:
        raise measure.MeasureError(f"the bias is off (mean vbias {vbias:.3f} V in one step)")
    input_dbm = measure.dbm(rows[:, 0])
    output_dbm = measure.dbm(rows[:, 1])
    gain = output_dbm - input_dbm
    for drive, out, dc in zip(input_dbm, output_dbm, rows[:, 2]):
        print(f"compression: pin {drive:7.2f} dBm  pout {out:7.2f} dBm  gain {out - drive:6.2f} dB  pdc {dc * 1e3:6.2f} mW")

    # reference gain at -30 dBm, and at -35 dBm as a check
    def reference(level):
        index = int(np.argmin(np.abs(input_dbm - level)))
        if abs(input_dbm[index] - level) > 0.1:
            raise measure.MeasureError(f"no drive step at {level} dBm")
        return gain[index]

    reference_gain = reference(REFERENCE_DBM)
    measure.check_sweep(input_dbm, output_dbm, reference_gain)
    output_p1db, input_p1db = measure.p1db(input_dbm, output_dbm, reference_gain)
    second_p1db, _ = measure.p1db(input_dbm, output_dbm, reference(SECOND_REFERENCE_DBM))

    # efficiency and DC power at the P1dB drive
    pdc = float(np.interp(input_p1db, input_dbm, rows[:, 2]))
    pin_w = 1e-3 * 10 ** (input_p1db / 10)
    pout_w = 1e-3 * 10 ** (output_p1db / 10)
    print(f"reference_gain_db = {reference_gain:.3f}")
    print(f"input_p1db_dbm = {input_p1db:.3f}")
    print(f"p1db_dbm = {output_p1db:.3f}")
    print(f"pae_pct = {measure.pae(pout_w, pin_w, pdc):.2f}")
    print(f"pdc_mw = {pdc * 1e3:.3f}")
    print(f"h2_dbc = {float(np.interp(input_p1db, input_dbm, rows[:, 4])):.2f}")
    print(f"h3_dbc = {float(np.interp(input_p1db, input_dbm, rows[:, 5])):.2f}")

    # device extremes in the drive step nearest P1dB
    nearest = int(np.argmin(np.abs(input_dbm - input_p1db)))
    print(f"p1db_drain_peak_v = {rows[nearest, 6]:.3f}")
    print(f"p1db_midp_trough_v = {rows[nearest, 7]:.3f}")
    print(f"p1db_cascode_gate_low_v = {rows[nearest, 8]:.3f}")
    print(f"vcas_v = {rows[nearest, 9]:.3f}")
    print(f"gain_expansion_db = {measure.gain_expansion(input_dbm, output_dbm, reference_gain):.3f}")
    print(f"p1db_reference_shift_db = {abs(second_p1db - output_p1db):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"compression: {error}")
