#!/usr/bin/env python3
"""Compression, efficiency and DC power at P1dB"""
import os
import sys
from pathlib import Path

import numpy as np

from lograd import measure

FREQ = 2.44e9
DWELL_CYCLES = 12
LEAD_STEPS = 3
WINDOW_CYCLES = 6
RADIATION_OHM = 50.0
SOURCE_OHM = 50.0
BIAS_ON_V = 0.3
REFERENCE_DBM = -30.0
SECOND_REFERENCE_DBM = -35.0


def step_figures(trace):
    """Available input power, output power, DC power, mean gate bias and harmonics of every drive step"""
    time = trace["time"]
    dwell = DWELL_CYCLES / FREQ
    steps = int(np.floor(time[-1] / dwell + 1e-9)) - LEAD_STEPS
    if steps < 10:
        raise measure.MeasureError(f"the run holds only {steps} drive steps")
    rows = []
    for step in range(steps):
        stop = (step + LEAD_STEPS + 1) * dwell
        start = stop - WINDOW_CYCLES / FREQ
        source = measure.tone_amplitude(time, trace["vsource"], FREQ, WINDOW_CYCLES, stop)
        output = measure.tone_power(time, trace["vout"], FREQ, RADIATION_OHM, WINDOW_CYCLES, stop)
        current = measure.mean_over(time, trace["isupply"], start, stop)
        supply = measure.mean_over(time, trace["vsupply"], start, stop)
        vbias = measure.mean_over(time, trace["vbias"], start, stop)
        _, lines = measure.spectrum(time, trace["vout"], FREQ, WINDOW_CYCLES, stop)
        second, third = (20 * np.log10(lines[n * WINDOW_CYCLES] / lines[WINDOW_CYCLES]) for n in (2, 3))
        rows.append((measure.available_power(source, SOURCE_OHM), output, current * supply, vbias, second, third))
    return np.array(rows)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    trace = measure.read_columns(run / "compression.dat", ["vout", "vsource", "isupply", "vsupply", "vbias"])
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
    print(f"gain_expansion_db = {measure.gain_expansion(input_dbm, output_dbm, reference_gain):.3f}")
    print(f"p1db_reference_shift_db = {abs(second_p1db - output_p1db):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"compression: {error}")
