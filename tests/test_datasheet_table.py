import pytest

import datasheet_table
from measure import MeasureError

VALUES = """row,where,value,unit,netlist
duty_error,tt,1.21,%,schematic
duty_error,ss_hot,1.348,%,schematic
duty_error,ss_cold,1.735,%,schematic
duty_error,ff_cold,0.941,%,schematic
offset_sigma,"tt, sigma of 20 samples",1.0067,mV,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_least_typical_and_greatest_over_the_corners(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, VALUES))
    line = datasheet_table.table_row(values, "duty_error", "duty error", "at most 4", "extracted core", "pwm")
    assert line == "| duty error | 0.941 | 1.21 | 1.735 | % | at most 4 | extracted core | pwm |"


def test_order_of_the_corners_does_not_matter(tmp_path):
    lines = VALUES.splitlines()
    shuffled = "\n".join([lines[0], lines[4], lines[2], lines[1], lines[3], lines[5]]) + "\n"
    values = datasheet_table.read_values(write(tmp_path, shuffled))
    line = datasheet_table.table_row(values, "duty_error", "duty error", "at most 4", "extracted core", "pwm")
    assert "| 0.941 | 1.21 | 1.735 |" in line


def test_a_single_value_names_its_place(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, VALUES))
    line = datasheet_table.table_row(values, "offset_sigma", "offset sigma", "at most 2", "extracted core", "offset")
    assert "|  | 1.007 (tt, sigma of 20 samples) |  |" in line


def test_a_missing_corner_fails(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, VALUES.replace("duty_error,ff_cold,0.941,%,schematic\n", "")))
    with pytest.raises(MeasureError):
        datasheet_table.table_row(values, "duty_error", "duty error", "at most 4", "extracted core", "pwm")


def test_a_missing_row_fails(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, VALUES))
    with pytest.raises(MeasureError):
        datasheet_table.table_row(values, "power", "power", "at most 2", "extracted core", "pwm")


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet_table.read_values(write(tmp_path, VALUES.replace("1.348", "1.3.48")))


def test_the_table_replaces_the_marked_block():
    text = f"intro\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\noutro\n"
    assert datasheet_table.replace_block(text, "new") == \
        f"intro\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\noutro\n"


def test_a_document_without_markers_fails():
    with pytest.raises(MeasureError):
        datasheet_table.replace_block("intro\n", "new")


def test_seeds_give_their_range_and_mean(tmp_path):
    text = "row,where,value,unit,netlist\n" + "".join(
        f"calibration_code_seeds,tt sample {seed},{code},,schematic\n" for seed, code in [(1, 30), (2, 24), (3, 27)])
    values = datasheet_table.read_values(write(tmp_path, text))
    line = datasheet_table.table_row(values, "calibration_code_seeds", "code", "1 to 62", "model", "model_cal")
    assert "| 24 | 27 (mean of 3 seeds) | 30 |" in line
