#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flag_band.py  Band of uncertain mode flags near the knee
# ----------------------------------------------------------------------
"""usage: python3 scripts/flag_band.py SPEC_FOLDER TOLERANCE_MV

Reads the model's transfer table at each corner of a sign-off run
(SPEC_FOLDER/model/CORNER/model_transfer.txt) and prints, for the slope
decision's last fall through zero, the photocurrents where the slope V_OD
passes +TOLERANCE_MV, zero and -TOLERANCE_MV, and I_DR at both edges.
Points between table rows are interpolated in log photocurrent.
"""

import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")


class BandError(Exception):
    pass


def read_table(path):
    """Photocurrent (A), I_DR (uA) and slope V_OD (mV) of every row."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            rows.append((float(words[0]), float(words[1]), float(words[2])))
        except (ValueError, IndexError):
            raise BandError(f"{path}: '{line}' is no table row") from None
    table = np.array(rows)
    if len(rows) < 2 or np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 0] <= 0):
        raise BandError(f"{path} holds no rising photocurrents")
    return table


def falling_crossing(current, slope, level):
    """Photocurrent of the last fall of slope through level, in log current."""
    logs = np.log10(current)
    found = None
    for k in range(len(slope) - 1):
        if slope[k] >= level > slope[k + 1]:
            share = (slope[k] - level) / (slope[k] - slope[k + 1])
            found = 10 ** (logs[k] + share * (logs[k + 1] - logs[k]))
    if found is None:
        raise BandError(f"the slope never falls through {level} mV")
    return found


def band(table, tolerance_mv):
    """(low, middle, high) photocurrent and I_DR at low and high."""
    if tolerance_mv <= 0:
        raise BandError("the tolerance must be positive")
    current, idr, slope = table[:, 0], table[:, 1], table[:, 2]
    low = falling_crossing(current, slope, tolerance_mv)
    middle = falling_crossing(current, slope, 0.0)
    high = falling_crossing(current, slope, -tolerance_mv)
    logs = np.log10(current)
    return low, middle, high, float(np.interp(np.log10(low), logs, idr)), float(np.interp(np.log10(high), logs, idr))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        tolerance = float(argv[2])
        for corner in CORNERS:
            low, middle, high, idr_low, idr_high = band(
                read_table(Path(argv[1]) / "model" / corner / "model_transfer.txt"), tolerance)
            print(f"{corner:8s} band {low * 1e9:.2f} to {high * 1e9:.2f} nA, slope zero at {middle * 1e9:.2f} nA, "
                  f"I_DR {idr_low:.2f} to {idr_high:.2f} uA")
    except (BandError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
