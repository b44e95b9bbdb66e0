#!/usr/bin/env python3
# ----------------------------------------------------------------------
# seq_figures.py  Figures of the routed sequencer
# ----------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^srcs:.*$")
BOX = re.compile(rf"^bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
TIMING_LINE = re.compile(r"^figure (\S+) (\S+)$")
TOOL_MESSAGE = re.compile(r"^(Warning|Error)\b")
DIE_LINE = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", re.M)
UNITS_LINE = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;", re.M)
TIME_LINE = re.compile(rf"^wall ({NUMBER}) user ({NUMBER}) system ({NUMBER})$")

SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("unannotated_nets", "slew_violations", "capacitance_violations", "fanout_violations",
          "cells", "registers")
TIMING_FIGURES = SLACKS + COUNTS + ("cell_area_um2",)
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C", "fast": "sg13g2_stdcell_fast_1p32V_m40C"}


class FigureError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def number(text, name):
    if not re.fullmatch(NUMBER, text):
        raise FigureError(f"{name} is no number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise FigureError(f"{name} is not finite")
    return value


# ---------------------------------------------------------------- route DRC
def drc_report_count(text):
    """Violations listed in the detailed router's DRC report.

    Each violation is three lines: its type, its sources and its box.
    An empty report is a clean route.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FigureError(f"route DRC report has {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (VIOLATION.match(kind) and SOURCES.match(sources) and BOX.match(box)):
            raise FigureError(f"route DRC report unreadable near line {start + 1}: {kind!r}")
    return len(lines) // 3


def route_log_count(text):
    """The violation count of the router's last iteration."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FigureError("detailed route log gives no violation count")
    return int(counts[-1])


def drc_violations(report_path, log_path):
    listed = drc_report_count(read_text(report_path, "route DRC report"))
    logged = route_log_count(read_text(log_path, "detailed route log"))
    if listed != logged:
        raise FigureError(f"route DRC report lists {listed} violations, its log ends at {logged}")
    return listed


# ---------------------------------------------------------------- timing
def read_timing(text, corner):
    """Figures of one OpenSTA session, which must have run without a message."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if TOOL_MESSAGE.match(line):
            raise FigureError(f"OpenSTA at {corner}: {line}")
        found = TIMING_LINE.match(line)
        if not found:
            continue
        name, value = found.groups()
        if name in figures:
            raise FigureError(f"OpenSTA at {corner} gives {name} twice")
        figures[name] = value
    if figures.pop("corner", None) != corner:
        raise FigureError(f"OpenSTA log is not of the {corner} corner")
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FigureError(f"OpenSTA at {corner} gives no {', '.join(missing)}")
    values = {name: number(figures[name], f"{name} at {corner}") for name in TIMING_FIGURES}
    if values["unannotated_nets"]:
        raise FigureError(f"OpenSTA at {corner}: {values['unannotated_nets']:.0f} nets have no parasitics")
    if values["cells"] <= 0 or values["registers"] <= 0:
        raise FigureError(f"OpenSTA at {corner} read an empty netlist")
    return values


def worst(timings, name):
    """Smallest value of a figure over the corners, with its corner."""
    if not timings:
        raise FigureError("no corner was timed")
    corner = min(timings, key=lambda key: timings[key][name])
    return timings[corner][name], corner


# ---------------------------------------------------------------- record
def die_size(text):
    units = UNITS_LINE.search(text)
    box = DIE_LINE.search(text)
    if not units or not box:
        raise FigureError("final DEF gives no UNITS or DIEAREA")
    scale = int(units.group(1))
    left, bottom, right, top = (int(value) for value in box.groups())
    return (right - left) / scale, (top - bottom) / scale


def run_time(text):
    """Wall and CPU seconds summed over the timed commands."""
    wall = cpu = 0.0
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FigureError("the run time file is empty")
    for line in lines:
        found = TIME_LINE.match(line)
        if not found:
            raise FigureError(f"run time line unreadable: {line!r}")
        elapsed, user, system = (float(value) for value in found.groups())
        wall += elapsed
        cpu += user + system
    return wall, cpu


def record_text(drc, timings, die, times, sources, versions, cores):
    width, height = die
    wall, cpu = times
    slow = timings["slow"]
    rows = [("setup_slack_ns", "%.3f"), ("hold_slack_ns", "%.3f"), ("slew_violations", "%.0f"),
            ("capacitance_violations", "%.0f"), ("fanout_violations", "%.0f")]
    table = [f"{'Figure':<24}{'slow':>10}{'fast':>10}{'worst':>10}"]
    for name, style in rows:
        cells = [style % timings[corner][name] for corner in ("slow", "fast")]
        if name in SLACKS:
            cells.append(style % worst(timings, name)[0])
        else:
            cells.append(style % max(timings[corner][name] for corner in timings))
        table.append(f"{name:<24}" + "".join(f"{cell:>10}" for cell in cells))
    tools = "\n".join(f"{name:<24}{value}" for name, value in versions)
    return f"""\
#----------------------------------------------------------------------
# results.txt  Routed sequencer figures from the stock ORFS flow
#----------------------------------------------------------------------
# Made by flow/seq_flow.sh --record (make flow). Do not edit.

{'Sources':<24}rtl/sequencer.sv and flow/ at commit {sources}
{'Flow':<24}stock ORFS Makefile, platform ihp-sg13g2, synthesis to finish
{'Threads':<24}{cores} (NUM_CORES)
{'Clock':<24}clk at 100 ns (10 MHz)
{'Timing':<24}OpenSTA, one Liberty corner a session, propagated clock,
{'':<24}derate 0.95 early and 1.05 late, RC from the flow's OpenRCX SPEF
{'':<24}(the platform's one set of rules) at both corners
{'Liberty':<24}slow {LIBERTY['slow']}, fast {LIBERTY['fast']}
{tools}

Timing at each corner (worst is the smaller slack and the larger count):

{chr(10).join(table)}

{'drc_violations':<24}{drc} (final detailed route report)
{'Cells':<24}{slow['cells']:.0f} ({slow['registers']:.0f} registers), {slow['cell_area_um2']:.1f} um2 of cell area
{'Die':<24}{width:.1f} x {height:.1f} um
{'Run time':<24}{cpu / 60:.1f} CPU-min, {wall / 60:.1f} min wall (flow and both timing sessions)
"""


# ---------------------------------------------------------------- main
def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or corner not in LIBERTY:
        raise argparse.ArgumentTypeError(f"expected slow=FILE or fast=FILE, got {text!r}")
    return corner, path


def version_entry(text):
    name, separator, value = text.partition("=")
    if not separator or not value.strip():
        raise argparse.ArgumentTypeError(f"expected TOOL=VERSION, got {text!r}")
    return name, value.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed sequencer")
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", type=corner_file, action="append", required=True)
    parser.add_argument("--record")
    parser.add_argument("--def", dest="final_def")
    parser.add_argument("--time")
    parser.add_argument("--sources")
    parser.add_argument("--cores", default="1")
    parser.add_argument("--version", type=version_entry, action="append", default=[])
    options = parser.parse_args(argv)

    try:
        drc = drc_violations(options.drc, options.route_log)
        timings = {}
        for corner, path in options.timing:
            if corner in timings:
                raise FigureError(f"the {corner} corner is given twice")
            timings[corner] = read_timing(read_text(path, f"OpenSTA log of {corner}"), corner)
        if sorted(timings) != sorted(LIBERTY):
            raise FigureError("both the slow and the fast corner must be timed")
        setup, _ = worst(timings, "setup_slack_ns")
        hold, _ = worst(timings, "hold_slack_ns")

        if options.record:
            if not (options.final_def and options.time and options.sources):
                raise FigureError("a record needs --def, --time and --sources")
            text = record_text(drc, timings, die_size(read_text(options.final_def, "final DEF")),
                               run_time(read_text(options.time, "run time file")),
                               options.sources, options.version, options.cores)
            Path(options.record).write_text(text)
    except FigureError as error:
        print(f"seq_figures: {error}", file=sys.stderr)
        return 1

    for corner in ("slow", "fast"):
        for name in SLACKS:
            print(f"{name[:-3]}_{corner}_ns = {timings[corner][name]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
