# ----------------------------------------------------------------------
# test_seq_sim.py  Tests of the sequencer bench script
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seq_sim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "seq_sim.py"


def patched(work, patch):
    """A copy of the sequencer with one test patch applied, under work."""
    folder = work / "patched"
    (folder / "rtl").mkdir(parents=True)
    (folder / "rtl" / "sequencer.sv").write_text((ROOT / "rtl" / "sequencer.sv").read_text())
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    return folder / "rtl" / "sequencer.sv"


def run_script(work, sequencer=None):
    command = [sys.executable, str(SCRIPT), "--work", str(work)]
    if sequencer is not None:
        command += ["--sequencer", str(sequencer)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------- whole runs
def test_sequencer_passes(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert seq_sim.read_figure(done.stdout, "failures") == 0
    assert seq_sim.read_figure(done.stdout, "unknown_after_reset") == 0


def test_switching_instants_of_a_known_sequencer(tmp_path):
    done = run_script(tmp_path, CASES / "sequencer_two_edges.sv")
    for figure in ("instants_pixel", "instants_check", "instants_test"):
        assert seq_sim.read_figure(done.stdout, figure) == 2


def test_stuck_slope_decision_fails(tmp_path):
    done = run_script(tmp_path, patched(tmp_path, ROOT / "tests" / "faults" / "sequencer_slope_stuck.patch"))
    assert done.returncode == 0, done.stderr
    assert seq_sim.read_figure(done.stdout, "failures") > 0
    assert "mode is 1, the decisions give 0" in done.stdout


def test_reset_on_the_latch_edge_fails(tmp_path):
    done = run_script(tmp_path, patched(tmp_path, ROOT / "tests" / "faults" / "sequencer_decision_edge.patch"))
    assert done.returncode == 0, done.stderr
    assert seq_sim.read_figure(done.stdout, "failures") > 0
    assert "latch meets i_rst within a period" in done.stdout


def test_register_without_reset_value_fails(tmp_path):
    done = run_script(tmp_path, patched(tmp_path, CASES / "sequencer_no_reset.patch"))
    assert done.returncode == 0, done.stderr
    assert seq_sim.read_figure(done.stdout, "unknown_after_reset") > 0


def test_missing_sequencer_exits_non_zero(tmp_path):
    done = run_script(tmp_path, CASES / "sequencer_absent.sv")
    assert done.returncode != 0
    assert "missing source" in done.stderr
    assert " = " not in done.stdout


def test_compile_error_exits_non_zero(tmp_path):
    done = run_script(tmp_path, patched(tmp_path, CASES / "sequencer_garbled.patch"))
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr
    assert " = " not in done.stdout


# ---------------------------------------------------------------- figure lines
def test_figure_is_read():
    assert seq_sim.read_figure("reference 10 checks, 0 failed\nfailures = 12\n", "failures") == 12


@pytest.mark.parametrize("text", [
    "reference 10 checks, 0 failed\n",
    "failures = many\n",
    "failures = -3\n",
    "failures = 0\nfailures = 0\n",
    "unknown_after_reset = 0\n",
])
def test_output_without_one_figure_line_fails(text):
    with pytest.raises(seq_sim.BenchError):
        seq_sim.read_figure(text, "failures")
