# ----------------------------------------------------------------------
# test_crossings.py  Output split of the crossings record
# ----------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

OUTPUT = """\
cci_bus ss_hot_3v0: deviation_mv=2.5
cci_bus_extra ss_hot_3v0: deviation_mv=99
cci_bus ff_hot_wcs: deviation_mv=31.2
row bus_voltage, missed on the schematic: 31.2 mV (at most 30) at ff_hot_wcs
Not a sign-off. Schematic of testmirror, cci; runs in build/crossings/cci_bus/spec
"""


def test_figures_and_rows_in_order():
    figures, rows, netlists = crossings.split_output(OUTPUT, "cci_bus")
    assert netlists == "Schematic of testmirror, cci"
    assert figures == ["ss_hot_3v0: deviation_mv=2.5", "ff_hot_wcs: deviation_mv=31.2"]
    assert rows == ["bus_voltage, missed on the schematic: 31.2 mV (at most 30) at ff_hot_wcs"]


def test_no_figures_fails():
    with pytest.raises(ValueError):
        crossings.split_output("row bus_voltage, not measured\n", "cci_bus")
    with pytest.raises(ValueError):
        crossings.split_output("", "cci_bus")


def test_no_netlist_line_fails():
    with pytest.raises(ValueError):
        crossings.split_output(OUTPUT.splitlines()[0] + "\n", "cci_bus")


def test_corner_table_from_the_file():
    path = os.path.join(os.path.dirname(__file__), "cases", "crossings_corners.toml")
    assert crossings.crossing_corners(path) == [
        ("ss_hot_3v0", "ss, 3.0 V, 85 C, passives wcs"),
        ("ff_cold_3v6", "ff, 3.6 V, -20 C, passives bcs"),
    ]


def test_corner_table_without_corners_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('include = "signoff/biolinlog.toml"\n')
    with pytest.raises(ValueError):
        crossings.crossing_corners(str(path))
    with pytest.raises(FileNotFoundError):
        crossings.crossing_corners(str(tmp_path / "missing.toml"))
