#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_bench.py  Column model fitted at the corner of the run
# ----------------------------------------------------------------------
import math
import os
import re
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

import calibrate
import column_model as cm
import fitting
import netlist
import noise
import spice_run

HERE = Path(__file__).resolve().parent
WINDOW = 0.5e-6                  # integrating window, s
WINDOW_DC_RESISTANCE = 100e3     # across each integrating capacitor in the window noise deck, Ohm
BUS_SHUNT = 100e6                # the transient's shunt beside its bus current source, Ohm
# bus current into S in each cycle of the transient, so D stores 0 to 10 uA
STORED_BUS = (10e-6, 8.333e-6, 6.667e-6, 5e-6, 3.333e-6, 1.667e-6, 0.0)
HOLD_CYCLES = (0, 3, 6)          # cycles whose held gates the hold deck takes
TRANSFER_DEGREE = 3              # of the memory, restore and integrator transfers
RESTORE_BUS = 10e-6              # bus current while D samples
RELEASE_TO_FREE = 0.9e-6         # reset release to pd_free, as memory_tran measures them
FREE_TO_SAMPLE = 5.18e-6         # pd_free to pd_sample
DISTINCT_STEP = 0.2e-6           # smallest decade step of I_DR that stays distinct, as the log_step row
LINEARITY_STEP_UA = 0.05
RECORD = HERE / "linearity_record.txt"   # whole-column record that make linearity writes
TRANSFER_PER_DECADE = 8
EPSILON_OX = 3.9 * 8.8541878128e-12


class ModelError(Exception):
    pass


FAILURES = (spice_run.SpiceError, fitting.FitError, noise.NoiseError, netlist.NetlistError,
            calibrate.CalibrationError, ModelError)


# ---------------------------------------------------------------- kit data
def kit_folder(header):
    found = re.search(r"^\.lib\s+(\S+)/cornerMOShv\.lib", Path(header).read_text(), re.M)
    if not found:
        raise ModelError(f"{header} names no cornerMOShv.lib")
    return Path(found.group(1))


