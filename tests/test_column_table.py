# ----------------------------------------------------------------------
# test_column_table.py  Parsing and table lines of the column runs
# ----------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import column_table  # noqa: E402

OUTPUT = """\
column_flag tt iph=5n: log_flag=1, flag_ok=1, power_mw=0.61234, dro_ua=8.5, reset_error_mv=1.2
row mode_flag, met on the schematic: 1 1 = correct (at least 1) at tt iph=5n
"""


def test_known_run():
    figures = column_table.parse_run(OUTPUT, "column_flag", "5n")
    assert figures["dro_ua"] == 8.5
    assert figures["power_mw"] == 0.61234
    assert column_table.table_line("5n", figures).split() == ["5n", "log", "right", "8.500", "0.612"]


def test_wrong_flag_is_shown():
    text = OUTPUT.replace("log_flag=1, flag_ok=1", "log_flag=0, flag_ok=0")
    figures = column_table.parse_run(text, "column_flag", "5n")
    assert column_table.table_line("5n", figures).split()[1:3] == ["linear", "WRONG"]


def test_other_level_is_not_taken():
    with pytest.raises(ValueError):
        column_table.parse_run(OUTPUT, "column_flag", "500n")


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        column_table.parse_run(OUTPUT.replace("dro_ua=8.5, ", ""), "column_flag", "5n")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        column_table.parse_run(OUTPUT.replace("dro_ua=8.5", "dro_ua=nan-ish"), "column_flag", "5n")
    with pytest.raises(ValueError):
        column_table.parse_run(OUTPUT.replace("dro_ua=8.5", "dro_ua"), "column_flag", "5n")
    with pytest.raises(ValueError):
        column_table.parse_run(OUTPUT.replace("dro_ua=8.5", "dro_ua=nan"), "column_flag", "5n")


def test_empty_output_fails():
    with pytest.raises(ValueError):
        column_table.parse_run("", "column_flag", "5n")
