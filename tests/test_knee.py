# ----------------------------------------------------------------------
# test_knee.py  Tests of the pixel transfer post script
# ----------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import knee  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "knee.py"
LEVELS = list(knee.LEVELS)
PEDESTAL = 0.3
GAIN = 6e9          # uA per A of photocurrent, 6 uA/nA
PER_NEPER = 0.22    # uA per e-fold of photocurrent in the log range


# ---------------------------------------------------------------- ideal pixel
def photocurrent(level):
    return int(level[:-1]) * knee.PREFIX[level[-1]]


def ideal_output(current, knee_current):
    """Linear up to the knee and logarithmic above it, continuous at the knee."""
    if current <= knee_current:
        return PEDESTAL + GAIN * current
    return PEDESTAL + GAIN * knee_current + PER_NEPER * math.log(current / knee_current)


def write_log(path, knee_current, level=3.0, order=LEVELS, skip=()):
    lines = ["  Measurements for Transient Analysis", ""]
    for name in order:
        if name in skip:
            continue
        value = ideal_output(photocurrent(name), knee_current)
        lines.append(f"idr_{name}_ua          =  {value:.6e}")
    lines.append(f"ibtl_ua             =  {level:.5e}")
    path.write_text("\n".join(lines) + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("knee_current", [0.7e-9, 1.0e-9, 1.4e-9])
def test_knee_of_an_ideal_pixel(tmp_path, knee_current):
    write_log(tmp_path / knee.LOG_FILE, knee_current)
    outputs, _ = knee.read_log(tmp_path / knee.LOG_FILE)
    assert knee.knee(outputs) == pytest.approx(knee_current, rel=1e-6)


def test_crossing_in_the_linear_range(tmp_path):
    write_log(tmp_path / knee.LOG_FILE, 1e-9, level=2.1)
    outputs, level = knee.read_log(tmp_path / knee.LOG_FILE)
    assert knee.crossing(outputs, level) == pytest.approx((2.1 - PEDESTAL) / GAIN, rel=1e-9)


def test_script_prints_both_figures(tmp_path):
    write_log(tmp_path / knee.LOG_FILE, 1e-9, level=2.1)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done)
    assert result["knee_na"] == pytest.approx(1.0, rel=1e-3)
    assert result["ibtl_crossing_pa"] == pytest.approx(300.0, rel=1e-3)


def test_order_of_the_lines_does_not_matter(tmp_path):
    write_log(tmp_path / knee.LOG_FILE, 1.4e-9, order=list(reversed(LEVELS)))
    outputs, _ = knee.read_log(tmp_path / knee.LOG_FILE)
    assert knee.knee(outputs) == pytest.approx(1.4e-9, rel=1e-6)


def test_a_pedestal_does_not_move_the_knee(tmp_path):
    write_log(tmp_path / knee.LOG_FILE, 1e-9)
    outputs, _ = knee.read_log(tmp_path / knee.LOG_FILE)
    shifted = {current: value + 0.5 for current, value in outputs.items()}
    assert knee.knee(shifted) == pytest.approx(1e-9, rel=1e-6)


def test_falling_output_fails(tmp_path):
    write_log(tmp_path / knee.LOG_FILE, 1e-9)
    outputs, _ = knee.read_log(tmp_path / knee.LOG_FILE)
    with pytest.raises(knee.KneeError):
        knee.knee({current: -value for current, value in outputs.items()})


def test_output_that_never_reaches_the_level_fails(tmp_path):
    write_log(tmp_path / knee.LOG_FILE, 1e-9, level=20.0)
    outputs, level = knee.read_log(tmp_path / knee.LOG_FILE)
    with pytest.raises(knee.KneeError):
        knee.crossing(outputs, level)


# ---------------------------------------------------------------- bad input
def test_missing_log_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr and "knee_na" not in done.stdout


def test_missing_point_fails(tmp_path):
    write_log(tmp_path / knee.LOG_FILE, 1e-9, skip=("1n",))
    done = run_script(tmp_path)
    assert done.returncode != 0 and "idr_1n_ua" in done.stderr and "knee_na" not in done.stdout


def test_too_few_log_points_fail(tmp_path):
    outputs = {photocurrent(name): ideal_output(photocurrent(name), 1e-9) for name in LEVELS[:-4]}
    with pytest.raises(knee.KneeError):
        knee.knee(outputs)


def test_missing_level_fails(tmp_path):
    write_log(tmp_path / knee.LOG_FILE, 1e-9)
    text = (tmp_path / knee.LOG_FILE).read_text()
    (tmp_path / knee.LOG_FILE).write_text(text.replace("ibtl_ua", "ibts_ua"))
    done = run_script(tmp_path)
    assert done.returncode != 0 and "ibtl_ua" in done.stderr


def test_garbled_log_fails(tmp_path):
    (tmp_path / knee.LOG_FILE).write_text((CASES / "knee_garbled.log").read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0 and "knee_na" not in done.stdout
