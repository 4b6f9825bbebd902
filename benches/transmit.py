#!/usr/bin/env python3
"""Transmit gain and spurs"""
import os
import sys
from pathlib import Path

from lograd import measure

FREQ = 2.44e9
CYCLES = 160
RADIATION_OHM = 50.0
SOURCE_OHM = 50.0
BIAS_ON_V = 0.3


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    trace = measure.read_columns(run / "transmit.dat", ["vout", "vsource", "vdrain", "vcommon", "vbias"])
    time = trace["time"]

    # refuse a run whose bias never started
    vbias = measure.mean_over(time, trace["vbias"], time[-1] - CYCLES / FREQ, time[-1])
    print(f"transmit: mean vbias {vbias:.4f} V over the last {CYCLES} cycles")
    if vbias < BIAS_ON_V:
        raise measure.MeasureError(f"the bias is off (vbias {vbias:.3f} V), so the gain means nothing")

    # gain from available power to the radiation resistance
    output_w = measure.tone_power(time, trace["vout"], FREQ, RADIATION_OHM, CYCLES)
    source_amplitude = measure.tone_amplitude(time, trace["vsource"], FREQ, CYCLES)
    input_w = measure.available_power(source_amplitude, SOURCE_OHM)
    print(f"pout_dbm = {measure.dbm(output_w):.3f}")
    print(f"gain_db = {measure.dbm(output_w) - measure.dbm(input_w):.3f}")

    # non-harmonic lines at the antenna and in the drains' common mode
    print(f"spur_dbc = {measure.largest_spur_dbc(time, trace['vout'], FREQ, CYCLES):.2f}")
    drain = measure.tone_amplitude(time, trace["vdrain"], FREQ, CYCLES)
    common = measure.largest_spur_dbc(time, trace["vcommon"], FREQ, CYCLES, reference=drain)
    print(f"drain_cm_spur_dbc = {common:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"transmit: {error}")
