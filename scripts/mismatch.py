#!/usr/bin/env python3
"""Mean, sigma and worst sample of the overdrive mismatch runs"""
import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROW = "overdrive_mismatch"
WINDOW_MV = (22.0, 46.0)


def groups(path):
    """Sample values of the row, by corner and supply"""
    if not path.is_file():
        raise SystemExit(f"mismatch: {path} does not exist; run the samples first")
    found = defaultdict(list)
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != ROW:
                continue
            match = re.fullmatch(r"(.*) sample (\d+)", record["where"])
            if not match:
                raise SystemExit(f"mismatch: unreadable place {record['where']!r} in {path}")
            found[match.group(1)].append((int(match.group(2)), float(record["value"])))
    if not found:
        raise SystemExit(f"mismatch: no {ROW} samples in {path}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of a signoff sim run")
    options = parser.parse_args()
    outside = 0
    print("| Corner | Samples | Mean (mV) | Sigma (mV) | Lowest (mV), sample | Highest (mV), sample |")
    print("|---|---|---|---|---|---|")
    for where, samples in sorted(groups(options.values).items()):
        seeds = np.array([seed for seed, _ in samples])
        values = np.array([value for _, value in samples])
        low, high = int(np.argmin(values)), int(np.argmax(values))
        outside += int(np.count_nonzero((values < WINDOW_MV[0]) | (values > WINDOW_MV[1])))
        print(f"| {where} | {values.size} | {values.mean():.2f} | {values.std(ddof=1):.2f} | "
              f"{values[low]:.2f}, {seeds[low]} | {values[high]:.2f}, {seeds[high]} |")
    print(f"mismatch: {outside} samples outside {WINDOW_MV[0]:g} to {WINDOW_MV[1]:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
