"""Tests of the folding of an extracted netlist"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("fold_extracted", ROOT / "scripts" / "fold_extracted.py")
fold_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold_extracted)


def folded_devices(name):
    lines, fingers, devices = fold_extracted.fold((CASES / name).read_text().splitlines())
    return [line for line in lines if line.startswith("XF")], lines, fingers, devices


def test_two_fingers_fold_into_one_device():
    devices, lines, fingers, count = folded_devices("fold_two_fingers.spice")
    print(devices)
    assert (fingers, count) == (2, 1)
    fields = dict(field.split("=") for field in devices[0].split()[6:])
    assert float(fields["w"]) == 8 and int(fields["nf"]) == 2
    # the reversed finger's areas are swapped back before they are summed
    assert float(fields["ad"]) == pytest.approx(1.72) and float(fields["as"]) == pytest.approx(1.32)
    assert any(line.startswith("C0 d g") for line in lines)


def test_unknown_parameter_fails():
    with pytest.raises(fold_extracted.FoldError, match="sa"):
        folded_devices("fold_unknown_parameter.spice")


def test_multiplied_device_fails():
    line = "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15 m=2"
    with pytest.raises(fold_extracted.FoldError, match="multiplied"):
        fold_extracted.parse_device(line)


def test_missing_area_fails():
    line = "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 w=4 l=0.15"
    with pytest.raises(fold_extracted.FoldError, match="ps"):
        fold_extracted.parse_device(line)
