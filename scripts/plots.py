#!/usr/bin/env python3
"""Datasheet plots from the sign-off runs of make plots"""
import csv
import importlib.util
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lograd import measure, oqpsk, sparams  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RF_RUNS = ROOT / "build" / "plots" / "rf" / "spec"
BIAS_RUNS = ROOT / "build" / "plots" / "bias" / "spec"
OUT = ROOT / "doc"
CORNERS = {"tt": "tt, 1.8 V, 27 C", "ff_cold": "ff_cold, 1.98 V, -40 C"}
SOURCE = "extracted core, signoff sim"


def load_post(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def save(figure, name):
    figure.tight_layout()
    target = OUT / name
    figure.savefig(target)
    plt.close(figure)
    print(f"plots: wrote {target.relative_to(ROOT)}")


def compression_plot():
    post = load_post("compression")
    figure, (gain_axis, power_axis) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=80)
    for corner, style in zip(CORNERS, ("-", "--")):
        trace = measure.read_columns(RF_RUNS / "compression" / corner / "compression.dat", post.COLUMNS)
        rows = post.step_figures(trace)
        drive = measure.dbm(rows[:, 0])
        output = measure.dbm(rows[:, 1])
        efficiency = 100 * (rows[:, 1] - rows[:, 0]) / rows[:, 2]
        gain_axis.plot(drive, output - drive, style, color="tab:blue", label=CORNERS[corner])
        power_axis.plot(drive, output, style, color="tab:red", label=f"output power, {corner}")
        power_axis.plot(drive, efficiency, style, color="tab:green", label=f"PAE, {corner}")
    gain_axis.set_xlabel("available input power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(fontsize=7)
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.set_ylabel("output power (dBm), PAE (%)")
    power_axis.legend(fontsize=7)
    for axis in (gain_axis, power_axis):
        axis.grid(alpha=0.3)
    gain_axis.set_title(f"Code 111 at 2.44 GHz ({SOURCE})", fontsize=9)
    save(figure, "compression.png")


def mixed_networks(corner):
    for code in sparams.CODES:
        freq, matrix = sparams.read_wrdata(RF_RUNS / "sparam" / corner / f"sparam_{code}.txt")
        yield code, freq, sparams.mixed_mode(sparams.network(freq, matrix, name=code))


def gain_plot():
    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    for code, freq, mixed in mixed_networks("tt"):
        differential = sparams.two_port(mixed, "d")
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(differential[:, 1, 0])), label=code)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential gain to the antenna (dB)")
    axis.set_ylim(-40, 25)
    axis.axvline(2.44, color="grey", linewidth=0.8)
    axis.legend(title="code", fontsize=7, ncol=2)
    axis.set_title(f"Gain of every code at tt ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "gain_codes.png")


def mu_plot():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=80, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for code, freq, mixed in mixed_networks(corner):
            axis.plot(freq / 1e9, sparams.mu(sparams.two_port(mixed, "d")), label=code)
            axis.plot(freq / 1e9, sparams.mu(sparams.two_port(mixed, "c")), ":", color="grey", linewidth=0.8)
        axis.axhline(1.0, color="black", linewidth=0.8)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(CORNERS[corner], fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("mu (solid: differential, dotted: common mode)")
    axes[0].set_ylim(0.8, 4)
    axes[1].legend(title="code", fontsize=7, ncol=2)
    figure.suptitle(f"Stability factor of every code ({SOURCE})", fontsize=9)
    save(figure, "mu.png")


def overdrive_plot():
    table = BIAS_RUNS / "values.csv"
    if not table.is_file():
        raise measure.MeasureError(f"{table}: no such file, run make plots")
    points = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "overdrive":
                continue
            found = re.match(r"(\w+) temp=(\S+) vdd=(\S+)", row["where"])
            if not found:
                raise measure.MeasureError(f"{table}: unreadable place {row['where']!r}")
            corner, temp, vdd = found.group(1), float(found.group(2)), float(found.group(3))
            points.setdefault((corner, vdd), []).append((temp, float(row["value"])))
    if not points:
        raise measure.MeasureError(f"{table}: no overdrive values")
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), dpi=80, sharey=True)
    for axis, corner in zip(axes, ("ss_cold", "tt", "ff_cold")):
        for vdd in (1.62, 1.8, 1.98):
            series = sorted(points.get((corner, vdd), []))
            if series:
                axis.plot(*zip(*series), "o-", label=f"{vdd} V")
        axis.axhspan(22, 46, color="tab:green", alpha=0.1)
        axis.set_title(f"{corner[:2]} process", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("replica gate overdrive (mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Overdrive against temperature and supply, 22 to 46 mV shaded ({SOURCE})", fontsize=9)
    save(figure, "overdrive.png")


def spectrum_plot():
    spectra = np.load(RF_RUNS / "model" / "tt" / "model_spectrum.npz")
    freq = spectra["freq"]
    near = np.abs(freq) <= oqpsk.REFERENCE_SPAN
    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    for name, label in (("before", "before the amplifier"), ("after", "after the amplifier")):
        power = spectra[name]
        axis.plot(freq / 1e6, 10 * np.log10(power / np.max(power[near])), label=label)
    mask = np.where(np.abs(freq) > oqpsk.MASK_OFFSET, oqpsk.MASK_RELATIVE_DB, np.nan)
    axis.plot(freq / 1e6, mask, color="black", label="mask")
    axis.set_xlim(-10, 10)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("power in 100 kHz against the peak (dB)")
    axis.legend(fontsize=8)
    axis.set_title("O-QPSK at the input P1dB of code 111, tt (model)", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "oqpsk_spectrum.png")


def main():
    compression_plot()
    gain_plot()
    mu_plot()
    overdrive_plot()
    spectrum_plot()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
