#!/usr/bin/env python3
"""Lograd model bench"""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from lograd import measure, model, oqpsk, sparams

ROOT = Path(__file__).resolve().parent.parent
FREQ = 2.44e9
DWELL_CYCLES = 12
WINDOW_CYCLES = 6
EDGE_S = 50e-12
TIME_STEP_S = 5e-12
SOURCE_OHM = 50.0
RADIATION_OHM = 50.0
BIAS_ON_V = 0.3
CODES = [f"{code:03b}" for code in range(1, 8)]
LADDER_DB = [-10.0, -7.0, -4.0, -1.0, 2.0, 5.0]
FINE_STEP_DB = 0.25
# output powers that the fine sweep spans, from the drive that reaches them at the small-signal gain less 1 dB
FINE_OUTPUT_DBM = (5.0, 12.5)
RECORD_CHIPS = 4096
RECORD_SEED = 2450


class BenchError(RuntimeError):
    """A simulation or a fit that gives no figure"""


def deck(template, replacements):
    """Kit, cells, lograd_pa and board in front of a deck of benches/, under its title line"""
    title, body = (ROOT / "benches" / template).read_text().split("\n", 1)
    # the deck's own includes would bring back the schematic of the core
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    for key, value in replacements.items():
        body = body.replace(f"@{key}@", value)
    if "@" in body:
        raise BenchError(f"{template}: a placeholder is left unfilled")

    # lograd_pa without its includes, so that the cells come from sign-off's netlist alone
    top = [line for line in (ROOT / "cells" / "lograd_pa.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    return "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      *top,
                      f".include {ROOT / 'benches' / 'board.spice'}",
                      body])


