# ==============================================================================
# test_datasheet.py  datasheet inputs and worst figures
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_table_known_answer():
    rows = datasheet.read_table(CASES / "table.md")
    assert rows[0]["Worst"] == "105.68"
    assert rows[0]["Where"] == "fs temp=125 vdd=1.08"


def test_table_garbled_fails():
    with pytest.raises(DatasheetError, match="cells"):
        datasheet.read_table(CASES / "table_garbled.md")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_values_garbled_fail():
    with pytest.raises(DatasheetError, match="unreadable"):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_value_at_a_corner():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.value(values, "read_access", "ss temp=125") == pytest.approx(2.6966)
    with pytest.raises(DatasheetError):
        datasheet.value(values, "read_access", "ff")


def test_worst_in_both_orders():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.worst(values, "read_access")[1] == pytest.approx(2.7092)
    assert datasheet.worst(values, "bl_at_sae", min)[1] == pytest.approx(933.92)
    reversed_values = {row: list(reversed(items)) for row, items in values.items()}
    assert datasheet.worst(reversed_values, "read_access")[1] == pytest.approx(2.7092)
    assert datasheet.worst(reversed_values, "bl_at_sae", min)[1] == pytest.approx(933.92)