def mismatch_constants(header):
    """Pelgrom constants of the kit's hv MOS: A_VT in V um and A_beta as a fraction um, and t_ox."""
    folder = kit_folder(header)
    text = (folder / "sg13g2_moshv_mismatch.lib").read_text()
    constants = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            found = re.search(rf"sg13g2_hv_{kind}_{name}_mm\s*=\s*({spice_run.NUMBER})", text)
            if not found:
                raise ModelError(f"the kit's mismatch library has no sg13g2_hv_{kind}_{name}_mm")
            constants[kind, name] = float(found.group(1))
    parameters = (folder / "sg13g2_moshv_parm.lib").read_text()
    for kind in ("nmos", "pmos"):
        # the nominal oxide, without the corner's factor of a few per cent
        found = re.search(rf"toxo\s*=\s*'({spice_run.NUMBER})\*sg13g2_hv_{kind}_toxo'", parameters)
        if not found:
            raise ModelError(f"the kit's parameters have no toxo for hv {kind}")
        constants[kind, "tox"] = float(found.group(1))
    return constants


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(rf"({spice_run.NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ModelError(f"{text!r} is no number")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def cell_transistors(netlist_path, cell):
    """[(model, [d, g, s, b], W um, L um)] of the MOS in one cell of the netlist."""
    table = netlist.subcircuit_table(Path(netlist_path).read_text())
    if cell not in table:
        raise ModelError(f"the netlist has no cell {cell}")
    found = []
    for line in table[cell][1]:
        words = line.split()
        if len(words) > 5 and words[5].lower() in netlist.MOS_MODELS:
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            found.append((words[5].lower(), [node.lower() for node in words[1:5]],
                          spice_number(sizes["w"]) * 1e6, spice_number(sizes["l"]) * 1e6))
    return found


def devices_with_gate(devices, gates, kind=None):
    chosen = [device for device in devices if device[1][1] in gates and (kind is None or kind in device[0])]
    if not chosen:
        raise ModelError(f"no transistor with its gate on {sorted(gates)}")
    return chosen


def sigma_vt(constants, device):
    kind = "nmos" if "nmos" in device[0] else "pmos"
    return constants[kind, "delvto"] / math.sqrt(device[2] * device[3])


def sigma_beta(constants, device):
    kind = "nmos" if "nmos" in device[0] else "pmos"
    return constants[kind, "factuo"] / math.sqrt(device[2] * device[3])


# ---------------------------------------------------------------- decks
def readout_fit(vsg, vsd, current, ut):
    """EKV with mobility reduction through the readout sweep, least squares in A."""
    def residual(p):
        if p[0] <= 0 or p[2] <= 0.5 or p[3] < 0:
            return np.full(current.size, 1e3)
        return (cm.Transistor(*p, ut).current(vsg, vsd) - current) / 1e-6

    parameters = fitting.least_squares(residual, [1e-7, 0.6, 1.4, 0.1], scale=[1e-7, 1.0, 1.0, 0.1])
    return cm.Transistor(*parameters, ut)


def load_fit(vsg, vsd, current, ut):
    """EKV without mobility reduction through the log sweep, least squares in ln A."""
    def residual(p):
        if p[0] <= 0 or p[2] <= 0.5:
            return np.full(current.size, 1e3)
        return np.log(cm.Transistor(p[0], p[1], p[2], 0.0, ut).current(vsg, vsd) / current)

    parameters = fitting.least_squares(residual, [1e-7, 0.5, 1.4], scale=[1e-7, 1.0, 1.0])
    return cm.Transistor(parameters[0], parameters[1], parameters[2], 0.0, ut), np.max(np.abs(residual(parameters)))


def fit_pixel(folder, vdd, ut):
    log = spice_run.run(HERE / "pixel_dc.spice", folder, "pixel_dc")
    levels = spice_run.figures(log, ["vrst_v", "vlog_v", "vy_v", "vrst_c", "cspan_c"])
    readout = spice_run.table(folder / "pixel_readout.txt", ["v(pdr)", "i(vbusr)", "v(xpr.mid)", "v(xr)"])
    load = spice_run.table(folder / "pixel_log.txt", ["v(decades)", "v(pdl)", "v(vlog)"])
    dark = spice_run.table(folder / "pixel_dark.txt", ["v(pdd)", "i(vpdd)"])
    caps = spice_run.table(folder / "pixel_cap.txt", ["frequency"] + [f"i(vpc{index})" for index in range(8)])

    # readout: M2 and the select, bus voltage against bus current
    current = readout["i(vbusr)"]
    on = current > 1e-9
    vsg = vdd - readout["v(pdr)"][on]
    vsd = vdd - readout["v(xpr.mid)"][on]
    m2 = readout_fit(vsg, vsd, current[on], ut)
    strong = current > 0.1e-6
    r_select = np.polyfit(current[strong], readout["v(xpr.mid)"][strong] - readout["v(xr)"][strong], 1)[0]
    bus = fitting.polynomial(current, readout["v(xr)"], 2)
    readout_model = cm.Readout(m2, vdd, r_select, bus)
    readout_error = np.max(np.abs(readout_model.current(readout["v(pdr)"]) - current))

    # dark current into PD
    dark_fit = fitting.polynomial(dark["v(pdd)"], dark["i(vpdd)"], 1)

    # log load: at rest M1 carries the photocurrent and the dark current
    photocurrent = 1e-12 * 10 ** load["v(decades)"]
    v_pd = load["v(pdl)"]
    m1_current = photocurrent + fitting.evaluate(dark_fit, v_pd)
    used = photocurrent >= 100e-12
    m1, log_error = load_fit(v_pd[used] - load["v(vlog)"][used], v_pd[used] - levels["vrst_v"],
                             m1_current[used], ut)

    # PD capacitance at eight levels
    cap_voltage = levels["vrst_c"] + levels["cspan_c"] * np.arange(8)
    omega = 2 * math.pi * caps["frequency"][0].real
    cap_value = np.array([-caps[f"i(vpc{index})"][0].imag / omega for index in range(8)])
    return dict(readout=readout_model, m1=m1, dark=dark_fit, cap_voltage=cap_voltage, cap_value=cap_value,
                levels=levels, readout_error=readout_error, log_error=float(log_error))


def fit_path(folder):
    spice_run.run(HERE / "path_dc.spice", folder, "path_dc")
    data = spice_run.table(folder / "path_dc.txt", ["i(vitest)", "i(vmir)", "i(vbus)", "i(vz)"])
    mirror = fitting.polynomial(data["i(vitest)"], data["i(vmir)"], 3)
    conveyor = fitting.polynomial(data["i(vbus)"], -data["i(vz)"], 3)
    return mirror, conveyor


def run_memory(folder):
    names = ["pd_held", "pd_free", "pd_sample", "bus_s", "bus_r"]
    for k in range(len(STORED_BUS)):
        names += [f"{name}_{k}" for name in ("bus", "stored_s", "node_s", "gp_s", "gn_s", "restore_s", "stored_d",
                                             "node_d", "gp_d", "gn_d", "charge_d", "vod_d", "ina_d", "vcmi_d",
                                             "vod_t")]
    currents = {f"ia{k}": current for k, current in enumerate(STORED_BUS)}
    currents["ib"] = RESTORE_BUS
    log = spice_run.run(HERE / "memory_tran.spice", folder, "memory_tran", parameters=currents)
    return spice_run.figures(log, names)


def fit_memory(figures, conveyor_dc, vdd):
    cycles = range(len(STORED_BUS))
    bus = np.array([STORED_BUS[k] + (vdd - figures[f"bus_{k}"]) / BUS_SHUNT for k in cycles])
    stored_s = np.array([figures[f"stored_s_{k}"] for k in cycles])
    restore_s = np.array([figures[f"restore_s_{k}"] for k in cycles])
    stored_d = np.array([figures[f"stored_d_{k}"] for k in cycles])
    delivered_d = np.array([figures[f"charge_d_{k}"] / WINDOW for k in cycles])
    reading = np.array([figures[f"vod_d_{k}"] for k in cycles])

    # Z copy: the shape of the DC sweep, set to the stored currents of S,
    # which see the memory's own node voltage
    shift = fitting.polynomial(bus, stored_s - fitting.evaluate(conveyor_dc, bus), 1)
    conveyor = np.array(conveyor_dc, dtype=float)
    conveyor[:2] += shift
    memory = fitting.polynomial(stored_d, delivered_d, TRANSFER_DEGREE)
    restore = fitting.polynomial(stored_s, restore_s, TRANSFER_DEGREE)
    integrator = fitting.polynomial(delivered_d, reading, TRANSFER_DEGREE)
    gain = integrator[1]
    ibts = (figures["vod_t_2"] - figures["vod_t_0"]) / gain
    ibtl = (figures["vod_t_2"] - figures["vod_t_1"]) / gain
    conveyor_error = np.max(np.abs(fitting.evaluate(conveyor, bus) - stored_s))
    return dict(conveyor=conveyor, memory=memory, restore=restore, integrator=integrator, ibts=ibts, ibtl=ibtl,
                stored_d=stored_d, delivered_d=delivered_d, conveyor_error=conveyor_error,
                read_voltage=np.array([figures[f"ina_d_{k}"] for k in cycles]),
                node_voltage=np.array([figures[f"node_d_{k}"] for k in cycles]),
                vcmi=np.array([figures[f"vcmi_d_{k}"] for k in cycles]))


def hold_values(figures, prefix, cycle):
    return {f"{prefix}.{gate}": figures[f"{gate}_{cycle}"] for gate in ("gp_s", "gn_s", "gp_d", "gn_d")}


def fit_hold(folder, figures, memory):
    holds = {}
    for index, cycle in enumerate(HOLD_CYCLES):
        holds.update(hold_values(figures, f"xmem{index}", cycle))
    netlist.run(HERE / "memory_hold.spice", folder, "memory_hold", holds=holds,
                parameters={"vcmi": float(np.mean(memory["vcmi"]))}, probed=("xmem2.gn_d",))
    data = spice_run.table(folder / "memory_hold.txt", ["v-sweep"] + [f"i(v{side}{k})" for k in range(3) for side in "sd"])
    gate = spice_run.table(folder / "memory_gate.txt", ["frequency", "i(vhold_xmem2_gn_d)"])
    voltage = data["v-sweep"]
    # conductance of the delivered current against the output voltage
    conductance = np.array([-np.polyfit(voltage, data[f"i(vd{k})"], 1)[0] for k in range(3)])
    fine_gate = -gate["i(vhold_xmem2_gn_d)"][0].imag / (2 * math.pi * gate["frequency"][0].real)
    # injection and feedthrough: the error the memory would show if read at its own sampling voltage
    chosen = list(HOLD_CYCLES)
    error = memory["delivered_d"][chosen] - memory["stored_d"][chosen]
    injection = error - conductance * (memory["read_voltage"][chosen] - memory["node_voltage"][chosen])
    return dict(conductance=conductance, injection=injection, fine_gate=fine_gate, stored=memory["stored_d"][chosen],
                delivered=memory["delivered_d"][chosen], read_voltage=memory["read_voltage"][chosen],
                vcmi=memory["vcmi"][chosen])


# ---------------------------------------------------------------- noise
def reset_point(folder):
    """(log of the PD noise deck, M1's on-resistance in Ohm) in the hard reset."""
    log, _, points, devices = noise.run(HERE / "noise_pixel.spice", folder, "noise_pixel")
    m1 = [name for name, (_, nodes) in devices.items() if nodes[1] == "rstg" and "pd" in (nodes[0], nodes[2])]
    if len(m1) != 1:
        raise ModelError("the pixel noise deck has no single reset transistor on PD")
    return log, 1 / points[m1[0]]["gds"]


def noise_estimate(folder, pixel_fit, figures, memory, celsius, log):
    """Rms noise of I_DR by source (estimates from .noise), A, with log the PD noise deck's."""
    kelvin = celsius + 273.15
    spectrum_log = spice_run.figures(log, ["onoise_total"])
    # The photodiode model puts its junction behind series resistance, so
    # the full-band integral at PD sees only the capacitance wired to it
    # directly. The charge frozen at the release spreads over the whole PD
    # within a nanosecond, so the estimate takes kT over the PD capacitance
    # of the AC analysis.
    c_pd = float(np.interp(pixel_fit["levels"]["vrst_v"], pixel_fit["cap_voltage"], pixel_fit["cap_value"]))
    pd_volts = math.sqrt(noise.BOLTZMANN * kelvin / c_pd)
    pd_gain = abs(float(pixel_fit["readout"].gain(pixel_fit["levels"]["vrst_v"])[0]))
    pd_current = math.sqrt(2) * pd_gain * pd_volts

    parameters = {"pd_level": figures["pd_sample"], "vcmi": float(np.mean(memory["vcmi"]))}
    held = hold_values(figures, "xmem", 0)
    log_s, _, points_s, devices_s = noise.run(HERE / "noise_memory_s.spice", folder, "noise_memory_s",
                                              holds={node: value for node, value in held.items()
                                                     if node != "xmem.gn_s"}, parameters=parameters)
    gate_s = spice_run.figures(log_s, ["onoise_total"])["onoise_total"]
    gm_s = noise.gate_transconductance("xmem.gn_s", "xmem.n_s", points_s, devices_s)
    parameters["pd_level"] = pixel_fit["levels"]["vrst_v"]
    log_d, _, points_d, devices_d = noise.run(HERE / "noise_memory_d.spice", folder, "noise_memory_d",
                                              holds={node: value for node, value in held.items()
                                                     if node != "xmem.gn_d"}, parameters=parameters)
    gate_d = spice_run.figures(log_d, ["onoise_total"])["onoise_total"]
    gm_d = noise.gate_transconductance("xmem.gn_d", "xmem.n_d", points_d, devices_d)

    holds = {}
    holds.update(hold_values(figures, "xmema", 0))
    log_i, _, _, _ = noise.run(HERE / "noise_integrator.spice", folder, "noise_integrator", holds=holds)
    reset_volts = spice_run.figures(log_i, ["onoise_total"])["onoise_total"]
    window = spice_run.table(folder / "noise_window.txt", ["frequency", "onoise_spectrum"])
    gain = memory["integrator"][1]
    # The deck's 100k across each integrating capacitor flattens the
    # response below its corner. The density is raised back to that of a
    # pure integrator, as for a noise current into the integrating input.
    capacitance = 2 * WINDOW / gain
    corner = 1 / (2 * math.pi * WINDOW_DC_RESISTANCE * capacitance)
    density = window["onoise_spectrum"] * np.sqrt(1 + (corner / window["frequency"]) ** 2)
    window_volts = noise.window_total(window["frequency"], density, WINDOW)
    sources = {"pd_reset": pd_current, "memory_s": gm_s * gate_s, "memory_d": gm_d * gate_d,
               "integrator_window": window_volts / gain, "integrator_reset": reset_volts / gain}
    details = {"pd_capacitance": c_pd, "pd_full_band_volts": spectrum_log["onoise_total"], "pd_volts": pd_volts,
               "fine_gm_s": gm_s, "fine_gm_d": gm_d, "gate_volts_s": gate_s, "gate_volts_d": gate_d}
    return sources, details


# ---------------------------------------------------------------- model
def build_transfer(folder):
    """(column, parts) of the model at the corner of this run, without its noise and spreads.

    Only the decks that the photocurrent and test transfers need are run.
    """
    header, netlist_path, _ = spice_run.environment()
    folder = Path(folder)
    vdd = spice_run.corner_value("vdd")
    celsius = spice_run.corner_value("temp")
    ut = cm.thermal_voltage(celsius)

    pixel_fit = fit_pixel(folder, vdd, ut)
    mirror, conveyor_dc = fit_path(folder)
    figures = run_memory(folder)
    memory = fit_memory(figures, conveyor_dc, vdd)
    reset_log, r_reset = reset_point(folder)
    levels = pixel_fit["levels"]

    # release step and the select's coupling, from the dark pixel of the transient
    probe = cm.Pixel(pixel_fit["readout"], pixel_fit["m1"], levels["vrst_v"], levels["vlog_v"], r_reset,
                     pixel_fit["dark"], pixel_fit["cap_voltage"], pixel_fit["cap_value"], 0.0, 0.0)

    def drift(v, seconds):
        return float(fitting.evaluate(pixel_fit["dark"], v)) * seconds / float(probe.capacitance(v))

    release_step = figures["pd_free"] - figures["pd_held"] - drift(figures["pd_held"], RELEASE_TO_FREE)
    select_step = figures["pd_sample"] - figures["pd_free"] - drift(figures["pd_free"], FREE_TO_SAMPLE)
    select_charge = select_step * float(probe.capacitance(figures["pd_free"]))
    pixel = replace(probe, release_step=release_step, select_charge=select_charge)

    constants = mismatch_constants(header)
    comparator = cell_transistors(netlist_path, "comparator")
    inputs = devices_with_gate(comparator, {"inp", "inn"})
    crossed = [device for device in comparator
               if device[1][1] in {"om", "op"} and device[1][0] in {"om", "op"}]
    latch = [next((device for device in crossed if kind in device[0]), None) for kind in ("nmos", "pmos")]
    if len(crossed) != 4 or None in latch:
        raise ModelError(f"the comparator has {len(crossed)} cross-coupled transistors, not two pairs")
    # The latch pairs are referred to the input without the gain of the
    # input pair, which bounds the offset from above.
    comparator_sigma = math.sqrt(sum(2 * sigma_vt(constants, device) ** 2 for device in [inputs[0]] + latch))

    column = cm.Column(pixel, cm.Copy(mirror), cm.Copy(memory["conveyor"]), cm.Copy(memory["memory"]),
                       cm.Copy(memory["restore"]), cm.Integrator(memory["integrator"]),
                       memory["ibts"], memory["ibtl"], comparator_sigma)
    parts = dict(pixel_fit=pixel_fit, memory=memory, figures=figures, r_reset=r_reset, reset_log=reset_log,
                 constants=constants, netlist=netlist_path, celsius=celsius)
    return column, parts


def build(folder):
    """(column, report) of the model at the corner of this run."""
    folder = Path(folder)
    column, parts = build_transfer(folder)
    pixel_fit, memory, figures = parts["pixel_fit"], parts["memory"], parts["figures"]
    hold = fit_hold(folder, figures, memory)
    noise_sources, noise_details = noise_estimate(folder, pixel_fit, figures, memory, parts["celsius"],
                                                  parts["reset_log"])
    spreads = mismatch_spreads(column, parts["constants"], parts["netlist"], pixel_fit, noise_sources,
                               noise_details, hold, parts["r_reset"])
    report = dict(pixel_fit=pixel_fit, memory=memory, hold=hold, noise=noise_sources, noise_details=noise_details,
                  r_reset=parts["r_reset"], figures=figures, spreads=spreads, constants=parts["constants"])
    return column, report


def mismatch_spreads(column, constants, netlist_path, pixel_fit, noise_sources, noise_details, hold, r_reset):
    """Spreads under mismatch from Pelgrom's law with the kit's constants, A."""
    pixel_devices = cell_transistors(netlist_path, "pixel")
    m1 = devices_with_gate(pixel_devices, {"rstg"})[0]
    m2 = devices_with_gate(pixel_devices, {"pd"})[0]
    pixel = column.pixel
    dark = np.array([0.0])
    base = column.delta_reset(dark)[0]

    # release charge: its share of M1's channel charge moves with M1's threshold
    overdrive = pixel.v_reset - pixel.m1.threshold
    release_sigma = abs(pixel.release_step) * sigma_vt(constants, m1) / overdrive
    gain = abs(float(pixel.readout.gain(pixel.v_reset + pixel.release_step)[0]))
    from_m1 = gain * release_sigma

    # M2's threshold and gain, through the model
    shifted = replace(pixel.readout.m2, threshold=pixel.readout.m2.threshold + sigma_vt(constants, m2))
    moved = replace(column, pixel=replace(pixel, readout=replace(pixel.readout, m2=shifted)))
    from_m2_vt = abs(moved.delta_reset(dark)[0] - base)
    from_m2_beta = abs(base) * sigma_beta(constants, m2)
    pedestal = math.sqrt(from_m1 ** 2 + from_m2_vt ** 2 + from_m2_beta ** 2)

    # column offset: charge of the fine switch and its dummy onto the fine gate, S and D alike
    pair = cell_transistors(netlist_path, "srmem_pair")
    switch = devices_with_gate(pair, {"d_fi"})
    dummy = [device for device in pair if device[1][1] == "fib_d"]
    cox = EPSILON_OX / constants["nmos", "tox"]

    def charge_sigma(device, share):
        return share * cox * device[2] * device[3] * 1e-12 * sigma_vt(constants, device)

    sigma_charge = math.sqrt(sum(charge_sigma(device, 0.5) ** 2 for device in switch)
                             + sum(charge_sigma(device, 1.0) ** 2 for device in dummy))
    per_memory = noise_details["fine_gm_d"] * sigma_charge / hold["fine_gate"]
    offset = math.sqrt(2) * per_memory
    return dict(pedestal=pedestal, pedestal_m1=from_m1, pedestal_m2_vt=from_m2_vt, pedestal_m2_beta=from_m2_beta,
                offset=offset, comparator=column.comparator_sigma)


# ---------------------------------------------------------------- figures
def linearity(column, offset):
    """Worst |calibrated - ITEST| in % of full scale over 0 to 10 uA, for each sign of the offset."""
    itest_ua = np.arange(0.0, 10.0 + LINEARITY_STEP_UA / 2, LINEARITY_STEP_UA)
    base = column.test_reading(itest_ua * 1e-6)
    worst = 0.0
    for sign in (+1, -1):
        readings = base + sign * offset * column.integrator.gain
        points = {point: float(np.interp(point, itest_ua, readings)) for point in calibrate.POINTS_UA}
        fitted = calibrate.fit(points)
        error = np.abs(fitted.current(readings) - itest_ua)
        worst = max(worst, float(np.max(error)) / (cm.FULL_SCALE * 1e6) * 100)
    return worst, fitted


def recorded_linearity(path, corner):
    """Worst calibrated error in % FS of the whole-column record at corner.

    Each line of the record holds a corner, its worst error in % FS and the
    ITEST in uA where it falls. Lines starting with # are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 3:
                raise ValueError
            worst, level = float(fields[1]), float(fields[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: expected a corner, an error and an ITEST, got {text!r}") from None
        if not (math.isfinite(worst) and worst >= 0 and math.isfinite(level)):
            raise ModelError(f"{path}:{number}: not a worst error: {text!r}")
        if fields[0] in found:
            raise ModelError(f"{path}:{number}: corner {fields[0]} appears twice")
        found[fields[0]] = worst
    if corner not in found:
        raise ModelError(f"{path} holds no record at {corner}")
    return found[corner]


def square_law_error(column, crossing):
    """Worst departure of I_DR less its dark value from proportion to the
    photocurrent, relative, from 20 pA to where I_DR reaches crossing (A)."""
    photocurrent = 20e-12 * 10 ** np.linspace(0, 3, 31)
    dark, low, *rest = column.delta_reset(np.concatenate([[0.0, 10e-12], photocurrent]))
    gain = (low - dark) / 10e-12
    signal = np.array(rest) - dark
    inside = np.array(rest) <= crossing
    if inside.sum() < 2 or gain <= 0:
        raise ModelError("the linear range is too short for its square-law error")
    return float(np.max(np.abs(signal[inside] / (gain * photocurrent[inside]) - 1))) * 100


def transfer(column):
    decades = np.log10(500e-9 / 10e-12)
    photocurrent = 10e-12 * 10 ** np.linspace(0, decades, int(round(decades * TRANSFER_PER_DECADE)) + 1)
    delta_reset, slope, level, log = column.pixel_frame(photocurrent)
    return photocurrent, delta_reset, slope, level, log


def dynamic_range(column, noise_total, pedestal_sigma):
    """(dr_db, top, floor, low gain), the floor as a photocurrent.

    The top is 500 nA, or the last photocurrent from 1 nA up whose decade
    step of I_DR is at least DISTINCT_STEP.
    """
    low = np.array([10e-12, 20e-12])
    tops = 1e-9 * 10 ** np.arange(0, math.log10(500) + 1e-9, 0.05)
    tops = np.append(tops[tops < 500e-9 * (1 - 1e-9)], 500e-9)
    response = column.delta_reset(np.concatenate([low, tops, tops / 10]))
    low_gain = (response[1] - response[0]) / (low[1] - low[0])
    if low_gain <= 0:
        raise ModelError("I_DR does not rise with the photocurrent at the low end")
    floor = math.hypot(noise_total, pedestal_sigma) / low_gain
    steps = response[2:2 + tops.size] - response[2 + tops.size:]
    failing = np.flatnonzero(steps < DISTINCT_STEP)
    if failing.size and failing[0] == 0:
        raise ModelError("the decade step of I_DR at 1 nA is already below the distinct step")
    top = float(tops[failing[0] - 1]) if failing.size else float(tops[-1])
    return 20 * math.log10(top / floor), top, floor, low_gain


# ---------------------------------------------------------------- tables
def parameter_table(column, report, figures):
    pixel = column.pixel
    readout = pixel.readout
    memory, hold = report["memory"], report["hold"]
    rows = [
        ("vdd", spice_run.corner_value("vdd"), "V", "of the run"),
        ("temperature", spice_run.corner_value("temp"), "C", "of the run"),
        ("vrst", pixel.v_reset, "V", "pixel_dc"),
        ("vlog", pixel.v_log, "V", "pixel_dc, vlogref cell"),
        ("m2_specific_current", readout.m2.specific, "A", "pixel_dc readout sweep, EKV fit"),
        ("m2_threshold", readout.m2.threshold, "V", "pixel_dc readout sweep, EKV fit"),
        ("m2_slope_factor", readout.m2.slope, "", "pixel_dc readout sweep, EKV fit"),
        ("m2_mobility_reduction", readout.m2.mobility, "1/V", "pixel_dc readout sweep, EKV fit"),
        ("readout_fit_error", report["pixel_fit"]["readout_error"], "A", "worst over the readout sweep"),
        ("select_resistance", readout.r_select, "Ohm", "pixel_dc readout sweep"),
        ("m1_specific_current", pixel.m1.specific, "A", "pixel_dc log sweep, EKV fit"),
        ("m1_threshold", pixel.m1.threshold, "V", "pixel_dc log sweep, EKV fit"),
        ("m1_slope_factor", pixel.m1.slope, "", "pixel_dc log sweep, EKV fit"),
        ("log_fit_error", report["pixel_fit"]["log_error"], "ln A", "worst from 100 pA to 1 uA"),
        ("reset_resistance", pixel.r_reset, "Ohm", "noise_pixel operating point"),
        ("dark_current", float(fitting.evaluate(pixel.dark_coefficients, pixel.v_reset)), "A", "pixel_dc at VRST"),
        ("pd_capacitance_reset", float(pixel.capacitance(pixel.v_reset)), "F", "pixel_dc AC at VRST"),
        ("pd_capacitance_top", float(pixel.cap_value[-1]), "F", "pixel_dc AC at VDD - 0.8 V"),
        ("release_step", pixel.release_step, "V", "memory_tran dark pixel"),
        ("select_charge", pixel.select_charge, "C", "memory_tran dark pixel"),
        ("pedestal_model", float(column.delta_reset(np.array([0.0]))[0]), "A", "model, dark pixel"),
        ("pedestal_transient", report["figures"]["bus_r"] - report["figures"]["bus_s"], "A",
         "memory_tran dark pixel, 6 us frame, bus currents"),
        ("mirror_gain", column.mirror.gain, "", "path_dc"),
        ("mirror_offset", column.mirror.offset, "A", "path_dc"),
        ("conveyor_gain", column.conveyor.gain, "", "path_dc shape, memory_tran stored currents"),
        ("conveyor_offset", column.conveyor.offset, "A", "path_dc shape, memory_tran stored currents"),
        ("conveyor_fit_error", memory["conveyor_error"], "A", "worst at the stored currents"),
    ]
    for index, stored in enumerate(memory["stored_d"]):
        rows += [(f"memory_d_error_at_{stored * 1e6:.1f}u", memory["delivered_d"][index] - stored, "A",
                  "memory_tran, read into the integrator"),
                 (f"integrator_input_excursion_at_{stored * 1e6:.1f}u",
                  memory["read_voltage"][index] - memory["vcmi"][index], "V", "memory_tran, INA less VCMI")]
    for stored, injection, conductance in zip(hold["stored"], hold["injection"], hold["conductance"]):
        rows += [(f"memory_d_injection_at_{stored * 1e6:.1f}u", injection, "A",
                  "injection and feedthrough, read at the sampling voltage"),
                 (f"memory_d_output_conductance_at_{stored * 1e6:.1f}u", conductance, "S", "memory_hold")]
    rows += [
        ("memory_gain_error", column.memory.gain - 1, "", "memory_tran, linear term"),
        ("memory_offset", column.memory.offset, "A", "memory_tran"),
        ("restore_offset", column.restore.offset - 0.0, "A", "memory_tran, S sinking from Z, at zero stored"),
        ("fine_gate_capacitance", hold["fine_gate"], "F", "memory_hold AC"),
        ("integrator_offset", column.integrator.coefficients[0], "V", "memory_tran"),
        ("integrator_gain", column.integrator.gain, "V/A", "memory_tran, per 0.5 us window (nominal 1e5)"),
        ("integrator_curvature", column.integrator.coefficients[2], "V/A^2", "memory_tran"),
        ("integrator_cubic", column.integrator.coefficients[3], "V/A^3", "memory_tran"),
        ("ibts_seen", column.ibts, "A", "memory_tran threshold window"),
        ("ibtl_seen", column.ibtl, "A", "memory_tran threshold window"),
        ("comparator_sigma", column.comparator_sigma, "V", "Pelgrom, input and latch pairs, upper bound"),
    ]
    for name, value in report["noise"].items():
        rows.append((f"noise_{name}_estimate", value, "A rms", "estimate from .noise, in I_DR"))
    details = report["noise_details"]
    rows += [("noise_pd_full_band_estimate", details["pd_full_band_volts"], "V rms",
              "estimate, .noise at PD over 1 kHz to 100 GHz, direct capacitance only"),
             ("fine_gm_d", details["fine_gm_d"], "S", "noise_memory_d operating point")]
    for name, value in report["spreads"].items():
        rows.append((f"sigma_{name}", value, "A" if name != "comparator" else "V", "Pelgrom, kit mismatch constants"))
    for name, value in figures.items():
        rows.append((name, value, "", "figure"))
    width = max(len(row[0]) for row in rows)
    lines = [f"{'name':{width}s}  {'value':>13s}  {'unit':6s}  source"]
    lines += [f"{name:{width}s}  {value:13.6e}  {unit:6s}  {source}" for name, value, unit, source in rows]
    return "\n".join(lines) + "\n"


def transfer_table(rows, sigma):
    photocurrent, delta_reset, slope, level, log = rows
    lines = ["# photocurrent_a  i_dr_ua  slope_mv  level_mv  flag  flag_margin",
             "# The flag is log when the level reading is positive and the slope reading negative.",
             f"# Its margin is the deciding reading over the comparator's 3-sigma offset of {3e3 * sigma:.2f} mV."]
    for values in zip(photocurrent, delta_reset, slope, level, log):
        current, dr, slope_v, level_v, is_log = values
        deciding = min(level_v, -slope_v) if is_log else max(-level_v, slope_v)
        margin = deciding / (3 * sigma)
        lines.append(f"{current:.4e}  {dr * 1e6:9.5f}  {slope_v * 1e3:9.3f}  {level_v * 1e3:9.3f}  "
                     f"{'log' if is_log else 'lin'}  {margin:6.2f}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- main
def evaluate(column, report):
    noise_total = math.sqrt(sum(value ** 2 for value in report["noise"].values()))
    offset = 3 * report["spreads"]["offset"]
    systematic = float(column.test_current(np.array([0.0]))[0])
    linearity_pct, fitted = linearity(column, offset)
    dr_db, top, floor, low_gain = dynamic_range(column, noise_total, report["spreads"]["pedestal"])
    stored = np.linspace(0, cm.FULL_SCALE, 41)
    figures = {"linearity_pct": linearity_pct, "dr_db": dr_db, "noise_estimate_na": noise_total * 1e9,
               "memory_error_na": float(np.max(np.abs(column.memory(stored) - stored))) * 1e9,
               "restore_error_na": float(np.max(np.abs(column.restore(stored) - stored))) * 1e9,
               "square_law_error_pct": square_law_error(column, column.ibtl),
               "floor_estimate_pa": floor * 1e12, "top_na": top * 1e9, "low_gain_ua_per_na": low_gain * 1e-3,
               "offset_na": systematic * 1e9, "offset_3sigma_na": offset * 1e9,
               "pedestal_sigma_na": report["spreads"]["pedestal"] * 1e9}
    return figures, fitted


def main():
    try:
        _, _, folder = spice_run.environment()
        column, report = build(folder)
        figures, fitted = evaluate(column, report)
        rows = transfer(column)
        (folder / "model_transfer.txt").write_text(transfer_table(rows, column.comparator_sigma))
        calibrate.write_table(folder / "model_lookup.txt", fitted, "model")
        (folder / "model_parameters.txt").write_text(parameter_table(column, report, figures))
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    # The ratio to the whole-column record is left out where the record has
    # no figure at this corner, so only its own row fails.
    try:
        record = recorded_linearity(RECORD, os.environ.get("SIGNOFF_CORNER", ""))
        figures["linearity_record_pct"] = record
        figures["linearity_ratio"] = figures["linearity_pct"] / record
    except ModelError as error:
        print(f"note: {error}", file=sys.stderr)
    except ZeroDivisionError:
        print("note: the whole-column record reads no error", file=sys.stderr)
    figures["cpu_s"] = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
