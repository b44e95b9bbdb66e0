#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vrstref_tian.py  Phase margin of the VRST reference loop
# ----------------------------------------------------------------------
"""Phase margin of the VRST reference from the vrstref_loop deck.

The deck writes the line voltage and probe current of the voltage-probe
run and the current-probe run as complex columns lp_v1 lp_i1 lp_v2 lp_i2,
with the probes placed as in the integrator_loop deck, so the loop gain
and margin are those of tian.py.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tian  # noqa: E402

DATA_FILE = "tian_vrstref.txt"
COLUMNS = ("lp_v1", "lp_i1", "lp_v2", "lp_i2")


def loop_figures(path):
    """Phase margin in degrees and the loop gain in dB at the lowest frequency."""
    frequency, columns = tian.read_table(path)
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise tian.TianError(f"{path} lacks {', '.join(missing)}")
    gain = tian.loop_gain(*(columns[name] for name in COLUMNS))
    margin = tian.phase_margin(frequency, gain)
    return margin, 20 * np.log10(abs(gain[0]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        margin, low_gain = loop_figures(Path(folder) / DATA_FILE)
    except tian.TianError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dc_gain_db = {low_gain:.2f}")
    print(f"pm_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
