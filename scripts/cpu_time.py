#!/usr/bin/env python3
#----------------------------------------------------------------------
# cpu_time.py  CPU time of the whole-column runs against budget
#----------------------------------------------------------------------
"""Reads the run logs of the whole-column benches of a sign-off run and
prints each run's analysis time against its budget and its simulated time,
as a table for the documentation. With --counts it prints the solver counts
of each run instead (transient iterations, accepted and rejected time
points, from the rig's .options acct), and with --before those of two
folders side by side for the runs that both hold. Exits non-zero when a log
is missing its time line, its simulated time or a count."""

import argparse
import re
import sys
from pathlib import Path

BUDGET_S = {"column_flag": 240.0, "column_test": 150.0, "column_switch": 150.0}
TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
SIMULATED_LINE = re.compile(r"^simulated_us\s*=\s*([0-9.eE+-]+)(?:\s+at=\s*\S+)?\s*$", re.M)
COUNT_LINES = {
    "iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.M),
    "accepted":   re.compile(r"^Accepted timepoints = (\d+)\s*$", re.M),
    "rejected":   re.compile(r"^Rejected timepoints = (\d+)\s*$", re.M),
}


def one_number(pattern, text, what, log):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} {what} lines, expected one")
    return float(found[0])


def run_seconds(log):
    """Analysis time that ngspice printed at the end of one run."""
    return one_number(TIME_LINE, log.read_text(errors="replace"), "analysis time", log)


def run_microseconds(log):
    """Simulated time of one run, from the rig's simulated_us measure."""
    return one_number(SIMULATED_LINE, log.read_text(errors="replace"), "simulated_us", log)


def run_counts(log):
    """Transient iterations, accepted and rejected time points of one run."""
    text = log.read_text(errors="replace")
    return {name: int(one_number(pattern, text, name, log)) for name, pattern in COUNT_LINES.items()}


def run_logs(spec_folder, corner=""):
    """(bench, point, log) of every whole-column run under a spec folder, at one corner if given."""
    logs = []
    for bench in sorted(BUDGET_S):
        for log in sorted((spec_folder / bench).glob("*/run.log")):
            point = log.parent.name
            if not corner or point == corner or point.startswith(corner + "_"):
                logs.append((bench, point, log))
    if not logs:
        raise ValueError(f"{spec_folder}: no whole-column run logs")
    return logs


def collect(spec_folder, corner=""):
    """(bench, point, seconds, simulated us) of every whole-column run under a spec folder, at one corner if given."""
    return [(bench, point, run_seconds(log), run_microseconds(log)) for bench, point, log in run_logs(spec_folder, corner)]


def collect_counts(spec_folder, corner=""):
    """{(bench, point): counts} of every whole-column run under a spec folder, at one corner if given."""
    return {(bench, point): run_counts(log) for bench, point, log in run_logs(spec_folder, corner)}


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Run", "     - Simulated us", "     - CPU s", "     - Budget s", "     - Within"]
    for bench, point, seconds, simulated in rows:
        budget = BUDGET_S[bench]
        lines += [f"   * - {bench}", f"     - {point}", f"     - {simulated:.1f}", f"     - {seconds:.1f}",
                  f"     - {budget:.0f}", f"     - {'yes' if seconds <= budget else 'no'}"]
    total = sum(row[2] for row in rows)
    simulated = sum(row[3] for row in rows)
    worst = max(rows, key=lambda row: row[2] / BUDGET_S[row[0]])
    lines += ["", f"Whole-column runs: {len(rows)}, {simulated:.0f} us simulated, {total / 60:.1f} CPU-min in all.",
              f"Nearest to its budget: {worst[0]} {worst[1]} at {worst[2]:.1f} s of {BUDGET_S[worst[0]]:.0f} s."]
    return "\n".join(lines)


def counts_table(counts):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Run", "     - Accepted", "     - Rejected", "     - Iterations",
             "     - Iterations a time point"]
    for (bench, point), run in sorted(counts.items()):
        lines += [f"   * - {bench}", f"     - {point}", f"     - {run['accepted']}", f"     - {run['rejected']}",
                  f"     - {run['iterations']}", f"     - {run['iterations'] / (run['accepted'] + run['rejected']):.2f}"]
    total = sum(run["iterations"] for run in counts.values())
    lines += ["", f"Whole-column runs: {len(counts)}, {total} transient iterations in all."]
    return "\n".join(lines)


def compare_table(before, after):
    """Iterations and accepted points of the runs that both folders hold, after against before."""
    common = sorted(set(before) & set(after))
    if not common:
        raise ValueError("no run is in both folders")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Run", "     - Accepted before", "     - Accepted after",
             "     - Iterations before", "     - Iterations after", "     - After / before"]
    for key in common:
        old, new = before[key], after[key]
        lines += [f"   * - {key[0]}", f"     - {key[1]}", f"     - {old['accepted']}", f"     - {new['accepted']}",
                  f"     - {old['iterations']}", f"     - {new['iterations']}",
                  f"     - {new['iterations'] / old['iterations']:.2f}"]
    old_total = sum(before[key]["iterations"] for key in common)
    new_total = sum(after[key]["iterations"] for key in common)
    lines += ["", f"Runs in both: {len(common)}, iterations {old_total} before and {new_total} after, "
                  f"{new_total / old_total:.2f} of before."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", type=Path, help="build/signoff/NAME/spec of a sign-off run")
    parser.add_argument("--corner", default="", help="only the runs of this corner, such as tt")
    parser.add_argument("--counts", action="store_true", help="solver counts of each run in place of CPU time")
    parser.add_argument("--before", type=Path, help="spec folder of an earlier run, to compare solver counts with")
    args = parser.parse_args(argv)
    try:
        if args.before:
            print(compare_table(collect_counts(args.before, args.corner), collect_counts(args.spec_folder, args.corner)))
        elif args.counts:
            print(counts_table(collect_counts(args.spec_folder, args.corner)))
        else:
            print(table(collect(args.spec_folder, args.corner)))
    except ValueError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