def simulate(run, name, text, outputs):
    """Run one deck in ngspice and check that it wrote its outputs"""
    (run / f"{name}.sp").write_text(text)
    print(f"model: simulating {name}", flush=True)
    with open(run / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (run / f"{name}.log").read_text().splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {' / '.join(errors[:3])}")
    for output in outputs:
        if not (run / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output}")


def code_lines(code):
    return [f"alterparam b2 = {code[0]}", f"alterparam b1 = {code[1]}", f"alterparam b0 = {code[2]}", "reset"]


def small_signal(run):
    """Differential gain from rf_p, rf_n to the antenna at 2.44 GHz, every active code, from the sparam deck"""
    simulate(run, "small", deck("sparam.sp", {}), [f"sparam_{code}.txt" for code in CODES])
    gains = {}
    for code in CODES:
        freq, s = sparams.read_wrdata(run / f"sparam_{code}.txt")
        differential = sparams.two_port(sparams.mixed_mode(sparams.network(freq, s, name=code)), "d")
        gains[code] = float(sparams.db(sparams.at_frequency(freq, differential[:, 1, 0], FREQ)))
    return gains


def envelope_points(levels):
    """PWL of the peak drive a side: one level a step, None for no drive"""
    dwell = DWELL_CYCLES / FREQ
    points = []
    for step, level in enumerate(levels):
        # 0.1 V a side is -10 dBm available from the 50 ohm pair, so v = 10 sqrt(P)
        volts = 0.0 if level is None else 10 * np.sqrt(model.watts(level))
        points += [(step * dwell + (EDGE_S if step else 0.0), volts), ((step + 1) * dwell, volts)]
    return " ".join(f"{time:.6e} {volts:.6e}" for time, volts in points)


def drive(run, name, offsets, levels, first_scaled):
    """Stepped drive of each code, with the steps from first_scaled on moved by the code's offset in dB"""
    # run a few steps past the last window so that rounding cannot cut it short
    stop = len(levels) * DWELL_CYCLES / FREQ + 4 * TIME_STEP_S
    lines = []
    for code, offset in offsets.items():
        lines += [f"alterparam ladder_gain = {10 ** (offset / 20):.6f}"]
        lines += code_lines(code)
        lines += [f"tran {TIME_STEP_S:g} {stop:.6e} 0 {TIME_STEP_S:g}",
                  "let vout = v(xantenna.rad) - v(xantenna.board_rtn)",
                  "let vsource = v(xsource.src_p) - v(xsource.src_n)",
                  "let isupply = -i(v.xsupply.vsupply)",
                  "let vsupply = v(xsupply.vdd_board)",
                  "let vbias = v(xpa.vbias)",
                  f"wrdata {name}_{code}.dat vout vsource isupply vsupply vbias"]
    fixed = [level if step < first_scaled else None for step, level in enumerate(levels)]
    scaled = [level if step >= first_scaled else None for step, level in enumerate(levels)]
    text = deck("model_drive.sp", {"FIXED": envelope_points(fixed), "STEPPED": envelope_points(scaled),
                                   "RUNS": "\n".join(lines)})
    simulate(run, name, text, [f"{name}_{code}.dat" for code in offsets])
    return {code: measure.read_columns(run / f"{name}_{code}.dat", ["vout", "vsource", "isupply", "vsupply", "vbias"])
            for code in offsets}


def steps(trace, levels):
    """Available input power, output power, phase, supply current and bias of every step"""
    time = trace["time"]
    dwell = DWELL_CYCLES / FREQ
    rows = []
    for step, level in enumerate(levels):
        stop = (step + 1) * dwell
        start = stop - WINDOW_CYCLES / FREQ
        vbias = measure.mean_over(time, trace["vbias"], start, stop)
        if vbias < BIAS_ON_V:
            raise BenchError(f"the bias is off in step {step} (vbias {vbias:.3f} V)")
        current = measure.mean_over(time, trace["isupply"], start, stop)
        if level is None:
            rows.append((np.nan, np.nan, np.nan, current))
            continue
        source = measure.tone_phasor(time, trace["vsource"], FREQ, WINDOW_CYCLES, stop)
        output = measure.tone_phasor(time, trace["vout"], FREQ, WINDOW_CYCLES, stop)
        rows.append((measure.available_power(abs(source), SOURCE_OHM), abs(output) ** 2 / (2 * RADIATION_OHM),
                     np.angle(output / source), current))
    return np.array(rows)


def fine_sweep(run, gain_db):
    """Transistors' own P1dB of code 111 from a sweep in 0.25 dB steps, against the gain at -30 dBm"""
    first = FINE_OUTPUT_DBM[0] + 1 - gain_db
    count = int(round((FINE_OUTPUT_DBM[1] - FINE_OUTPUT_DBM[0]) / FINE_STEP_DB)) + 1
    levels = [model.REFERENCE_DBM] * 3 + list(first + FINE_STEP_DB * np.arange(count))
    rows = steps(drive(run, "fine", {"111": 0.0}, levels, 3)["111"], levels)
    input_dbm = measure.dbm(rows[:, 0])
    output_dbm = measure.dbm(rows[:, 1])
    reference = output_dbm[2] - input_dbm[2]
    try:
        output_p1db, input_p1db = measure.p1db(input_dbm[3:], output_dbm[3:], reference)
    except measure.MeasureError as error:
        raise BenchError(f"fine sweep from {input_dbm[3]:.2f} to {input_dbm[-1]:.2f} dBm: {error}") from error
    return output_p1db, input_p1db


def ladder(run, vdd, gains, centre_dbm):
    """Model of every code from its ladder around the expected input P1dB.

    The ladder of code 111 is centred on the transistors' own input P1dB. A
    lower code has less drain swing and compresses at its gates, later: at tt
    its input P1dB lies higher by 0.4 to 0.85 times the gain that it lacks, so
    its ladder moves up by half that gain.
    """
    levels = [None, model.REFERENCE_DBM, model.REFERENCE_DBM] + [centre_dbm + offset for offset in LADDER_DB]
    offsets = {code: 0.5 * (gains["111"] - gains[code]) for code in CODES}
    traces = drive(run, "ladder", offsets, levels, 3)
    models, fits = {}, {}
    for code in CODES:
        rows = steps(traces[code], levels)
        fitted = rows[2:]
        input_dbm = measure.dbm(fitted[:, 0])
        output_dbm = measure.dbm(fitted[:, 1])
        phase_deg = np.rad2deg(np.unwrap(fitted[:, 2] - fitted[0, 2]))
        models[code], am_am_error = model.fit_code(
            code, gains[code], rows[0, 3], vdd, input_dbm, output_dbm, phase_deg, fitted[:, 3])
        fits[code] = {"input_dbm": input_dbm.tolist(), "output_dbm": output_dbm.tolist(),
                      "phase_deg": phase_deg.tolist(), "current_ma": (1e3 * fitted[:, 3]).tolist(),
                      "am_am_error_db": am_am_error}
    return models, fits


def smallest_step_db(gains):
    """Smallest rise of the gain from one code to the next"""
    return min(gains[b] - gains[a] for a, b in zip(CODES, CODES[1:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gains-only", action="store_true",
                        help="stop after the model's small-signal gain of every code")
    options = parser.parse_args()
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # small-signal gain of every code, which the model takes as its gain g
    gains = small_signal(run)
    if options.gains_only:
        for code in CODES:
            print(f"code {code}: gain {gains[code]:6.2f} dB")
        print(f"gain_step_db = {smallest_step_db(gains):.3f}")
        return

    # the transistors' P1dB of code 111
    transistor_p1db, transistor_input_p1db = fine_sweep(run, gains["111"])
    print(f"model: transistors give {transistor_p1db:.3f} dBm at {transistor_input_p1db:.3f} dBm input", flush=True)

    # fit every code on a ladder 10 dB under to 5 dB over that drive, 1 dB off the nearest step
    models, fits = ladder(run, vdd, gains, transistor_input_p1db)
    for code in CODES:
        code_model = models[code]
        try:
            output_p1db, input_p1db = code_model.p1db()
            compression = f"P1dB {output_p1db:6.2f} dBm at {input_p1db:6.2f} dBm"
        except measure.MeasureError:
            compression = "no P1dB below 20 dBm input"
        print(f"code {code}: gain {gains[code]:6.2f} dB, quiescent {1e3 * code_model.supply.quiescent_a:5.2f} mA, "
              f"{compression}, AM-AM fit {fits[code]['am_am_error_db']:.3f} dB rms")

    # model against transistors at code 111
    top = models["111"]
    output_p1db, input_p1db = top.p1db()
    fit_drives = np.array(fits["111"]["input_dbm"][1:])
    print(f"p1db_dbm = {output_p1db:.3f}")
    print(f"transistor_p1db_dbm = {transistor_p1db:.3f}")
    print(f"fit_distance_db = {np.min(np.abs(fit_drives - transistor_input_p1db)):.3f}")
    print(f"p1db_error_db = {abs(output_p1db - transistor_p1db):.3f}")
    print(f"gain_expansion_db = {np.max(top.gain_db(np.arange(-30, input_p1db, 0.05))) - top.gain_db(-30.0):.3f}")
    print(f"am_pm_deg = {np.rad2deg(top.am_pm(np.sqrt(model.watts(input_p1db)))):.3f}")
    print(f"pdc_mw = {1e3 * float(top.dc_power_w(input_p1db)):.3f}")
    print(f"pae_pct = {float(top.pae_pct(input_p1db)):.2f}")
    for code in CODES:
        print(f"quiescent_ma = {1e3 * models[code].supply.quiescent_a:.3f}")
    print(f"gain_step_db = {smallest_step_db(gains):.3f}")

    # O-QPSK record at the model's input P1dB, before and after the amplifier
    record = oqpsk.record(RECORD_CHIPS, RECORD_SEED) * np.sqrt(model.watts(input_p1db))
    amplified = top.apply(record)
    print(f"mask_margin_input_db = {oqpsk.mask_margin_db(record):.3f}")
    print(f"mask_margin_db = {oqpsk.mask_margin_db(amplified):.3f}")

    # parameters and spectra for the datasheet
    freq, before = oqpsk.band_power(record)
    _, after = oqpsk.band_power(amplified)
    np.savez_compressed(run / "model_spectrum.npz", freq=freq, before=before, after=after)
    summary = {code: {"gain_db": gains[code], "am_am": vars(models[code].am_am), "am_pm": vars(models[code].am_pm),
                      "supply": vars(models[code].supply), "ladder": fits[code]} for code in CODES}
    summary["transistor_p1db_dbm"] = transistor_p1db
    (run / "model.json").write_text(json.dumps(summary, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, ValueError, FileNotFoundError) as error:
        sys.exit(f"model: {error}")
