# ----------------------------------------------------------------------
# test_flag_band.py  Tests of the flag-band reader
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flag_band  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_band_known_answer():
    low, middle, high, idr_low, idr_high = flag_band.band(flag_band.read_table(CASES / "band.txt"), 10.0)
    # slope falls from +20 mV at 1 nA to -20 mV at 10 nA, linear in log current
    assert low == pytest.approx(10 ** -8.75)
    assert middle == pytest.approx(10 ** -8.5)
    assert high == pytest.approx(10 ** -8.25)
    assert idr_low == pytest.approx(5.5)
    assert idr_high == pytest.approx(6.5)


def test_last_fall_is_taken():
    table = np.array([[1e-11, 0.0, 20.0], [1e-10, 0.0, -20.0], [1e-9, 0.0, 40.0], [1e-8, 0.0, -40.0]])
    assert flag_band.falling_crossing(table[:, 0], table[:, 2], 0.0) == pytest.approx(10 ** -8.5)
    table[:, 2] = [40.0, -40.0, 20.0, -20.0]
    assert flag_band.falling_crossing(table[:, 0], table[:, 2], 0.0) == pytest.approx(10 ** -8.5)


def test_slope_without_fall_fails():
    with pytest.raises(flag_band.BandError):
        flag_band.band(flag_band.read_table(CASES / "band_rising.txt"), 10.0)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(flag_band.BandError):
        flag_band.read_table(tmp_path / "model_transfer.txt")
    with pytest.raises(flag_band.BandError):
        flag_band.read_table(CASES / "transfer_garbled.txt")
