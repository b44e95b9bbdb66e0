# ----------------------------------------------------------------------
# test_plot_datasheet.py  Tests of the datasheet plot readers
# ----------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet as plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def spec_folder(tmp_path, runs):
    for folder, case in runs.items():
        (tmp_path / folder).mkdir(parents=True)
        shutil.copy(CASES / case, tmp_path / folder / "run.log")
    return tmp_path


# ---------------------------------------------------------------- printed figures
def test_printed_reads_value_not_window():
    figures = plots.printed(CASES / "flag_10p.log")
    assert figures["dro_ua"] == pytest.approx(0.3883976)
    assert figures["flag_ok"] == 1.0


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.printed(tmp_path / "run.log")


def test_garbled_figure_fails():
    with pytest.raises(plots.PlotError):
        plots.figure(CASES / "flag_garbled.log", "dro_ua")


def test_level_suffixes():
    assert plots.level("500n") == pytest.approx(5e-7)
    assert plots.level("10p") == pytest.approx(1e-11)
    with pytest.raises(plots.PlotError):
        plots.level("5x")


# ---------------------------------------------------------------- transfer
def test_transfer_sorted_by_current(tmp_path):
    spec = spec_folder(tmp_path, {"column_flag/tt_iph_500n": "flag_500n.log",
                                  "column_flag/tt_iph_10p": "flag_10p.log"})
    points = plots.transfer_points(spec, "tt")
    assert [p[0] for p in points] == pytest.approx([1e-11, 5e-7])
    assert [p[1] for p in points] == pytest.approx([0.3883976e-6, 9.127816e-6])


def test_transfer_without_runs_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.transfer_points(tmp_path, "tt")


def test_model_table(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "transfer.txt", folder / "model_transfer.txt")
    table = plots.model_transfer(tmp_path, "tt")
    assert table[1, 1] == pytest.approx(5e-6)
    assert table[0, 0] == pytest.approx(1e-11)
    shutil.copy(CASES / "transfer_garbled.txt", folder / "model_transfer.txt")
    with pytest.raises(plots.PlotError):
        plots.model_transfer(tmp_path, "tt")


# ---------------------------------------------------------------- memory
def test_memory_errors_pair_current_and_error(tmp_path):
    spec = spec_folder(tmp_path, {"srmem_pattern/tt": "pattern.log"})
    points = {(name, round(stored * 1e6, 2)): error for name, stored, error in plots.memory_errors(spec, "tt")}
    assert points[("d", 10.0)] == pytest.approx(-3.91484e-9)
    assert points[("s", 5.0)] == pytest.approx(7.65449e-9)


def test_memory_error_without_stored_current_fails(tmp_path):
    spec = spec_folder(tmp_path, {"srmem_pattern/tt": "pattern_unstored.log"})
    with pytest.raises(plots.PlotError):
        plots.memory_errors(spec, "tt")


def test_missing_model_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.model_transfer(tmp_path, "tt")
