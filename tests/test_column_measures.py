#----------------------------------------------------------------------
# test_column_measures.py  Known answers for the whole-column measures
#----------------------------------------------------------------------
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(tmp_path, case="column_signals.spice", **params):
    """Run a known-answer deck with some parameters changed, return its figures."""
    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {name}\s+= .*$", f".param {name} = {value}", text)
        assert count == 1, name
    return run_text(tmp_path, text)


def run_text(tmp_path, text):
    """Run a deck's text, return its figures and its output."""
    done = simulate(tmp_path, text)
    figures = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s+=\s+({NUMBER})", done.stdout)}
    return figures, done.stdout + done.stderr


def simulate(folder, text):
    """ngspice on a deck placed as tests/cases/ of a copy, so its includes resolve."""
    folder = Path(tempfile.mkdtemp(dir=folder))
    deck = folder / "tests" / "cases" / "deck.spice"
    deck.parent.mkdir(parents=True)
    deck.write_text(text)
    (folder / "benches").symlink_to(CASES.parent.parent / "benches")
    return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)


def test_flag_follows_mode_and_expectation(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["flag_ok"] == 1
    figures, _ = run(tmp_path, expect_log=0)
    assert figures["flag_ok"] == 0
    figures, _ = run(tmp_path, mode_level=0, expect_log=0)
    assert figures["flag_ok"] == 1


def test_log_flag_reads_the_mode(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["log_flag"] == 1
    figures, _ = run(tmp_path, mode_level=0, expect_log=0)
    assert figures["log_flag"] == 0


def test_decision_outputs_sign_and_scale(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["slope_vod_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["level_vod_mv"] == pytest.approx(-70.0, rel=1e-3)
    figures, _ = run(tmp_path, vod_slope="-15m", vod_level="25m")
    assert figures["slope_vod_mv"] == pytest.approx(-15.0, rel=1e-3)
    assert figures["level_vod_mv"] == pytest.approx(25.0, rel=1e-3)


def test_check_frame_reads_frame_one(tmp_path):
    # The output is 7 uA throughout, and the mode rises 0.9 us after t1,
    # so it is high at the check frame's read, 27.9 us after t0.
    figures, _ = run(tmp_path)
    assert figures["check_offset_na"] == pytest.approx(7000.0, rel=1e-3)
    assert figures["check_flag_ok"] == 0
    figures, _ = run(tmp_path, idro="-2u", mode_level=0)
    assert figures["check_offset_na"] == pytest.approx(-2000.0, rel=1e-3)
    assert figures["check_flag_ok"] == 1


def test_power_sums_every_supply(tmp_path):
    figures, _ = run(tmp_path)
    expected = 3.3 * 100e-6 + 1.2 * 10e-6 + 3.05 * 5e-6 + 3.3 * 4.5e-6 + 1.6 * 2e-6
    assert figures["power_mw"] == pytest.approx(expected * 1e3, rel=1e-3)


def test_reference_current_sign_and_scale(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["vrstref_ua"] == pytest.approx(4.5, rel=1e-3)


def test_output_current_sign_and_scale(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["dro_ua"] == pytest.approx(7.0, rel=1e-3)
    assert figures["error_pct_fs"] == pytest.approx(60.0, rel=1e-3)
    assert figures["offset_na"] == pytest.approx(6000.0, rel=1e-3)
    figures, _ = run(tmp_path, idro="-2u")
    assert figures["dro_ua"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["offset_na"] == pytest.approx(-3000.0, rel=1e-3)


def test_test_frame_readings(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["test_dro_ua"] == pytest.approx(7.0, rel=1e-3)
    assert figures["test_vod_mv"] == pytest.approx(55.0, rel=1e-3)
    figures, _ = run(tmp_path, idro="-2u", vod_output="-30m")
    assert figures["test_dro_ua"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["test_vod_mv"] == pytest.approx(-30.0, rel=1e-3)


def test_reset_error(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["reset_error_mv"] == pytest.approx(3.0, rel=1e-2)


def test_excursion_takes_the_worst_either_way(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["input_excursion_mv"] == pytest.approx(25.0, rel=1e-3)
    figures, _ = run(tmp_path, ina_peak="30m", ina_dip="-5m")
    assert figures["input_excursion_mv"] == pytest.approx(30.0, rel=1e-3)
    figures, _ = run(tmp_path, ina_peak="1m", ina_dip="-1m", inb_peak="8m", inb_dip="-19m")
    assert figures["input_excursion_mv"] == pytest.approx(19.0, rel=1e-3)


def test_missing_signal_fails(tmp_path):
    text = (CASES / "column_signals.spice").read_text().replace("VMODE mode_a", "VMODE mode_x")
    done = simulate(tmp_path, text)
    output = done.stdout + done.stderr
    assert re.search(r"(?i)error|failed", output)
    assert not re.search(rf"(?m)^flag_ok\s+=\s+{NUMBER}", output)
