# ----------------------------------------------------------------------
# test_model_spice.py  Tests of the model's deck assembly and parsers
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import netlist  # noqa: E402
import noise  # noqa: E402
import spice_run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- figures and tables
def test_figures_read_names_and_values():
    values = spice_run.figures((CASES / "model_figures.log").read_text(), ["stored_s_0", "vod_d_0", "bus_0"])
    assert values["stored_s_0"] == pytest.approx(9.997055e-06)
    assert values["vod_d_0"] == pytest.approx(7.174292e-03)
    assert values["bus_0"] == pytest.approx(3.047155)


def test_failed_measure_is_no_figure():
    with pytest.raises(spice_run.SpiceError, match="charge_d_0"):
        spice_run.figures((CASES / "model_figures.log").read_text(), ["charge_d_0"])


def test_error_line_fails_a_log():
    with pytest.raises(spice_run.SpiceError):
        spice_run.check_log("Circuit: x\nError: unknown subckt: xvlog\n")
    spice_run.check_log("Circuit: x\nNote: Starting dynamic gmin stepping\n")


def test_table_joins_complex_columns():
    data = spice_run.table(CASES / "model_table.txt", ["frequency", "i(vpc0)", "v(pd)"])
    assert data["i(vpc0)"][1] == pytest.approx(-1.0e-10 - 4.5309858032e-07j)
    assert np.allclose(data["v(pd)"], 1.6)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(spice_run.SpiceError):
        spice_run.table(CASES / "model_table_garbled.txt")
    with pytest.raises(spice_run.SpiceError):
        spice_run.table(tmp_path / "none.txt")
    with pytest.raises(spice_run.SpiceError, match="lacks"):
        spice_run.table(CASES / "model_table.txt", ["v(xr)"])


# ---------------------------------------------------------------- assembly
def test_assembly_drops_held_cells_and_header_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n.param iph=100p\n")
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "model_netlist.spice").read_text())
    (tmp_path / "own.spice").write_text(".subckt leaf A B G\n.ends leaf\n")
    (tmp_path / "other.spice").write_text(".subckt top A\n.ends top\n.end\n")
    deck = tmp_path / "deck.spice"
    deck.write_text("title line\n.include own.spice\n.include other.spice\n.param iph = 5n\n"
                    ".param width = 2u\nV1 a 0 $ROOT\n.end\n")
    text = spice_run.assemble(deck, header, cells, {"extra": 7})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert ".param extra = 7" in lines
    assert f".include {header}" in lines and f".include {cells}" in lines
    assert not any(line.startswith(".subckt leaf") for line in lines)
    assert ".subckt top A" in lines
    assert not any(line.replace(" ", "") == ".paramiph=5n" for line in lines)
    assert ".param width = 2u" in lines
    assert f"V1 a 0 {spice_run.ROOT}" in lines
    assert lines.count(".end") == 1


def test_missing_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("")
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.include gone.spice\n.end\n")
    with pytest.raises(spice_run.SpiceError, match="gone.spice"):
        spice_run.assemble(deck, header, header)


# ---------------------------------------------------------------- flattening
def test_flatten_names_nodes_by_instance_path():
    cells = netlist.subcircuit_table((CASES / "model_netlist.spice").read_text())
    flat = netlist.flatten(["XPAIR vdd 0 a b pair", "V1 vdd 0 3.3"], cells)
    assert "xpair.xl1.xm1 a vdd xpair.mid xpair.mid sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u" in flat
    assert "Cxpair.xl2.c1 xpair.mid b 1f" in flat
    assert "V1 vdd 0 3.3" in flat
    devices = netlist.transistors(flat)
    assert devices["xpair.xp1"] == ("sg13_hv_pmos", ["b", "a", "vdd", "vdd"])
    assert len(devices) == 3


def test_flatten_refuses_a_wrong_node_count():
    cells = netlist.subcircuit_table((CASES / "model_netlist.spice").read_text())
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(["XPAIR vdd 0 a pair"], cells)


# ---------------------------------------------------------------- switches
def test_switch_is_found_by_its_operating_point():
    devices = {"xa.xm1": ("sg13_hv_nmos", ["n1", "g", "n2", "0"]),
               "xa.xm2": ("sg13_hv_nmos", ["n3", "g2", "0", "0"])}
    points = noise.operating_points((CASES / "model_op.log").read_text(), devices)
    assert noise.is_fully_on(points["xa.xm1"])
    assert not noise.is_fully_on(points["xa.xm2"])
    lines = ["xa.xm1 n1 g n2 0 sg13_hv_nmos w=1u l=0.45u", "xa.xm2 n3 g2 0 0 sg13_hv_nmos w=1u l=2u"]
    quiet, replaced = noise.replace_switches(lines, devices, points)
    assert replaced == ["xa.xm1"]
    assert quiet[0] == "Rxa.xm1 n1 n2 500"
    assert quiet[1] == lines[1]


def test_missing_operating_point_fails():
    devices = {"xa.xm3": ("sg13_hv_nmos", ["n1", "g", "n2", "0"])}
    with pytest.raises(noise.NoiseError):
        noise.operating_points((CASES / "model_op.log").read_text(), devices)


# ---------------------------------------------------------------- noise integrals
def test_window_of_an_integrated_white_current():
    # A white current of density S into C, watched over T, changes by
    # S T / (2 C^2) in variance.
    current, capacitance, window = 1e-24, 10e-12, 0.5e-6
    frequency = np.logspace(2, 11, 4000)
    density = np.sqrt(current) / (2 * np.pi * frequency * capacitance)
    total = noise.window_total(frequency, density, window)
    assert total ** 2 == pytest.approx(current * window / (2 * capacitance ** 2), rel=0.03)
    longer = noise.window_total(frequency, density, 2 * window)
    assert longer ** 2 == pytest.approx(2 * total ** 2, rel=0.03)
