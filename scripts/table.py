#!/usr/bin/env python3
"""Results table of the typical-corner benches"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(benches):
    header = None
    rows = []
    missing = []
    for bench in benches:
        table = ROOT / "build" / "signoff" / f"lograd.sim.{bench}" / "spec" / "table.md"
        if not table.is_file():
            missing.append(bench)
            continue
        lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
        header = header or lines[:2]
        rows.extend(lines[2:])
    if header:
        print("\n".join(header + rows))
    for bench in missing:
        print(f"table: bench {bench} left no table (it did not run)")
    return 1 if missing or not rows else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
