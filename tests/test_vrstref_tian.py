# ----------------------------------------------------------------------
# test_vrstref_tian.py  Tests of the VRST reference loop post script
# ----------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import vrstref_tian  # noqa: E402
from test_tian import two_pole, write_case  # noqa: E402

SCRIPT = ROOT / "benches" / "vrstref_tian.py"
CASES = Path(__file__).resolve().parent / "cases"


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# ---------------------------------------------------------------- known answers
# The first pole at 10 kHz lags 89.43 deg at the 1 MHz crossover.
@pytest.mark.parametrize("second_pole, expected", [(1e6, 45.57), (3**0.5 * 1e6, 60.57)])
def test_margin_and_gain(tmp_path, second_pole, expected):
    gain = two_pole(1e6, second_pole, first_pole=1e4)
    write_case(tmp_path / vrstref_tian.DATA_FILE, {"lp": gain})
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["pm_deg"] == pytest.approx(expected, abs=0.1)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(abs(gain[0])), abs=0.01)


def test_double_gain_is_caught(tmp_path):
    write_case(tmp_path / vrstref_tian.DATA_FILE, {"lp": 2 * two_pole(1e6, 3**0.5 * 1e6, first_pole=1e4)})
    margin, _ = vrstref_tian.loop_figures(tmp_path / vrstref_tian.DATA_FILE)
    assert margin < 50


def test_swapped_sign_is_caught(tmp_path):
    write_case(tmp_path / vrstref_tian.DATA_FILE, {"lp": -two_pole(1e6, 3**0.5 * 1e6, first_pole=1e4)})
    margin, _ = vrstref_tian.loop_figures(tmp_path / vrstref_tian.DATA_FILE)
    assert margin != pytest.approx(60.0, abs=5)


# ---------------------------------------------------------------- bad input
def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr and "pm_deg" not in done.stdout


def test_missing_column_fails(tmp_path):
    write_case(tmp_path / vrstref_tian.DATA_FILE, {"dm": two_pole(1e6, 1e6)})
    done = run_script(tmp_path)
    assert done.returncode != 0 and "lp_v1" in done.stderr and "pm_deg" not in done.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / vrstref_tian.DATA_FILE).write_text((CASES / "tian_garbled.txt").read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0 and "pm_deg" not in done.stdout


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "pm_deg" not in done.stdout
