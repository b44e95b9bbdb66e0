#!/usr/bin/env python3
# ----------------------------------------------------------------------
# knee.py  Knee and level crossing of the pixel transfer
# ----------------------------------------------------------------------
"""Knee and level-threshold crossing from the pixel_transfer deck.

The deck prints the delta-reset output of each pixel as idr_<level>_ua,
with the photocurrent in the name (idr_300p_ua, idr_10n_ua), for every
level in LEVELS, and the level threshold as ibtl_ua. The linear asymptote I = c + g x is fitted
at and below LINEAR_TOP, the log asymptote I = a + b ln x at and above
LOG_BOTTOM, and the knee is where they meet above the low-light peak of
their difference.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LOG_FILE = "run.log"
LEVELS = ("10p", "30p", "100p", "200p", "300p", "400p", "500p", "700p",
          "1n", "3n", "10n", "30n", "100n", "300n", "500n")
LINEAR_TOP = 400e-12
LOG_BOTTOM = 10e-9
MINIMUM_POINTS = 3
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OUTPUT_LINE = re.compile(rf"^idr_(\d+)([fpnu])_ua\s*=\s*(\S+)")
LEVEL_LINE = re.compile(r"^ibtl_ua\s*=\s*(\S+)")


class KneeError(Exception):
    pass


# ---------------------------------------------------------------- input
def number(text, name):
    if not re.fullmatch(NUMBER, text):
        raise KneeError(f"{name} is no number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise KneeError(f"{name} is not finite")
    return value


def read_log(path):
    """Photocurrents in A with their outputs in uA, and the level in uA."""
    path = Path(path)
    if not path.is_file():
        raise KneeError(f"{path} is missing")
    outputs, level = {}, None
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        found = OUTPUT_LINE.match(line)
        if found:
            digits, prefix, text = found.groups()
            current = int(digits) * PREFIX[prefix]
            name = f"idr_{digits}{prefix}_ua"
            if current in outputs:
                raise KneeError(f"{name} is printed twice")
            outputs[current] = number(text, name)
            continue
        found = LEVEL_LINE.match(line)
        if found:
            level = number(found.group(1), "ibtl_ua")
    if level is None:
        raise KneeError(f"{path} holds no ibtl_ua")
    missing = [name for name in LEVELS if int(name[:-1]) * PREFIX[name[-1]] not in outputs]
    if missing:
        raise KneeError(f"{path} lacks " + ", ".join(f"idr_{name}_ua" for name in missing))
    return outputs, level


# ---------------------------------------------------------------- asymptotes
def asymptotes(outputs):
    """(c, g) of the linear and (a, b) of the log asymptote."""
    low = sorted(x for x in outputs if x <= LINEAR_TOP)
    high = sorted(x for x in outputs if x >= LOG_BOTTOM)
    if len(low) < MINIMUM_POINTS or len(high) < MINIMUM_POINTS:
        raise KneeError(f"need {MINIMUM_POINTS} points at or below {LINEAR_TOP:g} A "
                        f"and at or above {LOG_BOTTOM:g} A, got {len(low)} and {len(high)}")
    slope, offset = np.polyfit(low, [outputs[x] for x in low], 1)
    per_neper, at_one = np.polyfit(np.log(high), [outputs[x] for x in high], 1)
    if slope <= 0 or per_neper <= 0:
        raise KneeError("the output does not rise with the photocurrent")
    return (offset, slope), (at_one, per_neper)


def knee(outputs):
    """Photocurrent in A where the two asymptotes meet."""
    (offset, slope), (at_one, per_neper) = asymptotes(outputs)

    def log_over_linear(x):
        return at_one + per_neper * math.log(x) - offset - slope * x

    # The difference peaks at b/g and falls on both sides of it.
    lower = per_neper / slope
    if log_over_linear(lower) <= 0:
        raise KneeError("the asymptotes do not meet")
    upper = lower
    while log_over_linear(upper) > 0:
        upper *= 2
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        if log_over_linear(middle) > 0:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def crossing(outputs, level):
    """Photocurrent in A where the output first rises through level."""
    points = sorted(outputs.items())
    if points[0][1] >= level:
        raise KneeError(f"the output is above {level:g} uA at the lowest photocurrent")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 < level <= y1:
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    raise KneeError(f"the output never reaches {level:g} uA")


# ---------------------------------------------------------------- main
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        outputs, level = read_log(Path(folder) / LOG_FILE)
        knee_current = knee(outputs)
        level_current = crossing(outputs, level)
    except KneeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"knee_na = {knee_current * 1e9:.4f}")
    print(f"ibtl_crossing_pa = {level_current * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
