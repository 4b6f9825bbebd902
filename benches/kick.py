#!/usr/bin/env python3
"""Common-mode ring-down after an in-phase kick"""
import os
import sys
from pathlib import Path

from lograd import measure

KICK_S = 20e-9
CODES = range(8)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    for code in CODES:
        trace = measure.read_columns(run / f"kick_{code}", ["vcommon"])
        ring = measure.ring_time(trace["time"], trace["vcommon"], KICK_S)
        print(f"kick: code {code:03b} rings down to 1 % in {ring * 1e9:.2f} ns")
        print(f"ring_ns = {ring * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"kick: {error}")
