"""Tests of the datasheet table's choice of the worst value"""
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_table.py"
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


@pytest.mark.parametrize("row, values, expected", [
    ({"min": 5.0}, [("tt", 10.3), ("ff_cold", 7.3)], ("ff_cold", 7.3)),
    ({"min": 5.0}, [("ff_cold", 7.3), ("tt", 10.3)], ("ff_cold", 7.3)),
    ({"max": 1.5}, [("tt", 0.03), ("ss_cold", 2.88)], ("ss_cold", 2.88)),
    ({"max": 1.5}, [("ss_cold", 2.88), ("tt", 0.03)], ("ss_cold", 2.88)),
    # a window: the value furthest outside, on either side
    ({"min": 22.0, "max": 46.0}, [("ss_cold", -4.2), ("ss_hot", 98.3)], ("ss_hot", 98.3)),
    ({"min": 22.0, "max": 46.0}, [("ss_hot", 60.0), ("ff_cold", -55.1)], ("ff_cold", -55.1)),
])
def test_worst_in_both_orders(row, values, expected):
    assert table.worst(row, values) == expected


def test_limit_wording():
    assert table.limit({"min": 22, "max": 46, "unit": "mV"}) == "22 to 46 mV"
    assert table.limit({"max": 0.7, "unit": "dB"}) == "at most 0.7 dB"
    assert table.limit({"min": 1}) == "at least 1"


def test_source_of_each_figure():
    assert table.source("model.p1db_error_db") == "model"
    assert table.source("model_gain.gain_step_db") == "model"
    assert table.source("compression.p1db_dbm") == "extracted"
    assert table.source("match_loss.loss_db") == "schematic"
