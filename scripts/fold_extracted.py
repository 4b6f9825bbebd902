#!/usr/bin/env python3
"""Fold the fingers of an extracted netlist back into multi-finger devices"""
import argparse
import re
import sys
from pathlib import Path

AREA_KEYS = ("ad", "as", "pd", "ps")
CARRIED_KEYS = ("w", "l", "nf") + AREA_KEYS
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class FoldError(RuntimeError):
    """An extracted netlist that cannot be folded faithfully"""


def parse_device(line):
    """Name, nodes, model and parameters of one MOS instance line"""
    fields = line.split()
    if len(fields) < 6:
        raise FoldError(f"short device line: {line}")
    name, drain, gate, source, body, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        match = re.fullmatch(r"([a-z]+)=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf]?)", field.lower())
        if not match:
            raise FoldError(f"unreadable parameter {field!r} in: {line}")
        parameters[match.group(1)] = float(match.group(2)) * SCALE[match.group(3)]
    if "m" in parameters or parameters.get("nf", 1) != 1:
        raise FoldError(f"device {name} is already folded or multiplied")
    # refuse what the folded device would not carry, rather than drop it
    dropped = sorted(set(parameters) - set(CARRIED_KEYS))
    if dropped:
        raise FoldError(f"device {name} has parameters that the fold does not carry: {', '.join(dropped)}")
    for key in ("w", "l") + AREA_KEYS:
        if key not in parameters:
            raise FoldError(f"device {name} has no {key}")
    return name, drain, gate, source, body, model, parameters


def fold(lines):
    """Return the netlist with parallel fingers merged, and the device counts before and after"""
    groups = {}
    order = []
    head, others, tail = [], [], []
    fingers = 0
    inside = False
    for line in lines:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            inside = True
            head.append(line)
        elif lowered.startswith(".ends"):
            inside = False
            tail.append(line)
        elif not inside:
            (tail if tail else head).append(line)
        elif stripped[:1].upper() == "X" and "sky130_fd_pr__" in stripped:
            name, drain, gate, source, body, model, parameters = parse_device(stripped)
            fingers += 1
            # drain and source are interchangeable, so order them and carry the areas along
            first, second = sorted((drain, source))
            if first != drain:
                parameters = dict(parameters, ad=parameters["as"], pd=parameters["ps"],
                                  **{"as": parameters["ad"], "ps": parameters["pd"]})
            key = (model, gate, body, first, second, parameters["l"], parameters["w"])
            if key not in groups:
                groups[key] = {"nf": 0, **{area: 0.0 for area in AREA_KEYS}}
                order.append(key)
            group = groups[key]
            group["nf"] += 1
            for area in AREA_KEYS:
                group[area] += parameters[area]
        elif stripped[:1].upper() in "CX*" or not stripped:
            others.append(line)
        else:
            raise FoldError(f"unexpected element in the extracted netlist: {stripped}")

    if not head or not tail:
        raise FoldError("no .subckt ... .ends found")
    devices = []
    for index, key in enumerate(order):
        model, gate, body, drain, source, length, width = key
        group = groups[key]
        devices.append(
            f"XF{index} {drain} {gate} {source} {body} {model} l={length:g} w={width * group['nf']:g} "
            f"nf={group['nf']} ad={group['ad']:.6g} as={group['as']:.6g} "
            f"pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return head + devices + others + tail, fingers, len(devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    options = parser.parse_args()
    if not options.source.is_file():
        sys.exit(f"fold: {options.source} does not exist; extract the layout first")
    try:
        lines, before, after = fold(options.source.read_text().splitlines())
    except FoldError as error:
        sys.exit(f"fold: {error}")
    header = f"* folded from {options.source.name} by scripts/fold_extracted.py, every capacitance kept"
    options.target.write_text("\n".join([header] + lines) + "\n")
    print(f"fold: {before} fingers in {after} devices, written to {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
