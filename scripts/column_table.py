#!/usr/bin/env python3
# ----------------------------------------------------------------------
# column_table.py  Pixel frames of the whole column, one line a run
# ----------------------------------------------------------------------
"""Pixel frames of the whole column, one line a run."""
import argparse
import concurrent.futures
import math
import re
import subprocess
import sys

FIGURES = ("log_flag", "flag_ok", "dro_ua", "power_mw")


def parse_run(text, bench, level):
    """Figures of one run from the output of `signoff sim`."""
    pattern = re.compile(r"^%s \S+ iph=%s: (.*)$" % (re.escape(bench), re.escape(level)), re.M)
    match = pattern.search(text)
    if match is None:
        raise ValueError("no figures of %s at iph=%s" % (bench, level))

    figures = {}
    for item in match.group(1).split(","):
        name, _, value = item.strip().partition("=")
        if not value:
            raise ValueError("unreadable figure %r" % item)
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise ValueError("figure %s is %s" % (name, value))

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("run at iph=%s lacks %s" % (level, ", ".join(missing)))
    return figures


def table_line(level, figures):
    flag = "log" if figures["log_flag"] > 0.5 else "linear"
    verdict = "right" if figures["flag_ok"] > 0.5 else "WRONG"
    return "%-8s %-7s %-6s %8.3f %9.3f" % (level, flag, verdict, figures["dro_ua"], figures["power_mw"])


def run_level(config, bench, corner, level, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", "iph=" + level,
               "--samples", "0", "-j", "1", "--out", "%s/iph_%s" % (out, level)]
    result = subprocess.run(command, capture_output=True, text=True)
    # signoff also judges rows here and exits 1 on a miss, so a run counts
    # as complete when it printed its figures.
    return result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/biolinlog.toml")
    parser.add_argument("--bench", default="column_flag")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--levels", default="10p,100p,5n,500n")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/column")
    args = parser.parse_args()

    levels = args.levels.split(",")
    print("%s at %s, %d runs of about 2 CPU-min" % (args.bench, args.corner, len(levels)))
    print("%-8s %-7s %-6s %8s %9s" % ("iph", "flag", "", "I_DR/uA", "power/mW"))
    sys.stdout.flush()

    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {pool.submit(run_level, args.config, args.bench, args.corner, level, args.out): level
                for level in levels}
        for done in concurrent.futures.as_completed(runs):
            level = runs[done]
            try:
                print(table_line(level, parse_run(done.result(), args.bench, level)))
            except ValueError as error:
                failed += 1
                print("%-8s did not complete: %s (log in %s/iph_%s)" % (level, error, args.out, level))
            sys.stdout.flush()

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
