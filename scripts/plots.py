#!/usr/bin/env python3
"""Datasheet plots from the typical-corner bench runs"""
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lograd import measure, sparams  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc"
SOURCE = "schematic, signoff sim at tt"


def load_post(name):
    """Load a bench's post script as a module"""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def compression_plot():
    """Gain, output power and PAE against available input power"""
    run = RUNS / "lograd.sim.compression" / "spec" / "compression" / "tt"
    post = load_post("compression")
    trace = measure.read_columns(run / "compression.dat", ["vout", "vsource", "isupply", "vsupply", "vbias"])
    rows = post.step_figures(trace)
    drive = measure.dbm(rows[:, 0])
    output = measure.dbm(rows[:, 1])
    efficiency = 100 * (rows[:, 1] - rows[:, 0]) / rows[:, 2]

    figure, gain_axis = plt.subplots(figsize=(6, 4), dpi=80)
    gain_axis.plot(drive, output - drive, color="tab:blue", label="gain")
    gain_axis.set_xlabel("available input power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    power_axis = gain_axis.twinx()
    power_axis.plot(drive, output, color="tab:red", label="output power (dBm)")
    power_axis.plot(drive, efficiency, color="tab:green", label="PAE (%)")
    power_axis.set_ylabel("output power (dBm), PAE (%)")
    figure.legend(loc="lower left", bbox_to_anchor=(0.12, 0.15), fontsize=8)
    gain_axis.set_title(f"Code 111 at 2.44 GHz ({SOURCE})", fontsize=9)
    gain_axis.grid(alpha=0.3)
    figure.tight_layout()
    target = OUT / "compression_tt.png"
    figure.savefig(target)
    print(f"plots: wrote {target.relative_to(ROOT)}")


def gain_plot():
    """Differential-to-antenna gain of every code against frequency"""
    run = RUNS / "lograd.sim.sparam" / "spec" / "sparam" / "tt"
    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    for code in sparams.CODES:
        freq, matrix = sparams.read_wrdata(run / f"sparam_{code}.txt")
        differential = sparams.two_port(sparams.mixed_mode(sparams.network(freq, matrix, name=code)), "d")
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(differential[:, 1, 0])), label=code)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential gain to the antenna (dB)")
    axis.set_ylim(-40, 25)
    axis.axvline(2.44, color="grey", linewidth=0.8)
    axis.legend(title="code", fontsize=7, ncol=2)
    axis.set_title(f"Gain of every code ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    target = OUT / "gain_codes_tt.png"
    figure.savefig(target)
    print(f"plots: wrote {target.relative_to(ROOT)}")


def main():
    compression_plot()
    gain_plot()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")
