#----------------------------------------------------------------------
# test_cpu_time.py  Known answers for the CPU time table
#----------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import cpu_time  # noqa: E402

CASES = Path(__file__).parent / "cases" / "cpu_logs"


def test_reads_each_run_and_flags_the_one_over_budget():
    rows = cpu_time.collect(CASES)
    assert ("column_flag", "tt_iph_5n", 115.5, 54.0) in rows
    assert ("column_test", "tt_itest_1u", 88.25, 26.5) in rows
    text = cpu_time.table(rows)
    assert "     - 250.0\n     - 240\n     - no" in text
    assert "     - 115.5\n     - 240\n     - yes" in text
    assert "3, 134 us simulated, 7.6 CPU-min in all" in text
    assert "     - 26.5\n     - 88.2\n     - 150\n     - yes" in text


def test_worst_is_relative_to_budget_in_either_order(tmp_path):
    for first, second in ((100.0, 149.0), (149.0, 100.0)):
        folder = tmp_path / f"{first}"
        (folder / "column_flag" / "a").mkdir(parents=True)
        (folder / "column_test" / "b").mkdir(parents=True)
        (folder / "column_flag" / "a" / "run.log").write_text(f"simulated_us = 54\nTotal analysis time (seconds) = {first * 1.6}\n")
        (folder / "column_test" / "b" / "run.log").write_text(f"simulated_us = 54\nTotal analysis time (seconds) = {second}\n")
        text = cpu_time.table(cpu_time.collect(folder))
        expected = "column_flag a" if first > second else "column_test b"
        assert f"Nearest to its budget: {expected}" in text


def test_garbled_log_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "logs")
    (tmp_path / "logs" / "column_test" / "tt_itest_1u" / "run.log").write_text("Total analysis time (seconds) = \n")
    with pytest.raises(ValueError):
        cpu_time.collect(tmp_path / "logs")
    assert cpu_time.main([str(tmp_path / "logs")]) == 1


def test_missing_logs_fail(tmp_path):
    with pytest.raises(ValueError):
        cpu_time.collect(tmp_path)


def test_corner_filter_keeps_only_that_corner(tmp_path):
    for bench, point in (("column_flag", "tt_iph_5n"), ("column_flag", "ss_cold_iph_5n"), ("column_switch", "tt"),
                         ("column_switch", "ttx")):
        (tmp_path / bench / point).mkdir(parents=True)
        (tmp_path / bench / point / "run.log").write_text("simulated_us = 54\nTotal analysis time (seconds) = 60\n")
    rows = cpu_time.collect(tmp_path, "tt")
    assert [row[1] for row in rows] == ["tt_iph_5n", "tt"]
    with pytest.raises(ValueError):
        cpu_time.collect(tmp_path, "ff_hot")


def test_run_without_simulated_time_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "logs")
    log = tmp_path / "logs" / "column_flag" / "tt_iph_5n" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("simulated_us")))
    with pytest.raises(ValueError):
        cpu_time.collect(tmp_path / "logs")


def test_counts_of_each_run():
    counts = cpu_time.collect_counts(CASES)
    assert counts[("column_flag", "tt_iph_5n")] == {"iterations": 33650, "accepted": 10197, "rejected": 1021}
    assert counts[("column_test", "tt_itest_1u")] == {"iterations": 15000, "accepted": 4545, "rejected": 2907}
    text = cpu_time.counts_table(counts)
    assert "     - 10197\n     - 1021\n     - 33650\n     - 3.00" in text
    assert "Whole-column runs: 3, 79650 transient iterations in all." in text


def test_compare_halves_in_either_order(tmp_path):
    for name, iterations in (("a", 20000), ("b", 10000)):
        log = tmp_path / name / "column_test" / "tt_itest_1u" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"Transient iterations = {iterations}\nAccepted timepoints = {iterations // 4}\n"
                       "Rejected timepoints = 7\n")
    first = cpu_time.compare_table(cpu_time.collect_counts(tmp_path / "a"), cpu_time.collect_counts(tmp_path / "b"))
    assert "     - 20000\n     - 10000\n     - 0.50" in first
    assert "iterations 20000 before and 10000 after, 0.50 of before." in first
    second = cpu_time.compare_table(cpu_time.collect_counts(tmp_path / "b"), cpu_time.collect_counts(tmp_path / "a"))
    assert "     - 10000\n     - 20000\n     - 2.00" in second


def test_compare_needs_a_common_run(tmp_path):
    for name, point in (("a", "tt_iph_5n"), ("b", "tt_iph_10p")):
        log = tmp_path / name / "column_flag" / point / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("Transient iterations = 5\nAccepted timepoints = 5\nRejected timepoints = 0\n")
    with pytest.raises(ValueError):
        cpu_time.compare_table(cpu_time.collect_counts(tmp_path / "a"), cpu_time.collect_counts(tmp_path / "b"))
    assert cpu_time.main([str(tmp_path / "b"), "--before", str(tmp_path / "a")]) == 1


def test_missing_or_garbled_count_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "logs")
    log = tmp_path / "logs" / "column_flag" / "tt_iph_5n" / "run.log"
    text = log.read_text()
    log.write_text(text.replace("Rejected timepoints = 1021\n", ""))
    with pytest.raises(ValueError):
        cpu_time.collect_counts(tmp_path / "logs")
    log.write_text(text.replace("Accepted timepoints = 10197", "Accepted timepoints = many"))
    with pytest.raises(ValueError):
        cpu_time.collect_counts(tmp_path / "logs")
    assert cpu_time.main([str(tmp_path / "logs"), "--counts"]) == 1
