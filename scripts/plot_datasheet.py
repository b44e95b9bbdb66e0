#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_datasheet.py  Datasheet plots from a sign-off run
# ----------------------------------------------------------------------
"""usage: python3 scripts/plot_datasheet.py SPEC_FOLDER OUT_FOLDER RUN_NAME

SPEC_FOLDER is the spec folder that `signoff run signoff/biolinlog.toml`
leaves (build/signoff/biolinlog/spec). RUN_NAME is printed on every plot.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import flag_band  # noqa: E402
import tian  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- input
def printed(path):
    """Figures that an ngspice run printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def figure(path, name):
    """One printed figure, which must be there and finite."""
    value = printed(path).get(name)
    if value is None or not np.isfinite(value):
        raise PlotError(f"{path} prints no number for {name}")
    return value


def level(text):
    """A light level in a run folder's name (500n) in amperes."""
    match = re.fullmatch(r"([0-9.]+)([fpnum]?)", text)
    if not match:
        raise PlotError(f"'{text}' is no current")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def transfer_points(spec, corner):
    """(photocurrent, I_DR) of every column_flag run at one corner, by current."""
    points = []
    for run in sorted((Path(spec) / "column_flag").glob(f"{corner}_iph_*")):
        current = level(run.name[len(corner) + len("_iph_"):])
        points.append((current, 1e-6 * figure(run / "run.log", "dro_ua")))
    if not points:
        raise PlotError(f"no column_flag run at {corner} under {spec}")
    return sorted(points)


def model_transfer(spec, corner):
    """The model's transfer table at one corner: photocurrent and I_DR in amperes."""
    try:
        table = flag_band.read_table(Path(spec) / "model" / corner / "model_transfer.txt")
    except flag_band.BandError as error:
        raise PlotError(str(error)) from None
    return np.column_stack((table[:, 0], 1e-6 * table[:, 1]))


def memory_errors(spec, corner):
    """(stored current, error) of each write of the srmem_pattern run."""
    path = Path(spec) / "srmem_pattern" / corner / "run.log"
    figures = printed(path)
    points = []
    for memory in ("s", "d"):
        step = 1
        while f"error_{memory}{step}_na" in figures:
            stored = figures.get(f"stored_{memory}{step}")
            if stored is None:
                raise PlotError(f"{path} prints no stored_{memory}{step}")
            points.append((memory, stored, 1e-9 * figures[f"error_{memory}{step}_na"]))
            step += 1
    if not points:
        raise PlotError(f"{path} prints no memory errors")
    return points


# ---------------------------------------------------------------- plots
def plot_transfer(spec, out, run, pyplot):
    figure_, axes = pyplot.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = np.array(transfer_points(spec, corner))
        axes.plot(points[:, 0], 1e6 * points[:, 1], "o", color=COLOURS[corner],
                  label=f"{corner}, transistors")
        table = model_transfer(spec, corner)
        axes.plot(table[:, 0], 1e6 * table[:, 1], "-", color=COLOURS[corner],
                  label=f"{corner}, model")
    axes.set_xscale("log")
    axes.set_xlabel("Photocurrent (A)")
    axes.set_ylabel("I_DR (uA)")
    axes.set_title("Delta-reset output against photocurrent", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    stamp(figure_, run, "points: whole column, schematic with the memory pair extracted; lines: model")
    save(figure_, out / "transfer.png")


def plot_memory(spec, out, run, pyplot):
    figure_, axes = pyplot.subplots(figsize=(6, 4))
    for corner in CORNERS:
        for memory, marker in (("s", "o"), ("d", "s")):
            points = [(stored, error) for name, stored, error in memory_errors(spec, corner) if name == memory]
            points.sort()
            axes.plot([1e6 * p[0] for p in points], [1e9 * p[1] for p in points], marker + "-",
                      color=COLOURS[corner], label=f"{corner}, memory {memory.upper()}", alpha=0.8)
    axes.axhline(100, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-100, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Stored current (uA)")
    axes.set_ylabel("Memory error (nA)")
    axes.set_title("Memory error against stored current (srmem_pattern)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    stamp(figure_, run, "memory pair extracted, CCI and integrator schematic")
    save(figure_, out / "memory_error.png")


def plot_loop(spec, out, run, pyplot):
    figure_, (gain_axes, phase_axes) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        path = Path(spec) / "integrator_loop" / corner / tian.DATA_FILE.format(state="free")
        try:
            frequency, columns = tian.read_table(path)
            gain = tian.loop_gain(*(columns[f"dm_{q}"] for q in tian.QUANTITIES))
        except (tian.TianError, KeyError) as error:
            raise PlotError(f"{path}: {error}") from None
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=corner)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("Phase of T (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title("Integrator differential loop gain, both inputs free (Tian)", fontsize=10)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize=7)
    stamp(figure_, run, "schematic")
    save(figure_, out / "integrator_loop.png")


def stamp(figure_, run, view):
    figure_.text(0.01, 0.01, f"{run}; {view}", fontsize=6, color="dimgrey")


def save(figure_, path):
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    figure_.savefig(path, dpi=90)


# ---------------------------------------------------------------- main
def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    spec, out, run = Path(argv[1]), Path(argv[2]), argv[3]
    if not spec.is_dir():
        print(f"error: {spec} is no folder", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_transfer(spec, out, run, pyplot)
        plot_memory(spec, out, run, pyplot)
        plot_loop(spec, out, run, pyplot)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
