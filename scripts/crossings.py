#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossings.py  Shortest bench of each block at the corner crossings
# ----------------------------------------------------------------------
"""Shortest bench of each block at the corner crossings."""
import argparse
import datetime
import subprocess
import sys
import tomllib

CONFIG = "crossings/crossings.toml"

# block, bench, sweep
RUNS = [
    ("pixel",       "pixel_pedestal",     None),
    ("pixel",       "pixel_log",          None),
    ("pixel",       "pixel_transfer",     None),
    ("vlogref",     "vlogref",            None),
    ("vrstref",     "vrstref_loop",       "iph=10p,500n"),
    ("vrstref",     "vrstref_settle",     "iph=10p,500n"),
    ("testmirror",  "testmirror_gain",    None),
    ("cci",         "cci_bus",            None),
    ("cci",         "cci_startup",        "ibus=0,1u"),
    ("srmem_pair",  "srmem_error",        None),
    ("integrator",  "integrator_loop",    None),
    ("integrator",  "integrator_startup", None),
    ("integrator",  "integrator_windows", None),
    ("integrator",  "integrator_wake",    None),
    ("comparator",  "comparator_offset",  None),
    ("column",      "column_flag",        "iph=30p,300p,2n,50n,200n,500n"),
]


def split_output(text, bench):
    """Figure lines, row lines and the netlists that signoff names."""
    figures, rows, netlists = [], [], ""
    for line in text.splitlines():
        if line.startswith(bench + " "):
            figures.append(line[len(bench) + 1:])
        elif line.startswith("row "):
            rows.append(line[4:])
        elif line.startswith("Not a sign-off. "):
            netlists = line[len("Not a sign-off. "):].split("; runs in")[0]
    if not figures:
        raise ValueError("%s printed no figures" % bench)
    if not netlists:
        raise ValueError("%s named no netlists" % bench)
    return figures, rows, netlists


def crossing_corners(path=CONFIG):
    """Name and description of each corner that the crossings file adds."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise ValueError("%s names no corners" % path)
    return [(corner["name"], "%s, %.1f V, %g C, passives %s"
             % (corner["process"], corner["vdd"], corner["temp"], corner["res"]))
            for corner in corners]


def run(bench, sweep, corners, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", "build/crossings/" + bench]
    if sweep:
        command += ["--at", sweep]
    result = subprocess.run(command, capture_output=True, text=True)
    return " ".join(command), result.stdout + result.stderr


def literal(lines):
    return "\n".join("   " + line for line in lines) if lines else "   (none)"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--output", default="doc/crossings.rst")
    args = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " with uncommitted changes"

    corners = crossing_corners()
    sections = []
    failed = 0
    for block, bench, sweep in RUNS:
        command, text = run(bench, sweep, [name for name, _ in corners], args.jobs)
        try:
            figures, rows, netlists = split_output(text, bench)
        except ValueError as error:
            failed += 1
            figures, rows, netlists = ["did not run: %s" % error] + text.splitlines()[-5:], [], "unknown"
        title = "%s, %s" % (block, bench)
        sections.append("%s\n%s\n\nRun: ``%s``\n\nNetlists, as signoff names them: %s. Any cell not\n"
                        "named there is extracted.\n\nFigures:\n\n::\n\n%s\n\nRows:\n\n::\n\n%s\n"
                        % (title, "-" * len(title), command, netlists, literal(figures), literal(rows)))
        print("%-12s %-20s %d figure lines, %d rows" % (block, bench, len(figures), len(rows)))
        sys.stdout.flush()

    corner_rows = "\n".join("   * - %s\n     - %s" % corner for corner in corners)
    head = """Corner crossings
================

This file is written by ``make crossings`` (scripts/crossings.py) and is
not edited by hand. It was made at commit %s on %s. Each block's shortest
bench was run once at each crossing below, outside CI, and every figure and
row verdict that signoff printed is kept here, misses included. The rows are
judged against the specification's limits. ``signoff sim`` judges every row
of a bench on every run it made, also at light levels and corners that the
row does not name, so a verdict below may concern a run outside its row
(full_scale at 30 pA, the crossing rows away from their levels, the power
rows away from tt). The design notes discuss the misses that apply.

The following table gives the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature and passives
%s

""" % (commit, datetime.date.today().isoformat(), corner_rows)
    with open(args.output, "w") as handle:
        handle.write(head + "\n".join(sections))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
