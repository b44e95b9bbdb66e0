#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tian.py  Loop gain and phase margin by Tian's method
# ----------------------------------------------------------------------
"""Phase margins of the integrator loops from the integrator_loop deck.

The deck breaks each loop with a series voltage probe (+ on the load side)
and a shunt current probe into the driving side, runs one AC analysis with
each probe, and writes the driving-side voltage v and the probe current i
of both runs as complex columns: NAME_v1 NAME_i1 NAME_v2 NAME_i2. It does
so once for each hold state, into one file per state.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

LOOPS = {"dm": "pm", "cm": "cm_pm"}
QUANTITIES = ("v1", "i1", "v2", "i2")
STATES = ("free", "hold_a", "hold_b")
DATA_FILE = "tian_{state}.txt"


class TianError(Exception):
    pass


# ---------------------------------------------------------------- input
def read_table(path):
    """Frequency and complex columns by name from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TianError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TianError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if header[0] != "frequency" or (len(header) - 1) % 2:
        raise TianError(f"{path} has no frequency column and complex pairs")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise TianError(f"{path} holds a value that is no number: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise TianError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise TianError(f"{path} holds a value that is not finite")
    columns = {}
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1]:
            raise TianError(f"{path}: column {header[index]} has no imaginary part")
        columns[header[index]] = data[:, index] + 1j * data[:, index + 1]
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise TianError(f"{path}: frequencies are not positive and rising")
    return frequency, columns


# ---------------------------------------------------------------- loop gain
def loop_gain(v1, i1, v2, i2):
    """Tian's loop gain from the voltage-probe run (1) and current-probe run (2)."""
    d = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    return -1 / (1 - 1 / d)


def phase_margin(frequency, gain):
    """Worst phase margin over every frequency where |T| falls through 1."""
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for k in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at = phase[k] + share * (phase[k + 1] - phase[k])
        # bring the phase at crossover into (-360, 0] before taking the margin
        margins.append(180 + (at - 360 * math.ceil(at / 360)))
    if not margins:
        raise TianError("the loop gain never falls through 1")
    return min(margins)


def margins(path):
    """Phase margin of each loop in one state's file, by figure stem."""
    frequency, columns = read_table(path)
    result = {}
    for loop, stem in LOOPS.items():
        names = [f"{loop}_{quantity}" for quantity in QUANTITIES]
        missing = [name for name in names if name not in columns]
        if missing:
            raise TianError(f"{path} lacks {', '.join(missing)}")
        result[stem] = phase_margin(frequency, loop_gain(*(columns[name] for name in names)))
    return result


def state_margins(folder):
    """Margins of every hold state. Every state must be present."""
    return {state: margins(Path(folder) / DATA_FILE.format(state=state)) for state in STATES}


# ---------------------------------------------------------------- main
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = state_margins(folder)
    except TianError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # each state under its own name, then every state under the judged name
    for state, values in result.items():
        for stem, value in values.items():
            print(f"{stem}_{state}_deg = {value:.3f}")
    for state, values in result.items():
        for stem, value in values.items():
            print(f"{stem}_deg = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
