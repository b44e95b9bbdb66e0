# ----------------------------------------------------------------------
# test_seq_figures.py  Tests of the routed sequencer's figures
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import seq_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "seq_flow"
SCRIPT = ROOT / "flow" / "seq_figures.py"


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def timing_log(tmp_path, corner, setup, hold, **changes):
    text = (CASES / "timing_slow.log").read_text()
    text = text.replace("corner slow", f"corner {corner}")
    text = text.replace("setup_slack_ns 49.5349", f"setup_slack_ns {setup}")
    text = text.replace("hold_slack_ns 0.3742", f"hold_slack_ns {hold}")
    for name, value in changes.items():
        text = text.replace(f"figure {name} 0", f"figure {name} {value}")
    path = tmp_path / f"timing_{corner}.log"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- route DRC
def test_violations_of_a_report():
    assert seq_figures.drc_violations(CASES / "route_drc.rpt", CASES / "route.log") == 3


def test_empty_report_of_a_clean_route(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    assert seq_figures.drc_violations(tmp_path / "empty.rpt", CASES / "route_clean.log") == 0


def test_last_iteration_of_the_log_counts():
    assert seq_figures.route_log_count((CASES / "route.log").read_text()) == 3


def test_report_and_log_that_disagree_fail(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(seq_figures.FigureError, match="lists 0"):
        seq_figures.drc_violations(tmp_path / "empty.rpt", CASES / "route.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(seq_figures.FigureError, match="missing"):
        seq_figures.drc_violations(tmp_path / "none.rpt", CASES / "route.log")


def test_garbled_report_fails():
    with pytest.raises(seq_figures.FigureError, match="route DRC report"):
        seq_figures.drc_violations(CASES / "route_drc_garbled.rpt", CASES / "route.log")


def test_log_without_a_count_fails(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(seq_figures.FigureError, match="no violation count"):
        seq_figures.drc_violations(CASES / "route_drc.rpt", tmp_path / "route.log")


# ---------------------------------------------------------------- timing
def test_figures_of_one_corner():
    values = seq_figures.read_timing((CASES / "timing_fast.log").read_text(), "fast")
    assert values["setup_slack_ns"] == pytest.approx(49.6999)
    assert values["hold_slack_ns"] == pytest.approx(0.1298)
    assert values["fanout_violations"] == 2
    assert values["cells"] == 616


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(tmp_path, order):
    paths = {"slow": timing_log(tmp_path, "slow", 12.5, 0.40), "fast": timing_log(tmp_path, "fast", 30.0, -0.05)}
    arguments = [CASES / "route_drc.rpt", CASES / "route.log"]
    done = run_script("--drc", arguments[0], "--route-log", arguments[1],
                      *[item for corner in order for item in ("--timing", f"{corner}={paths[corner]}")])
    assert done.returncode == 0, done.stderr
    result = figures(done)
    assert result["setup_slack_ns"] == pytest.approx(12.5)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)
    assert result["drc_violations"] == 3


@pytest.mark.parametrize("slow, fast, expected", [((1.0, 2.0), (3.0, 0.5), (1.0, 0.5)),
                                                 ((3.0, 0.5), (1.0, 2.0), (1.0, 0.5))])
def test_worst_picks_each_figure_apart(slow, fast, expected):
    timings = {"slow": {"setup_slack_ns": slow[0], "hold_slack_ns": slow[1]},
               "fast": {"setup_slack_ns": fast[0], "hold_slack_ns": fast[1]}}
    assert seq_figures.worst(timings, "setup_slack_ns")[0] == expected[0]
    assert seq_figures.worst(timings, "hold_slack_ns")[0] == expected[1]


def test_tool_warning_fails():
    text = "Warning: There is 1 input port missing set_input_delay.\n" + (CASES / "timing_slow.log").read_text()
    with pytest.raises(seq_figures.FigureError, match="missing set_input_delay"):
        seq_figures.read_timing(text, "slow")


def test_log_of_the_other_corner_fails():
    with pytest.raises(seq_figures.FigureError, match="not of the slow"):
        seq_figures.read_timing((CASES / "timing_fast.log").read_text(), "slow")


def test_garbled_slack_fails():
    with pytest.raises(seq_figures.FigureError, match="no number"):
        seq_figures.read_timing((CASES / "timing_garbled.log").read_text(), "slow")


def test_missing_slack_fails():
    text = (CASES / "timing_slow.log").read_text().replace("figure hold_slack_ns 0.3742\n", "")
    with pytest.raises(seq_figures.FigureError, match="hold_slack_ns"):
        seq_figures.read_timing(text, "slow")


def test_unannotated_nets_fail(tmp_path):
    path = timing_log(tmp_path, "slow", 49.5, 0.37, unannotated_nets=4)
    with pytest.raises(seq_figures.FigureError, match="no parasitics"):
        seq_figures.read_timing(path.read_text(), "slow")


def test_one_corner_alone_fails():
    done = run_script("--drc", CASES / "route_drc.rpt", "--route-log", CASES / "route.log",
                      "--timing", f"slow={CASES / 'timing_slow.log'}")
    assert done.returncode != 0 and "fast" in done.stderr and "slack" not in done.stdout


def test_missing_timing_log_fails(tmp_path):
    done = run_script("--drc", CASES / "route_drc.rpt", "--route-log", CASES / "route.log",
                      "--timing", f"slow={CASES / 'timing_slow.log'}", "--timing", f"fast={tmp_path / 'none.log'}")
    assert done.returncode != 0 and "missing" in done.stderr and done.stdout == ""


# ---------------------------------------------------------------- record
def test_die_size():
    assert seq_figures.die_size((CASES / "final.def").read_text()) == pytest.approx((178.505, 150.0))


def test_run_time_adds_user_and_system():
    wall, cpu = seq_figures.run_time((CASES / "time.txt").read_text())
    assert wall == pytest.approx(128.19)
    assert cpu == pytest.approx(131.98)


def test_garbled_run_time_fails():
    with pytest.raises(seq_figures.FigureError):
        seq_figures.run_time("Command exited with non-zero status 2\nwall 1.0 user 0.5 system 0.1\n")


def test_record_holds_both_corners(tmp_path):
    record = tmp_path / "results.txt"
    done = run_script("--drc", CASES / "route_drc.rpt", "--route-log", CASES / "route.log",
                      "--timing", f"slow={CASES / 'timing_slow.log'}", "--timing", f"fast={CASES / 'timing_fast.log'}",
                      "--record", record, "--def", CASES / "final.def", "--time", CASES / "time.txt",
                      "--sources", "0123abc", "--version", "OpenROAD=26Q2")
    assert done.returncode == 0, done.stderr
    text = record.read_text()
    assert "hold_slack_ns                0.374     0.130     0.130" in text
    assert "fanout_violations                0         2         2" in text
    assert "616 (33 registers)" in text and "178.5 x 150.0 um" in text and "2.2 CPU-min" in text
