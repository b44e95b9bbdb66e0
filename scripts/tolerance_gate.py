#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tolerance_gate.py  Whole-column runs at a raised truncation tolerance
# ----------------------------------------------------------------------
"""Runs every whole-column run of the sign-off (column_flag, column_test and
column_switch at their corners, points and samples), the two of model_check
and the column_flag runs of the corner crossings in a copy of the tree whose
rig sets xtrtol to the given value, and writes which of them completed to
doc/tolerance_gate.rst. The rig may keep a truncation tolerance only when
every run completes one step above it. A run has completed when its log
holds its simulated time and its solver counts and no aborted transient.
Exits non-zero when a run did not complete or could not be read."""

import argparse
import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RIG = "benches/column_rig.spice"
XTRTOL_LINE = re.compile(r"^set xtrtol=\d+\s*$", re.M)
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)
COMPLETE = (re.compile(r"^simulated_us\s*=\s*[0-9.eE+-]+", re.M),
            re.compile(r"^Accepted timepoints = \d+\s*$", re.M))
COLUMN_BENCHES = ("column_flag", "column_test", "column_switch")
CROSSING_LEVELS = "30p,300p,2n,50n,200n,500n"

# group, configuration, benches, extra arguments
GROUPS = [
    ("sign-off", "signoff/biolinlog.toml", COLUMN_BENCHES, []),
    ("model_check", "signoff/biolinlog.toml", ("model_check",), []),
    ("crossings", "crossings/crossings.toml", ("column_flag",),
     ["--corner", "ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs",
      "--at", f"iph={CROSSING_LEVELS}", "--samples", "0"]),
]


def rig_xtrtol(text):
    found = XTRTOL_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"{RIG}: one 'set xtrtol=N' line expected")
    return int(found[0].split("=")[1])


def set_xtrtol(text, value):
    """The rig's text with its one xtrtol line set to value."""
    rig_xtrtol(text)
    return XTRTOL_LINE.sub(f"set xtrtol={value}", text)


def outcome(log):
    """'complete', or the first line that shows why the run did not complete."""
    if not log.is_file():
        return f"no log {log.name}"
    text = log.read_text(errors="replace")
    aborted = ABORTED.search(text)
    if aborted:
        start = text.rfind("\n", 0, aborted.start()) + 1
        end = text.find("\n", aborted.end())
        return text[start:end if end >= 0 else None].strip()
    for pattern in COMPLETE:
        if not pattern.search(text):
            return f"no line matching {pattern.pattern!r}"
    return "complete"


def column_logs(folder):
    """(bench, point, log) of every whole-column transient under a signoff sim folder."""
    found = []
    for bench_folder in sorted(path for path in (folder / "spec").glob("*") if path.is_dir()):
        for point in sorted(path for path in bench_folder.glob("*") if path.is_dir()):
            # model_check writes its column deck's log beside its own
            log = point / "column_flag.log" if bench_folder.name == "model_check" else point / "run.log"
            found.append((bench_folder.name, point.name, log))
    return found


def judge(folder):
    """(bench, point, outcome) of every run under a folder; fails when there is none."""
    rows = [(bench, point, outcome(log)) for bench, point, log in column_logs(folder)]
    if not rows:
        raise ValueError(f"{folder}: no runs")
    return rows


def record(groups, value, chosen, commit):
    lines = ["..", "   " + "-" * 70, "   tolerance_gate.rst  Whole-column runs at a raised truncation tolerance",
             "   " + "-" * 70, "",
             "Truncation tolerance gate", "=========================", "",
             "This file is written by ``make tolerance-gate`` (scripts/tolerance_gate.py) and",
             f"is not edited by hand. It was made at commit {commit} on {datetime.date.today()}, with",
             f"every whole-column run at xtrtol {value}, "
             + (f"one step above the {chosen} that the" if value == chosen + 1 else f"against the {chosen} that the"),
             "rig sets. Schematic, memory pair extracted, as in the sign-off.", "",
             "The following table counts the runs of each group that completed.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Group", "     - Runs", "     - Completed"]
    misses = []
    for name, rows in groups:
        done = sum(1 for row in rows if row[2] == "complete")
        lines += [f"   * - {name}", f"     - {len(rows)}", f"     - {done}"]
        misses += [(name, *row) for row in rows if row[2] != "complete"]
    lines.append("")
    if misses:
        lines += ["The following runs did not complete.", "", "::", ""]
        lines += [f"   {name} {bench} {point}: {why}" for name, bench, point, why in misses]
    else:
        lines.append("Every run completed.")
    return "\n".join(lines) + "\n", not misses


def prepare(tree, value):
    """A copy of the committed tree with the built sequencer and layout, its rig at xtrtol value."""
    if tree.exists():
        shutil.rmtree(tree)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", "HEAD"], capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive.stdout, check=True)
    for built in ("build/seq", "build/gds"):
        if not (ROOT / built).is_dir():
            raise ValueError(f"{built} is missing: run make seq layout first")
        shutil.copytree(ROOT / built, tree / built, symlinks=True)
    rig = tree / RIG
    rig.write_text(set_xtrtol(rig.read_text(), value))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--xtrtol", type=int, help="tolerance to run at (default: one above the rig's)")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "tolerance_gate")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "tolerance_gate.rst")
    args = parser.parse_args(argv)

    try:
        chosen = rig_xtrtol((ROOT / RIG).read_text())
        value = args.xtrtol if args.xtrtol is not None else chosen + 1
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        tree = args.work.resolve() / "tree"
        prepare(tree, value)
        groups = []
        for name, config, benches, extra in GROUPS:
            out = args.work.resolve() / name
            # signoff's verdict on the rows is not the gate's: a run that
            # completes and misses a row still completes
            with open(args.work.resolve() / f"{name}.log", "w") as log:
                subprocess.run(["signoff", "sim", config, *benches, "-j", str(args.jobs), "--out", str(out), *extra],
                               cwd=tree, stdout=log, stderr=subprocess.STDOUT)
            rows = judge(out)
            if name == "crossings" and len(rows) != 5 * len(CROSSING_LEVELS.split(",")):
                raise ValueError(f"crossings: {len(rows)} runs, 30 expected")
            groups.append((name, rows))
    except (ValueError, subprocess.CalledProcessError, OSError) as error:
        print(f"tolerance_gate: {error}", file=sys.stderr)
        return 1

    text, passed = record(groups, value, chosen, commit)
    args.record.write_text(text)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
