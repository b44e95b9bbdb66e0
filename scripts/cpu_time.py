#!/usr/bin/env python3
#----------------------------------------------------------------------
# cpu_time.py  CPU time of the whole-column runs against budget
#----------------------------------------------------------------------
"""Reads the run logs of the whole-column benches of a sign-off run and
prints each run's analysis time against its budget and its simulated time,
as a table for the documentation. Exits non-zero when a log is missing its
time line or its simulated time."""

import argparse
import re
import sys
from pathlib import Path

BUDGET_S = {"column_flag": 240.0, "column_test": 150.0, "column_switch": 150.0}
TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
SIMULATED_LINE = re.compile(r"^simulated_us\s*=\s*([0-9.eE+-]+)(?:\s+at=\s*\S+)?\s*$", re.M)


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


def collect(spec_folder, corner=""):
    """(bench, point, seconds, simulated us) of every whole-column run under a spec folder, at one corner if given."""
    rows = []
    for bench in sorted(BUDGET_S):
        for log in sorted((spec_folder / bench).glob("*/run.log")):
            point = log.parent.name
            if not corner or point == corner or point.startswith(corner + "_"):
                rows.append((bench, point, run_seconds(log), run_microseconds(log)))
    if not rows:
        raise ValueError(f"{spec_folder}: no whole-column run logs")
    return rows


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", type=Path, help="build/signoff/NAME/spec of a sign-off run")
    parser.add_argument("--corner", default="", help="only the runs of this corner, such as tt")
    args = parser.parse_args(argv)
    try:
        print(table(collect(args.spec_folder, args.corner)))
    except ValueError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
