# ----------------------------------------------------------------------
# noise.py  Noise decks with fully-on switches as resistors
# ----------------------------------------------------------------------
"""Noise estimates from ngspice .noise.

The kit gives a fully-on switch transistor negative thermal noise, so every
noise deck is flattened, run once for its operating point, and run again
with each fully-on transistor replaced by a resistor of its on-resistance.
A transistor counts as fully on when its |VGS| is at least FULLY_ON_VGS,
its gds at least FULLY_ON_GDS and at least SWITCH_RATIO times its gm, which
is deep triode. The resistor keeps the thermal noise 4kT/R_on and drops the
transistor's capacitance, which is small beside the nodes that these decks
integrate. Held storage gates are set by a noiseless source at the voltage
that the memory transient left on them, since their own sampled noise is
counted where they were sampled.
"""

import math
import re

import numpy as np

import netlist
import spice_run

FULLY_ON_VGS = 1.0
FULLY_ON_GDS = 1e-6
SWITCH_RATIO = 10.0
WINDOW_AVERAGE = 4.0
BOLTZMANN = 1.380649e-23
OPERATING_LINE = re.compile(rf"^@n\.(\S+?)\.n(sg13_\w+)\[(gm|gds|vgs)\]\s*=\s*({spice_run.NUMBER})", re.M)


class NoiseError(Exception):
    pass


# ---------------------------------------------------------------- switches
def operating_point_commands(devices):
    lines = [".control", "op"]
    for name, (model, _) in sorted(devices.items()):
        path = f"@n.{name}.n{model}"
        lines.append(f"print {path}[gm] {path}[gds] {path}[vgs]")
    return lines + [".endc"]


def operating_points(log, devices):
    """{device name: {gm, gds, vgs}} read from the log of the operating-point run."""
    table = {}
    for found in OPERATING_LINE.finditer(log):
        table.setdefault(found.group(1), {})[found.group(3)] = float(found.group(4))
    missing = [name for name in devices if len(table.get(name, {})) != 3]
    if missing:
        raise NoiseError(f"no operating point for {len(missing)} transistors, first {missing[0]}")
    return table


def is_fully_on(point):
    return (abs(point["vgs"]) >= FULLY_ON_VGS and point["gds"] >= FULLY_ON_GDS
            and point["gds"] >= SWITCH_RATIO * abs(point["gm"]))


def replace_switches(flat_lines, devices, points):
    """Flat lines with every fully-on transistor as its on-resistance, and the names replaced."""
    replaced, out = [], []
    for line in flat_lines:
        words = line.split()
        name = words[0].lower()
        if name in devices and is_fully_on(points[name]):
            drain, _, source, _ = devices[name][1]
            out.append(f"R{name} {drain} {source} {1 / points[name]['gds']:.6g}")
            replaced.append(name)
        else:
            out.append(line)
    return out, replaced


# ---------------------------------------------------------------- runs
def run(deck, folder, name, holds=None, parameters=None):
    """Runs a noise deck for its operating point and then with its switches as resistors.

    Returns the log of the noise run, the names of the replaced transistors,
    and the operating point and nodes of every transistor. holds gives a
    voltage for each held node, by its flat name.
    """
    flat = netlist.FlatDeck(deck, holds, parameters)
    if not flat.devices:
        raise NoiseError(f"{deck}: no transistor in the noise deck")
    spice_run.write(folder, f"{name}_op", flat.lines(analysis=operating_point_commands(flat.devices)))
    points = operating_points(spice_run.run_text(folder, f"{name}_op"), flat.devices)
    quiet, replaced = replace_switches(flat.elements, flat.devices, points)
    spice_run.write(folder, name, flat.lines(elements=quiet))
    return spice_run.run_text(folder, name), replaced, points, flat.devices


def gate_transconductance(gate, drain, points, devices):
    """Sum of gm of the transistors with this gate and drain, such as a memory's fine pair."""
    found = [name for name, (_, nodes) in devices.items() if nodes[1] == gate and nodes[0] == drain]
    if not found:
        raise NoiseError(f"no transistor has gate {gate} and drain {drain}")
    return sum(points[name]["gm"] for name in found)


# ---------------------------------------------------------------- integrals
def window_total(spectrum_frequency, spectrum_density, window):
    """Rms of the change over a window of length window (s) of a signal with this density.

    The change over T weights the density by |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T).
    Above WINDOW_AVERAGE / T the weight is taken at its mean of 2, because
    the analysis points no longer resolve its ripple there.
    """
    frequency = np.asarray(spectrum_frequency, dtype=float)
    power = np.asarray(spectrum_density, dtype=float) ** 2
    weight = np.where(frequency * window < WINDOW_AVERAGE, 4 * np.sin(math.pi * frequency * window) ** 2, 2.0)
    return math.sqrt(np.trapezoid(power * weight, frequency))

