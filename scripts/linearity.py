#!/usr/bin/env python3
# ----------------------------------------------------------------------
# linearity.py  Calibrated test-mode linearity of the whole column
# ----------------------------------------------------------------------
"""Calibrated test-mode linearity of the whole column on transistors."""
import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import calibrate  # noqa: E402

CONFIG = "signoff/biolinlog.toml"
BENCH = "column_test"
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS_UA = (0.0, 1.0, 2.0, 3.0, 5.0, 7.0, 8.0, 9.0, 10.0)
FULL_SCALE_UA = 10.0
# figure printed by column_test, and what it reads
READINGS = {"test_vod_mv": "integrator reading V_OD after the output window",
            "test_dro_ua": "mean DRO current in the output window"}
MAIN_READING = "test_vod_mv"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


# ---------------------------------------------------------------- parsing
def microamps(text):
    """ITEST of a run label such as 5u, 0 or 1.25e-06, in uA."""
    found = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ValueError("ITEST %r is no number" % text)
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0) * 1e6


def parse_runs(text, corner, bench=BENCH):
    """{ITEST in uA: {figure: value}} of the runs that `signoff sim` printed at one corner."""
    runs = {}
    pattern = re.compile(r"^%s %s itest=(\S+): (.*)$" % (re.escape(bench), re.escape(corner)), re.M)
    for label, items in pattern.findall(text):
        level = round(microamps(label), 6)
        if level in runs:
            raise ValueError("ITEST %g uA printed twice at %s" % (level, corner))
        figures = {}
        for item in items.split(","):
            name, _, value = item.strip().partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError("unreadable figure %r at %s, ITEST %g uA" % (item.strip(), corner, level)) from None
            if not math.isfinite(figures[name]):
                raise ValueError("figure %s is %s at %s, ITEST %g uA" % (name, value, corner, level))
        runs[level] = figures
    return runs


def netlists(text):
    """The view line that `signoff sim` prints, such as 'Schematic of pixel, cci'."""
    for line in text.splitlines():
        if line.startswith("Not a sign-off. "):
            return line[len("Not a sign-off. "):].split("; runs in")[0]
    raise ValueError("signoff named no netlists")


# ---------------------------------------------------------------- figures
def errors_pct_fs(readings):
    """Signed error of each calibrated reading in % FS, from {ITEST in uA: reading}.

    The readings at 0, 1 and 9 uA calibrate the column as model/calibrate.py
    does, and every level is then read back through that calibration.
    """
    for level, value in readings.items():
        if not (isinstance(value, float) and math.isfinite(value)):
            raise ValueError("reading at %g uA is not a finite number" % level)
    missing = [point for point in calibrate.POINTS_UA if point not in readings]
    if missing:
        raise ValueError("no reading at %s uA, which the calibration takes" % ", ".join("%g" % m for m in missing))
    try:
        fitted = calibrate.fit({point: readings[point] for point in calibrate.POINTS_UA})
    except calibrate.CalibrationError as error:
        raise ValueError(str(error)) from None
    return {level: (float(fitted.current(value)) - level) / FULL_SCALE_UA * 100
            for level, value in sorted(readings.items())}


def worst(errors):
    """(ITEST, error) of the largest error magnitude; the lower ITEST on a tie."""
    if not errors:
        raise ValueError("no errors to take the worst of")
    return max(sorted(errors.items()), key=lambda item: abs(item[1]))


def corner_record(runs, levels=LEVELS_UA):
    """{figure: {ITEST: error}} of one corner, every level present."""
    missing = [level for level in levels if level not in runs]
    if missing:
        raise ValueError("no run completed at %s uA" % ", ".join("%g" % level for level in missing))
    record = {}
    for name in READINGS:
        absent = [level for level in levels if name not in runs[level]]
        if absent:
            raise ValueError("%s missing at %s uA" % (name, ", ".join("%g" % level for level in absent)))
        record[name] = errors_pct_fs({level: runs[level][name] for level in levels})
    return record


def cpu_seconds(folder):
    """Analysis time of every run log under folder, in s."""
    times = []
    for log in sorted(Path(folder).rglob("run.log")):
        found = TIME_LINE.findall(log.read_text(errors="replace"))
        if found:
            times.append(float(found[-1]))
    return times


