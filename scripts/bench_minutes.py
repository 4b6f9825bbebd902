#!/usr/bin/env python3
"""Core-minutes of every bench at every corner of a sign-off run"""
import argparse
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corner_names(config):
    """Corner names of a configuration and the files that it includes, longest first"""
    names = []
    pending = [config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        names += [corner["name"] for corner in data.get("corner", [])]
        if "include" in data:
            pending.append(ROOT / data["include"])
    return sorted(names, key=len, reverse=True)


def run_seconds(folder):
    """Time from the deck (or a command's header) being written to the last file of the run"""
    start = next((folder / name for name in ("run.sp", "header.spice") if (folder / name).is_file()), None)
    if start is None:
        return None
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(stamps) - start.stat().st_mtime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="sign-off folder, for example build/signoff/lograd")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "lograd.toml")
    options = parser.parse_args()
    spec = options.out / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_minutes: {spec} does not exist, so no bench ran")
    corners = corner_names(options.config)

    minutes = defaultdict(float)
    runs = defaultdict(int)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(folder)
            if seconds is None:
                continue
            corner = next((name for name in corners if folder.name.startswith(name)), "other")
            minutes[bench.name, corner] += seconds / 60
            runs[bench.name, corner] += 1
    if not minutes:
        sys.exit(f"bench_minutes: no runs under {spec}")

    benches = sorted({bench for bench, _ in minutes})
    used = [name for name in sorted(corners) if any((bench, name) in minutes for bench in benches)]
    print("== core-minutes of each bench at each corner (all its runs, samples included)")
    print(f"{'bench':<12}" + "".join(f"{name:>16}" for name in used) + f"{'total':>10}")
    for bench in benches:
        cells = [minutes.get((bench, name), 0.0) for name in used]
        print(f"{bench:<12}" + "".join(f"{value:16.2f}" for value in cells) + f"{sum(cells):10.2f}")
    print(f"bench_minutes: {sum(minutes.values()):.1f} core-minutes in {sum(runs.values())} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
