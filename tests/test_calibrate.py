# ----------------------------------------------------------------------
# test_calibrate.py  Tests of the ITEST calibration and its table
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import calibrate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "model" / "calibrate.py"


def column(gain, k, zero):
    """Readings of a column that follows r = gain I / (1 - k I) over its zero."""
    return lambda current: zero + gain * current / (1 - k * current)


def run_script(readings, table):
    return subprocess.run([sys.executable, str(SCRIPT), str(readings), str(table), "--column", "17"],
                          capture_output=True, text=True)


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("gain, k", [(0.1, 0.002), (0.1, -0.004), (0.05, 0.0)])
def test_fit_recovers_gain_and_k(gain, k):
    reading = column(gain, k, 0.003)
    fitted = calibrate.fit({point: float(reading(point)) for point in calibrate.POINTS_UA})
    assert fitted.gain == pytest.approx(gain, rel=1e-9)
    assert fitted.k == pytest.approx(k, rel=1e-9, abs=1e-12)
    currents = np.linspace(0, 10, 21)
    assert np.allclose(fitted.current(reading(currents)), currents, atol=1e-9)


def test_offset_is_subtracted_before_the_fit():
    # 100 nA of offset on an ideal column: read as a zero, it leaves no error
    reading = column(0.1, 0.0, 0.1 * 0.1)
    fitted = calibrate.fit({point: float(reading(point)) for point in calibrate.POINTS_UA})
    assert fitted.zero == pytest.approx(0.01)
    assert np.allclose(fitted.current(reading(np.linspace(0, 10, 11))), np.linspace(0, 10, 11), atol=1e-9)


def test_offset_kept_in_the_fit_costs_what_the_review_found():
    # 100 nA of offset that a zero reading of 0 leaves in the fit, on a
    # column of unit gain, gives 1.68 % of full scale at 5 uA, the failing
    # case of the review.
    fitted = calibrate.fit({0.0: 0.0, 1.0: 1.1, 9.0: 9.1})
    assert float(fitted.current(5.1)) - 5.0 == pytest.approx(-0.168, abs=1e-3)


def test_readings_file_gives_the_known_fit():
    fitted = calibrate.fit(calibrate.read_readings(CASES / "model_readings.txt"))
    assert fitted.gain == pytest.approx(0.1, rel=1e-8)
    assert fitted.k == pytest.approx(0.002, rel=1e-6)
    assert fitted.zero == pytest.approx(0.003)


def test_table_holds_the_fit_and_inverts_it(tmp_path):
    table = tmp_path / "lookup.txt"
    done = run_script(CASES / "model_readings.txt", table)
    assert done.returncode == 0, done.stderr
    name, fitted, readings, currents = calibrate.read_table(table)
    assert name == "17"
    assert fitted.k == pytest.approx(0.002, rel=1e-6)
    assert currents[0] == pytest.approx(calibrate.TABLE_LOW_UA)
    assert currents[-1] == pytest.approx(calibrate.TABLE_HIGH_UA)
    assert np.all(np.diff(readings) > 0)
    assert np.interp(column(0.1, 0.002, 0.003)(4.2), readings, currents) == pytest.approx(4.2, abs=1e-3)


def test_swapped_readings_fail():
    reading = column(-0.1, 0.0, 0.0)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.fit({point: float(reading(point)) for point in calibrate.POINTS_UA})


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("case, says", [("model_readings_missing.txt", "0, 1 and 9"),
                                        ("model_readings_garbled.txt", "not a number"),
                                        ("model_readings_falling.txt", "do not rise"),
                                        ("model_readings_twice.txt", "twice"),
                                        ("no_such_readings.txt", "missing")])
def test_bad_readings_fail_and_write_nothing(tmp_path, case, says):
    table = tmp_path / "lookup.txt"
    done = run_script(CASES / case, table)
    assert done.returncode != 0
    assert says in done.stderr
    assert not table.exists()


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "lookup.txt"
    table.write_text("column 3\nzero x\n")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.read_table(table)