# ---------------------------------------------------------------- record
def run_corner(corner, out, jobs):
    levels = ",".join("%gu" % level if level else "0" for level in LEVELS_UA)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", "itest=" + levels,
               "--samples", "0", "-j", str(jobs), "--out", "%s/%s" % (out, corner)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    # signoff judges every row of the bench on every run and exits 1 on a
    # miss away from the row's own levels, so completion is read from the
    # printed figures
    return " ".join(command), result.stdout + result.stderr


def table(records):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - ITEST (uA)"]
    lines += ["     - %s (%% FS)" % corner for corner in records]
    for level in LEVELS_UA:
        lines.append("   * - %g" % level)
        for corner, record in records.items():
            lines.append("     - %+.3f" % record[level] if record else "     - not run")
    return "\n".join(lines)


def document(commit, view, commands, records, failures, times):
    worst_rows = []
    for corner in CORNERS:
        if corner in failures:
            worst_rows.append("   * - %s\n     - did not complete: %s\n     -" % (corner, failures[corner]))
            continue
        parts = []
        for name in READINGS:
            level, error = worst(records[corner][name])
            parts.append("%.3f %% FS (%g uA)" % (abs(error), level))
        worst_rows.append("   * - %s\n     - %s\n     - %s" % (corner, parts[0], parts[1]))
    sections = []
    for name, what in READINGS.items():
        title = "%s (%s)" % (what[0].upper() + what[1:], name)
        sections.append("%s\n%s\n\nThe following table gives the signed error of each level after calibration.\n\n%s\n"
                        % (title, "-" * len(title),
                           table({corner: records.get(corner, {}).get(name) for corner in CORNERS})))
    runs = "\n".join("   %s" % command for command in commands)
    cpu = ("%d runs, %.0f CPU-s in all, %.0f CPU-s at most (ngspice analysis time)"
           % (len(times), sum(times), max(times)) if times else "no analysis time found in the run logs")
    return """Linearity record of the whole column
====================================

This file is written by ``make linearity`` (scripts/linearity.py) and is not
edited by hand. It was made at commit %s on %s. The column_test bench was
run once at each ITEST level below, at each corner, outside CI, and each
run reads one test frame of the whole column on transistors. The netlists,
as signoff names them, are: %s. Every cell not named there is extracted,
so the memory pair is extracted and the rest is schematic. The readings at 0, 1 and 9 uA calibrate the column as model/calibrate.py
does, and every level is read back through that calibration. The error is
the calibrated current less ITEST, in %% of the 10 uA full scale.

The following table gives the worst error over the nine levels at each
corner, for the integrator reading (the one the production tester takes)
and for the DRO current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator reading
     - DRO current
%s

%s
Runs
----

%s.

::

%s
""" % (commit, datetime.date.today().isoformat(), view, "\n".join(worst_rows), "\n".join(sections), cpu, runs)


def record_text(commit, records):
    """The worst error of the integrator reading at each completed corner, for the model bench."""
    lines = ["# linearity_record.txt  Whole-column linearity, written by make linearity",
             "# commit %s, memory pair extracted, rest schematic, integrator reading" % commit,
             "# corner  worst error in % FS  at ITEST in uA"]
    for corner in CORNERS:
        if corner in records:
            level, error = worst(records[corner][MAIN_READING])
            lines.append("%-8s %.4f  %g" % (corner, abs(error), level))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/linearity")
    parser.add_argument("--output", default="doc/linearity.rst")
    parser.add_argument("--record", default="model/linearity_record.txt")
    args = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip() or "unknown"
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                      text=True, cwd=ROOT).stdout.strip():
        commit += " with uncommitted changes"

    commands, records, failures, views = [], {}, {}, []
    for corner in CORNERS:
        command, text = run_corner(corner, args.out, args.jobs)
        commands.append(command)
        try:
            views.append(netlists(text))
            records[corner] = corner_record(parse_runs(text, corner))
        except ValueError as error:
            failures[corner] = str(error)
            print("%-8s did not complete: %s (logs in %s/%s)" % (corner, error, args.out, corner))
            continue
        level, error = worst(records[corner][MAIN_READING])
        print("%-8s worst %.3f %% FS at %g uA" % (corner, abs(error), level))
        sys.stdout.flush()

    view = "; ".join(sorted(set(views))) or "unknown"
    times = cpu_seconds(args.out)
    (ROOT / args.output).write_text(document(commit, view, commands, records, failures, times))
    (ROOT / args.record).write_text(record_text(commit, records))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
