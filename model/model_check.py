#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_check.py  Column model against the whole column on transistors
# ----------------------------------------------------------------------
import os
import resource
import sys

import numpy as np

import model_bench
import spice_run

COLUMN_DECK = spice_run.ROOT / "benches" / "column_flag.spice"


def agreement(model_ua, column_ua):
    """|I_DR model - I_DR transistors| in % of full scale, both in uA."""
    for value in (model_ua, column_ua):
        if not np.isfinite(value):
            raise ValueError("a delta-reset output is not finite")
    return abs(model_ua - column_ua) / (model_bench.cm.FULL_SCALE * 1e6) * 100


def photocurrent():
    text = os.environ.get("SIGNOFF_IPH", "")
    if not text:
        raise model_bench.ModelError("SIGNOFF_IPH is not set")
    value = model_bench.spice_number(text)
    if not 0 <= value <= 1e-6:
        raise model_bench.ModelError(f"SIGNOFF_IPH of {text} is outside the column's range")
    return value


def main():
    try:
        _, _, folder = spice_run.environment()
        iph = photocurrent()
        log = spice_run.run(COLUMN_DECK, folder, "column_flag")
        column_ua = spice_run.figures(log, ["dro_ua"])["dro_ua"]
        column, _ = model_bench.build_transfer(folder)
        model_ua = float(column.delta_reset(np.array([iph]))[0]) * 1e6
        figure = agreement(model_ua, column_ua)
    except (*model_bench.FAILURES, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"agreement_pct = {figure:.6g}")
    print(f"dro_model_ua = {model_ua:.6g}")
    print(f"dro_column_ua = {column_ua:.6g}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
