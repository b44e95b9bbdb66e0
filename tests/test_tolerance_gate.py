#----------------------------------------------------------------------
# test_tolerance_gate.py  Known answers for the truncation tolerance gate
#----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import tolerance_gate  # noqa: E402

COMPLETE = ("simulated_us        =  5.400100e+01 at=  5.400100e-05\n"
            "Transient iterations = 30000\nAccepted timepoints = 9000\nRejected timepoints = 2000\n")
STOPPED = ("doAnalyses: TRAN:  Timestep too small; time = 4.74e-05, timestep = 1.25e-19: trouble with node \"xcol.vy\"\n"
           "tran simulation(s) aborted\n" + COMPLETE)


def write_run(folder, bench, point, text, name="run.log"):
    log = folder / "spec" / bench / point / name
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_rig_tolerance_is_read_and_set():
    rig = "* tolerance\n.control\nset xtrtol=2\n.endc\n"
    assert tolerance_gate.rig_xtrtol(rig) == 2
    raised = tolerance_gate.set_xtrtol(rig, 3)
    assert "set xtrtol=3\n" in raised and "xtrtol=2" not in raised
    assert tolerance_gate.rig_xtrtol(raised) == 3


def test_rig_without_or_with_two_tolerance_lines_fails():
    with pytest.raises(ValueError):
        tolerance_gate.set_xtrtol(".control\n.endc\n", 3)
    with pytest.raises(ValueError):
        tolerance_gate.rig_xtrtol("set xtrtol=2\nset xtrtol=3\n")


def test_outcome_of_complete_stopped_and_cut_runs(tmp_path):
    write_run(tmp_path, "column_flag", "tt_iph_5n", COMPLETE)
    write_run(tmp_path, "column_flag", "ff_cold_3v6_iph_2n", STOPPED)
    write_run(tmp_path, "column_test", "tt_itest_1u", COMPLETE.replace("Accepted timepoints = 9000\n", ""))
    write_run(tmp_path, "model_check", "tt_iph_5n", COMPLETE, name="column_flag.log")
    rows = {(bench, point): why for bench, point, why in tolerance_gate.judge(tmp_path)}
    assert rows[("column_flag", "tt_iph_5n")] == "complete"
    assert rows[("column_flag", "ff_cold_3v6_iph_2n")].startswith("doAnalyses: TRAN:  Timestep too small")
    assert rows[("column_test", "tt_itest_1u")] != "complete"
    assert rows[("model_check", "tt_iph_5n")] == "complete"


def test_missing_log_and_empty_folder_fail(tmp_path):
    (tmp_path / "spec" / "column_switch" / "tt").mkdir(parents=True)
    assert tolerance_gate.judge(tmp_path) == [("column_switch", "tt", "no log run.log")]
    with pytest.raises(ValueError):
        tolerance_gate.judge(tmp_path / "nothing")


def test_record_lists_every_miss_in_either_order():
    good = ("column_flag", "tt_iph_5n", "complete")
    bad = ("column_flag", "ff_cold_3v6_iph_2n", "tran simulation(s) aborted")
    for rows in ([good, bad], [bad, good]):
        text, passed = tolerance_gate.record([("crossings", rows)], 3, 2, "abc1234")
        assert not passed
        assert "   * - crossings\n     - 2\n     - 1" in text
        assert "crossings column_flag ff_cold_3v6_iph_2n: tran simulation(s) aborted" in text
        assert "at xtrtol 3, one step above the 2" in text
    text, passed = tolerance_gate.record([("sign-off", [good])], 3, 2, "abc1234")
    assert passed and "Every run completed." in text
    text, _ = tolerance_gate.record([("sign-off", [good])], 4, 2, "abc1234")
    assert "at xtrtol 4, against the 2 that the" in text and "one step above" not in text
