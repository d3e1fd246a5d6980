# -----------------------------------------------------------------------------
# test_crossings.py  reading signoff's row tables for the crossing report
# -----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = (
    "| Phase margin | at least 50 | 64.9 | deg | sf closed=1 | 64.9 | 65.0 | met on the schematic |\n"
    "| Offset | at least -50, at most 50 | -61.2 | uV | sf vin=0.005 | -61.2 | 3.1 | missed on the schematic |\n"
)


def test_rows_keep_order_and_status(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + ROWS)
    rows = crossings.read_table(path)
    assert [row["Worst"] for row in rows] == ["64.9", "-61.2"]
    assert rows[1]["Status"] == "missed on the schematic"
    assert rows[1]["Limit"] == "at least -50, at most 50"


def test_missing_table_fails(tmp_path):
    with pytest.raises(CrossingError):
        crossings.read_table(tmp_path / "table.md")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| Phase margin | at least 50 | 64.9 |\n")
    with pytest.raises(CrossingError):
        crossings.read_table(path)


def test_other_header_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER.replace("Worst", "Best") + ROWS)
    with pytest.raises(CrossingError):
        crossings.read_table(path)


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER)
    with pytest.raises(CrossingError):
        crossings.read_table(path)
