#----------------------------------------------------------------------
# test_column_frames.py  Known answers for the three-frame measures
#----------------------------------------------------------------------
import re
from functools import partial
from pathlib import Path

import pytest

from test_column_measures import run as run_case
from test_column_measures import run_text as simulate

CASES = Path(__file__).parent / "cases"

run = partial(run_case, case="column_frames_signals.spice")


def test_each_frame_reads_its_own_window(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["dro1_ua"] == pytest.approx(-0.4, rel=1e-3)
    assert figures["dro2_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["dro3_ua"] == pytest.approx(2.0, rel=1e-3)


def test_frame_order_and_sign(tmp_path):
    figures, _ = run(tmp_path, dro1="2u", dro2="-0.3u", dro3="-0.4u")
    assert figures["dro1_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["dro2_ua"] == pytest.approx(-0.3, rel=1e-3)
    assert figures["dro3_ua"] == pytest.approx(-0.4, rel=1e-3)


def test_flag_of_each_frame(tmp_path):
    figures, _ = run(tmp_path)
    assert (figures["flag1"], figures["flag2"], figures["flag3"]) == (1, 0, 1)


def test_levels_at_each_reset_end(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["pd_start1_v"] == pytest.approx(1.45, rel=1e-4)
    assert figures["pd_start2_v"] == pytest.approx(1.90, rel=1e-4)
    assert figures["pd_start3_v"] == pytest.approx(1.52, rel=1e-4)
    assert figures["vrst_start1_v"] == pytest.approx(1.40, rel=1e-4)
    assert figures["vrst_start2_v"] == pytest.approx(1.80, rel=1e-4)
    assert figures["vrst_start3_v"] == pytest.approx(1.50, rel=1e-4)


def test_missing_signal_fails(tmp_path):
    text = (CASES / "column_frames_signals.spice").read_text().replace("VMODE mode_a", "VMODE mode_x")
    figures, output = simulate(tmp_path, text)
    assert re.search(r"(?i)error|failed", output)
    assert "flag1" not in figures


def test_short_run_fails(tmp_path):
    text = (CASES / "column_frames_signals.spice").read_text()
    text = text.replace(".tran 20n {t0 + 2 * frame + 28.2u}", ".tran 20n {t0 + frame + 28.2u}")
    figures, output = simulate(tmp_path, text)
    assert re.search(r"(?m)^ \.meas tran flag3 .*failed", output)
    assert "flag3" not in figures
