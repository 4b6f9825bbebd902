#!/usr/bin/env python3
"""Common-mode ring-down after an in-phase kick"""
import argparse
import os
import sys
from pathlib import Path

from lograd import measure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--prefix", default="kick_", help="trace files are PREFIX<code>")
    parser.add_argument("--kick", type=float, default=20e-9, help="time of the kick in seconds")
    parser.add_argument("--codes", help="codes run, as digits; by default the code of this run")
    parser.add_argument("--figure", default="ring_ns")
    options = parser.parse_args()

    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes = options.codes if options.codes is not None else os.environ.get("SIGNOFF_CODE")
    if not codes or not codes.isdigit():
        raise measure.MeasureError(f"no code to read (--codes or SIGNOFF_CODE): {codes!r}")
    for code in (int(digit) for digit in codes):
        trace = measure.read_columns(run / f"{options.prefix}{code}", ["response"])
        ring = measure.ring_time(trace["time"], trace["response"], options.kick)
        print(f"kick: code {code:03b} rings down to 1 % in {ring * 1e9:.2f} ns")
        print(f"{options.figure} = {ring * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"kick: {error}")
