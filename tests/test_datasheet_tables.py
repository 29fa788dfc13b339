"""Tests for doc/datasheet_tables.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_tables  # noqa: E402
from datasheet_tables import TableError  # noqa: E402

GAIN = {"name": "gain", "figure": "ac.gain_db", "min": 0, "unit": "dB"}
OVER = {"name": "over", "figure": "pulse.vin_over_v", "max": 0.5, "unit": "V"}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("found", [[("a", 3.0), ("b", 1.0)], [("b", 1.0), ("a", 3.0)]])
def test_worst_of_a_lower_limit_in_both_orders(found):
    assert datasheet_tables.worst(GAIN, found) == ("b", 1.0)


@pytest.mark.parametrize("found", [[("a", 0.3), ("b", 0.4)], [("b", 0.4), ("a", 0.3)]])
def test_worst_of_an_upper_limit_in_both_orders(found):
    assert datasheet_tables.worst(OVER, found) == ("b", 0.4)


def test_table_puts_each_corner_in_its_column(tmp_path):
    values = datasheet_tables.read_values(write(tmp_path / "v.csv", [
        "gain,ss,5.1,dB,extracted", "gain,tt,5.0,dB,extracted", "gain,fs temp=0 vdd=1.62,3.2,dB,extracted",
        "gain,fs temp=85 vdd=1.98,4.2,dB,extracted"]))
    line = datasheet_tables.table([GAIN], values).splitlines()[2]
    assert line.startswith("| gain | at least 0 dB | 5 | 5.1 |  |  |  | 3.2 (fs temp=0 vdd=1.62, 2 runs) |")


def test_missing_row_fails(tmp_path):
    values = datasheet_tables.read_values(write(tmp_path / "v.csv", ["gain,tt,5.0,dB,extracted"]))
    with pytest.raises(TableError):
        datasheet_tables.table([GAIN, OVER], values)


@pytest.mark.parametrize("lines", [[], ["gain,tt,n/a,dB,extracted"], ["gain,tt"]])
def test_garbled_or_empty_values_fail(tmp_path, lines):
    with pytest.raises(TableError):
        datasheet_tables.read_values(write(tmp_path / "v.csv", lines))


def test_block_replaced_between_markers():
    text = f"head\n{datasheet_tables.BEGIN}\nold\n{datasheet_tables.END}\ntail\n"
    assert datasheet_tables.replace_block(text, "new") == f"head\n{datasheet_tables.BEGIN}\nnew\n{datasheet_tables.END}\ntail\n"
    with pytest.raises(TableError):
        datasheet_tables.replace_block("no markers\n", "new")
