#!/usr/bin/env python3
# ----------------------------------------------------------------------
# calibrate.py  ITEST calibration and lookup table of one column
# ----------------------------------------------------------------------
"""ITEST calibration of one column.

The readings file holds one reading a line, as the ITEST in uA and the
column's reading (the integrator output V_OD, or any number proportional
to it), separated by white space. Lines starting with # are comments.
ITEST of 0, 1 and 9 uA must each appear exactly once, and no other:

    # column 17
    0   0.00333
    1   0.10360
    9   0.90497

The reading at 0 is subtracted first, so the column offset stays out of
the fit. The rest follows r = gain I / (1 - k I), with r the reading less
the zero, I in uA, and the calibrated current is I = r / (gain + k r).

The lookup table file starts with the column name and the three fitted
numbers, each on a line of its own as a name and a value, then the line
"table", then one row for every 0.1 uA from -0.5 to 12 uA holding the raw
reading and the current in uA that it stands for:

    column 17
    zero   3.330000000e-03
    gain   1.002809830e-01
    k      -1.095346441e-04
    table
    -4.681323773e-02  -0.50
    -3.678415077e-02  -0.40
    ...

Readings that are missing, repeated, not numbers, not finite or not rising
from 0 to 1 to 9 uA fail with a message, and no table is written.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

POINTS_UA = (0.0, 1.0, 9.0)
TABLE_LOW_UA = -0.5
TABLE_HIGH_UA = 12.0
TABLE_STEP_UA = 0.1


class CalibrationError(Exception):
    pass


@dataclass
class Calibration:
    zero: float
    gain: float          # reading per uA at low current
    k: float             # per uA

    def current(self, reading):
        """Calibrated current in uA of a raw reading."""
        r = np.asarray(reading, dtype=float) - self.zero
        return r / (self.gain + self.k * r)

    def reading(self, current_ua):
        """Raw reading that the fitted column gives at current_ua."""
        current = np.asarray(current_ua, dtype=float)
        return self.zero + self.gain * current / (1 - self.k * current)


# ---------------------------------------------------------------- fit
def fit(readings):
    """Calibration from {ITEST in uA: reading} at 0, 1 and 9 uA."""
    if sorted(readings) != list(POINTS_UA):
        raise CalibrationError(f"readings must be at ITEST of 0, 1 and 9 uA exactly, got {sorted(readings)}")
    values = [readings[point] for point in POINTS_UA]
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise CalibrationError("a reading is not a finite number")
    zero, one, nine = values
    if not zero < one < nine:
        raise CalibrationError(f"readings do not rise from 0 to 1 to 9 uA: {zero:g}, {one:g}, {nine:g}")
    r1, r9 = one - zero, nine - zero
    k = (r9 - 9 * r1) / (9 * (r9 - r1))
    gain = r1 * (1 - k)
    calibration = Calibration(zero, gain, k)
    table = np.arange(TABLE_LOW_UA, TABLE_HIGH_UA + TABLE_STEP_UA / 2, TABLE_STEP_UA)
    if np.any(1 - k * table <= 0) or np.any(np.diff(calibration.reading(table)) <= 0):
        raise CalibrationError(f"the fit (gain {gain:g}, k {k:g}) does not rise over "
                               f"{TABLE_LOW_UA} to {TABLE_HIGH_UA} uA")
    return calibration


# ---------------------------------------------------------------- files
def read_readings(path):
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path} is missing")
    readings = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise CalibrationError(f"{path}:{number}: expected ITEST and a reading, got {text!r}")
        try:
            itest, reading = float(fields[0]), float(fields[1])
        except ValueError:
            raise CalibrationError(f"{path}:{number}: not a number: {text!r}") from None
        if not (math.isfinite(itest) and math.isfinite(reading)):
            raise CalibrationError(f"{path}:{number}: not finite: {text!r}")
        if itest in readings:
            raise CalibrationError(f"{path}:{number}: ITEST {itest:g} uA appears twice")
        readings[itest] = reading
    return readings


def table_text(calibration, column):
    lines = [f"column {column}", f"zero   {calibration.zero:.9e}", f"gain   {calibration.gain:.9e}",
             f"k      {calibration.k:.9e}", "table"]
    for current in np.round(np.arange(TABLE_LOW_UA, TABLE_HIGH_UA + TABLE_STEP_UA / 2, TABLE_STEP_UA), 2) + 0.0:
        lines.append(f"{float(calibration.reading(current)):.9e}  {current:.2f}")
    return "\n".join(lines) + "\n"


def write_table(path, calibration, column):
    Path(path).write_text(table_text(calibration, column))


def read_table(path):
    """(column, Calibration, readings, currents) of a lookup table file."""
    lines = Path(path).read_text().splitlines()
    try:
        heads = dict(line.split(None, 1) for line in lines[:4])
        if lines[4].strip() != "table":
            raise ValueError
        calibration = Calibration(float(heads["zero"]), float(heads["gain"]), float(heads["k"]))
        rows = np.array([[float(field) for field in line.split()] for line in lines[5:]])
    except (ValueError, KeyError, IndexError):
        raise CalibrationError(f"{path} is not a lookup table") from None
    return heads["column"].strip(), calibration, rows[:, 0], rows[:, 1]


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="ITEST calibration of one column into a lookup table")
    parser.add_argument("readings", type=Path, help="readings at ITEST of 0, 1 and 9 uA")
    parser.add_argument("table", type=Path, help="lookup table to write")
    parser.add_argument("--column", default="0", help="name of the column in the table")
    args = parser.parse_args(argv)
    try:
        calibration = fit(read_readings(args.readings))
    except CalibrationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(args.table, calibration, args.column)
    print(f"gain = {calibration.gain:.6e}")
    print(f"k = {calibration.k:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
