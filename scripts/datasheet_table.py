#!/usr/bin/env python3
"""Datasheet table of every row at tt and at its worst corner, from a sign-off's values.csv"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# benches whose circuit holds lograd_core, and so its extraction
WITH_CORE = {"transmit", "sparam", "compression", "bias", "loop", "loop_sum", "loop_follower", "loop_level", "startup",
             "kick", "kick_drive", "core", "switch", "code_step", "stress"}


def rows_of(config):
    """Every [[spec]] of a configuration and the files that it includes, in order"""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def source(figure):
    bench = figure.split(".")[0]
    if bench in ("model", "model_gain"):
        return "model"
    return "extracted" if bench in WITH_CORE else "schematic"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def worst(row, values):
    """Value furthest on the wrong side of the row's bounds, with its place"""
    def badness(item):
        value = item[1]
        low = row.get("min", -float("inf"))
        high = row.get("max", float("inf"))
        if "min" in row and "max" in row:
            return max(low - value, value - high)
        return low - value if "min" in row else value - high
    return max(values, key=badness)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of a sign-off run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "lograd.toml")
    options = parser.parse_args()
    if not options.values.is_file():
        sys.exit(f"datasheet_table: {options.values} does not exist")

    values = {}
    with open(options.values) as handle:
        for line in csv.DictReader(handle):
            try:
                values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except (KeyError, ValueError) as error:
                sys.exit(f"datasheet_table: unreadable line {line}: {error}")

    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cell in ("Row", "Limit", "tt", "Worst, where", "Source"):
        print(f"   {'*' if cell == 'Row' else ' '} - {cell}")
    for row in rows_of(options.config):
        found = values.get(row["name"])
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"   * - ``{row['name']}``{stretch}")
        print(f"     - {limit(row)}")
        if not found:
            # a row whose bench gave no figure anywhere is stated, never left out
            print(f"datasheet_table: row {row['name']} has no value in {options.values}", file=sys.stderr)
            print("     - no figure")
            print("     - no figure")
        else:
            typical = [(where, value) for where, value in found if where.split()[0] == "tt"]
            if typical:
                where, value = worst(row, typical)
                print(f"     - {value:.4g}" + ("" if where == "tt" else f", {where[3:]}"))
            else:
                print("     - not run at tt")
            where, value = worst(row, found)
            print(f"     - {value:.4g}, {where}")
        print(f"     - {source(row['figure'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
