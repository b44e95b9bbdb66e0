# ----------------------------------------------------------------------
# spice_run.py  Deck assembly, ngspice runs and their outputs
# ----------------------------------------------------------------------
"""Runs the model's decks through the header and netlist of a signoff run.

A deck names the run's files as $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
the project as $ROOT. A bench deck written for signoff, which names
neither, gets both after its title. Bench includes are copied in, so that the run's copy
in $SIGNOFF_DIR stands alone, and an include of a cell that the netlist
already holds is dropped, since the netlist carries the view under test
(the extraction of a drawn cell). A .param that the header sets is
dropped from the deck, because the header holds the corner's value.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR_LINE = re.compile(r"^\s*(?:Error\b|.*\berror:|.*Timestep too small|.*simulation\(s\) aborted"
                        r"|.*Simulation interrupted)", re.I | re.M)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
PARAM_LINE = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.I)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


class SpiceError(Exception):
    pass


# ---------------------------------------------------------------- environment
def environment():
    """Header, netlist and run folder of this signoff run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(", ".join(missing) + " not set")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
    return header, netlist, folder


def corner_value(name):
    """A number that signoff sets for the corner, such as SIGNOFF_VDD."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SpiceError(f"SIGNOFF_{name.upper()} is not finite")
    return value


def subcircuits(text):
    return {name.lower() for name in SUBCKT_LINE.findall(text)}


def header_parameters(header_text):
    return {found.group(1).lower() for found in map(PARAM_LINE.match, header_text.splitlines()) if found}


# ---------------------------------------------------------------- assembly
def assemble(deck, header, netlist, parameters=None):
    """Text of a stand-alone copy of deck for this run."""
    deck = Path(deck)
    header_text = Path(header).read_text()
    held_cells = subcircuits(Path(netlist).read_text())
    preset = header_parameters(header_text) | {name.lower() for name in (parameters or {})}
    places = {"$SIGNOFF_HEADER": str(header), "$SIGNOFF_NETLIST": str(netlist), "$ROOT": str(ROOT)}

    def expand(path, top):
        lines = path.read_text().splitlines()
        if top:
            out, lines = [lines[0]], lines[1:]
            out += [f".param {name} = {value}" for name, value in (parameters or {}).items()]
            if not any("$SIGNOFF_HEADER" in line for line in lines):
                out += [f".include {header}", f".include {netlist}"]
        else:
            out = []
        for line in lines:
            for place, value in places.items():
                line = line.replace(place, value)
            found = INCLUDE_LINE.match(line)
            if found and found.group(1) not in (str(header), str(netlist)):
                target = (path.parent / found.group(1)).resolve()
                if not target.is_file():
                    raise SpiceError(f"{path}: include {found.group(1)} is missing")
                defined = subcircuits(target.read_text())
                if defined and defined <= held_cells:
                    out.append(f"* {found.group(1)} comes from the netlist")
                    continue
                out += expand(target, top=False)
                continue
            found = PARAM_LINE.match(line)
            if found and found.group(1).lower() in preset:
                out.append(f"* {found.group(1)} is set above")
                continue
            if not top and line.strip().lower() == ".end":
                continue
            out.append(line)
        return out

    return "\n".join(expand(deck, top=True)) + "\n"


# ---------------------------------------------------------------- runs
def run(deck, folder, name, parameters=None, header=None, netlist=None):
    """Assembles deck as folder/name.sp, runs ngspice there and returns its log."""
    if header is None or netlist is None:
        header, netlist, _ = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(assemble(deck, header, netlist, parameters))
    return run_text(folder, name)


def write(folder, name, lines):
    """Writes folder/name.sp from its lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


def run_text(folder, name):
    """Runs folder/name.sp as it stands and returns its log."""
    folder = Path(folder)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"{log_path}: ngspice exited with {done.returncode}")
    check_log(log, log_path)
    return log


def check_log(log, where="log"):
    found = ERROR_LINE.search(log)
    if found:
        raise SpiceError(f"{where}: {found.group(0).strip()}")


# ---------------------------------------------------------------- outputs
def figures(log, names=()):
    """Every 'name = number' of a log, by lower-case name; each of names must be there."""
    values = {}
    for line in log.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            value = float(found.group(2))
            if math.isfinite(value):
                values[found.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SpiceError("no figure for " + ", ".join(missing))
    return values


def table(path, columns=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SpiceError(f"{path} holds a field that is no number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: rows do not match the {len(names)} names of its header")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a value that is not finite")
    # wrdata writes a complex vector as two columns under one name
    result, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in result:
            raise SpiceError(f"{path}: {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            result[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            result[name] = data[:, index]
            index += 1
    missing = [name for name in columns if name.lower() not in result]
    if missing:
        raise SpiceError(f"{path} lacks " + ", ".join(missing))
    return result
