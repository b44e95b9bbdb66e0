#!/usr/bin/env python3
# ----------------------------------------------------------------------
# srmem_pair.py  Layout of the matched memory pair
# ----------------------------------------------------------------------
"""Draw the memory pair from the kit's PCells and write its GDS.

usage: $PYTHON_EXE layout/srmem_pair.py OUT.gds
"""
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}

# ---------------------------------------------------------------- sizes (um)
GAP       = 0.60    # Activ to Activ along a row
LINE      = 0.16    # Metal1 lines from the devices
TRACK     = 0.24    # Metal2 tracks
RISER     = 0.24    # Metal3 risers
PITCH     = 0.50    # track pitch
VIA       = 0.19    # Via1 to Via4
FIRST     = 1.20    # row edge to the first track
STUB      = 0.55    # row edge to the Via1 of a lifted pin
GATE_STUB = 0.13    # the same from a gate pin, Via1 on the contact
ROW_SPACE = 7.50    # PMOS Activ top to NMOS Activ bottom


# ---------------------------------------------------------------- devices
# Each device is (name, kind, w, l, left net, gate net, right net), with {m}
# for the memory. The D half is the mirror image of the S half.
PMOS_HALF = [
    ("TP0", "ntap1", 1.0, 0.78, "VDD", None, None),
    ("ISP", "p", 1.0, 0.40, "VDD", "{m}_SMP", "SMPB_{m}"),
    ("ICP", "p", 1.0, 0.40, "VDD", "{m}_CO", "COB_{m}"),
    ("IFP", "p", 1.0, 0.40, "VDD", "{m}_FI", "FIB_{m}"),
    ("KP1", "p", 1.0, 0.40, "VDD", "{m}_SMP", "K1_{m}"),
    ("KP2", "p", 1.0, 0.40, "K1_{m}", "{m}_OUT", "K2_{m}"),
    ("KP3", "p", 1.0, 0.40, "K2_{m}", "{m}_PARK", "KEEP_{m}"),
    ("SSP", "p", 2.0, 0.40, "IN_{m}", "SMPB_{m}", "N_{m}"),
    ("SC",  "p", 0.5, 0.40, "N_{m}", "COB_{m}", "GP_{m}"),
    ("TP1", "ntap1", 1.0, 0.78, "VDD", None, None),
]

NMOS_HALF = [
    ("TN0", "ptap1", 1.0, 0.78, "VSS", None, None),
    ("ISN", "n", 0.5, 0.45, "VSS", "{m}_SMP", "SMPB_{m}"),
    ("ICN", "n", 0.5, 0.45, "VSS", "{m}_CO", "COB_{m}"),
    ("IFN", "n", 0.5, 0.45, "VSS", "{m}_FI", "FIB_{m}"),
    ("KN1", "n", 0.5, 0.45, "VSS", "{m}_SMP", "KEEP_{m}"),
    ("KN2", "n", 0.5, 0.45, "KEEP_{m}", "{m}_OUT", "VSS"),
    ("KN3", "n", 0.5, 0.45, "VSS", "{m}_PARK", "KEEP_{m}"),
    ("SSN", "n", 1.0, 0.45, "IN_{m}", "{m}_SMP", "N_{m}"),
    ("SO",  "n", 4.0, 0.45, "N_{m}", "{m}_OUT", "OUT_{m}"),
    ("SK",  "n", 4.0, 0.45, "VCMI", "{m}_PARK", "N_{m}"),
    ("SKK", "n", 2.0, 0.45, "N_{m}", "KEEP_{m}", "VCMI"),
    ("SJ",  "n", 0.5, 0.45, "IBJ", "{m}_CO", "GN_{m}"),
    ("SF",  "n", 0.6, 0.45, "N_{m}", "{m}_FI", "GN_{m}"),
    ("SD",  "n", 0.3, 0.45, "GN_{m}", "FIB_{m}", "GN_{m}"),
    ("TN1", "ptap1", 1.0, 0.78, "VSS", None, None),
]

# The memory nodes leave both rows from their far edges, into the channel
# between the rows, and so do the gates of the switches on the fine gate.
# No phase line then runs beside the storage gates' wiring, and no keeper
# or phase line beside the memory node's.
MEMORY_NODES = ("N_S", "N_D")
BACK_GATES = ("SJ_", "SF_", "SD_")

# Common-centroid arrays, every unit drawn with its source on the left.
COARSE = "XSDDSSDDSX"   # X: dummy
FINE   = "XSDJJDSX"


def coarse_unit(index, letter):
    if letter == "X":
        return ("PX%d" % index, "p", 2.0, 2.0, "VDD", "VDD", "VDD")
    return ("PC%d" % index, "p", 2.0, 2.0, "VDD", "GP_" + letter, "N_" + letter)


def fine_unit(index, letter):
    if letter == "X":
        return ("NX%d" % index, "n", 1.0, 2.0, "VSS", "VSS", "VSS")
    if letter == "J":
        return ("NJ%d" % index, "n", 1.0, 2.0, "VSS", "IBJ", "IBJ")
    return ("NF%d" % index, "n", 1.0, 2.0, "VSS", "GN_" + letter, "N_" + letter)


def half(devices, memory, mirror):
    """One memory's side of a row, outer end first."""
    out = []
    for name, kind, w, l, left, gate, right in devices:
        nets = [None if net is None else net.format(m=memory) for net in (left, gate, right)]
        if mirror and kind in ("p", "n"):
            nets = [nets[2], nets[1], nets[0]]
        out.append((name + "_" + memory, kind, w, l, *nets))
    return out[::-1] if mirror else out


def row_devices(half_devices, units):
    return half(half_devices, "S", False) + units + half(half_devices, "D", True)


# ---------------------------------------------------------------- drawing
class Drawing:
    def __init__(self):
        technology = db.Technology()
        technology.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
        db.Technology.register_technology(technology)
        self.layout = db.Layout()
        self.layout.technology_name = technology.name
        self.layout.dbu = technology.dbu
        self.top = self.layout.create_cell("srmem_pair")
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def pcell(self, kind, w, l):
        """Kit cell, made once for each size."""
        key = (kind, w, l)
        if key not in self.pcells:
            if kind in ("p", "n"):
                name = "pmosHV" if kind == "p" else "nmosHV"
                params = {"w": "%gu" % w, "l": "%gu" % l, "ng": 1}
            elif kind == "cmim":
                name, params = "cmim", {"w": "%gu" % w, "l": "%gu" % l}
            else:
                name, params = kind, {"w": "%gu" % w, "l": "%gu" % l}
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((box.bbox().to_dtype(self.layout.dbu) for box in region.merged().each()),
                      key=lambda box: box.left)


class Pin:
    """A device terminal, where its Metal1 leaves the device."""

    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


def place_row(drawing, devices, y_edge, facing, side):
    """Place a row centred on x = 0, every Activ edge on y_edge.

    facing is +1 for a row whose terminals leave upwards, -1 downwards.
    The memory nodes and the gates of BACK_GATES leave from the far edge.
    Returns the front pins, the back pins and the Activ boxes by kind.
    """
    widths = []
    for name, kind, w, l, *nets in devices:
        widths.append(l + 0.68 if kind in ("p", "n") else w)
    x = -(sum(widths) + GAP * (len(widths) - 1)) / 2
    front, back, activ = [], [], {}
    for (name, kind, w, l, left, gate, right), width in zip(devices, widths):
        height = w if kind in ("p", "n") else l
        y = y_edge - height if facing > 0 else y_edge
        cell = drawing.pcell(kind, w, l)
        drawing.place(cell, x, y)
        activ.setdefault(kind, []).append(db.DBox(x, y, x + width, y + height))
        if kind in ("p", "n"):
            strips = drawing.shapes_of(cell, "Metal1")
            gate_x = x + drawing.shapes_of(cell, "GatPoly")[0].center().x
            far_edge = y_edge - facing * height
            for net, strip in ((left, strips[0]), (right, strips[-1])):
                if net in MEMORY_NODES:
                    back.append(Pin(net + "." + side, x + strip.center().x, far_edge, side))
                else:
                    front.append(Pin(net, x + strip.center().x, y_edge, side))
            if name.startswith(BACK_GATES):
                gate_pad(drawing, gate_x, far_edge, -facing)
                back.append(Pin(gate, gate_x, far_edge - facing * 0.09, side))
            else:
                gate_pad(drawing, gate_x, y_edge, facing)
                front.append(Pin(gate, gate_x, y_edge + facing * 0.09, side))
        else:
            metal = drawing.shapes_of(cell, "Metal1")[0]
            edge = y + (metal.top if facing > 0 else metal.bottom)
            front.append(Pin(left, x + metal.center().x, edge, side))
        x += width + GAP
    return front, back, activ


def gate_pad(drawing, x, y_edge, facing):
    """Poly landing and contact just beyond the Activ edge."""
    drawing.box("GatPoly", x - 0.15, y_edge, x + 0.15, y_edge + facing * 0.37)
    drawing.box("Cont", x - 0.08, y_edge + facing * 0.14, x + 0.08, y_edge + facing * 0.30)
    drawing.box("Metal1", x - 0.08, y_edge + facing * 0.09, x + 0.08, y_edge + facing * 0.35)


# ---------------------------------------------------------------- routing
def cut(drawing, layer, x, y):
    drawing.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def route_channel(drawing, pins, tracks, y_first, direction, landings=(), spans=None, lifted=None):
    """Metal1 from every pin to its net's track, Metal2 along the tracks.

    landings lists (net, x) where a Metal3 riser lands on a track, and
    spans gives tracks that no pin reaches (shields) their extent. Pins of
    a lifted net leave in Metal3 from a Metal1 stub of the given length.
    Returns the y of every net's track.
    """
    lifted = lifted or {}
    track_y = {net: y_first + direction * PITCH * index for net, index in tracks.items()}
    reach = {net: list(extent) for net, extent in (spans or {}).items()}
    for pin in pins:
        y = track_y[pin.net]
        if pin.net in lifted:
            y_stub = pin.y + direction * lifted[pin.net]
            start = min(pin.y * direction, (y_stub - 0.145 * direction) * direction) * direction
            drawing.box("Metal1", pin.x - 0.105, start, pin.x + 0.105, y_stub + direction * 0.285)
            drawing.box("Metal2", pin.x - 0.195, y_stub - 0.195, pin.x + 0.195, y_stub + 0.195)
            cut(drawing, "Via1", pin.x, y_stub)
            cut(drawing, "Via2", pin.x, y_stub)
            riser(drawing, pin.x, y_stub, y)
            cut(drawing, "Via2", pin.x, y)
        else:
            drawing.box("Metal1", pin.x - LINE / 2, pin.y, pin.x + LINE / 2, y)
            drawing.box("Metal1", pin.x - 0.105, y - 0.145, pin.x + 0.105, y + 0.145)
            cut(drawing, "Via1", pin.x, y)
        reach.setdefault(pin.net, []).append(pin.x)
    for net, x in landings:
        if net not in track_y:
            continue
        if any(abs(pin.x - x) < 0.4 for pin in pins if pin.net == net):
            raise SystemExit("riser of %s lands on a pin at x = %.2f" % (net, x))
        reach.setdefault(net, []).append(x)
        cut(drawing, "Via2", x, track_y[net])

    segments = {}
    for net, xs in reach.items():
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if right - left < 0.7:
            left, right = (left + right) / 2 - 0.35, (left + right) / 2 + 0.35
        y = track_y[net]
        drawing.box("Metal2", left, y - TRACK / 2, right, y + TRACK / 2)
        segments.setdefault(tracks[net], []).append((left, right, net))
    for index, row in segments.items():
        row.sort()
        for (_, right, net), (left, _, other) in zip(row, row[1:]):
            if left - right < 0.30:
                raise SystemExit("track %d: %s and %s too close" % (index, net, other))

    for side in set(pin.side for pin in pins):
        lines = sorted((pin for pin in pins if pin.side == side), key=lambda pin: pin.x)
        for pin, other in zip(lines, lines[1:]):
            if other.x - pin.x < 0.37 and other.net != pin.net:
                raise SystemExit("pins of %s and %s too close at x = %.2f" % (pin.net, other.net, pin.x))
    return track_y


def riser(drawing, x, y_from, y_to):
    """Metal3 between two Via2 at x."""
    low, high = min(y_from, y_to), max(y_from, y_to)
    drawing.box("Metal3", x - RISER / 2, low - 0.145, x + RISER / 2, high + 0.145)


def via_stack(drawing, x, y):
    """Via3 and Via4 from a Metal3 end up to a Metal5 pad."""
    cut(drawing, "Via3", x, y)
    drawing.box("Metal4", x - 0.20, y - 0.20, x + 0.20, y + 0.20)
    cut(drawing, "Via4", x, y)
    drawing.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)


def capacitor(drawing, size, x_centre, y_edge, facing, plate, rail):
    """Storage cap_cmim beside a channel, top plate and rail brought down.

    y_edge is the Metal5 edge facing the channel. plate and rail are
    (x, track y): the top plate leaves through TopMetal1 to a Metal5
    island, and the bottom plate through a Metal5 tab.
    """
    y_mim = y_edge + facing * 0.6
    y_cell = y_mim if facing > 0 else y_mim - size
    drawing.place(drawing.pcell("cmim", size, size), x_centre - size / 2, y_cell)
    y_stack = y_edge - facing * 0.81

    plate_x, plate_track = plate
    drawing.box("TopMetal1", plate_x - 0.82, y_stack - facing * 0.63,
                plate_x + 0.82, y_mim + facing * 1.5)
    drawing.box("TopVia1", plate_x - 0.21, y_stack - 0.21, plate_x + 0.21, y_stack + 0.21)
    via_stack(drawing, plate_x, y_stack)
    riser(drawing, plate_x, y_stack, plate_track)

    rail_x, rail_track = rail
    drawing.box("Metal5", rail_x - 0.31, y_stack, rail_x + 0.31, y_edge + facing * 0.1)
    via_stack(drawing, rail_x, y_stack)
    riser(drawing, rail_x, y_stack, rail_track)


def plate_shield(drawing, size, y_edge, facing):
    """Rail strip in TopMetal1 between the S and D capacitors at x = 0.

    Without it the two top plates face each other across the gap, and
    about 1.2 fF couples one memory's storage gate to the other's.
    """
    y_mim = y_edge + facing * 0.6
    y_far = y_mim + facing * size
    drawing.box("Metal5", -CAP_GAP / 2 + 0.3, y_mim, CAP_GAP / 2 - 0.3, y_far)
    drawing.box("TopMetal1", -SHIELD / 2, y_mim, SHIELD / 2, y_far)
    for step in range(int(size - 1.4) + 1):
        y = y_mim + facing * (0.7 + step)
        drawing.box("TopVia1", -0.21, y - 0.21, 0.21, y + 0.21)


# ---------------------------------------------------------------- plan
# Tracks of the channel above the PMOS row and below the NMOS row, 0 next
# to the row. Nets with {m} take the same track in both memories. The
# storage gates lie between supply shields (VDD.n, VSS.n), far from the
# row, and no phase line of their own memory runs beside them.
UPPER_TRACKS = {
    "VDD":   0,
    "VDD.1": 10,
    "GP_S":  11,
    "VDD.2": 12,
    "GP_D":  13,
    "VDD.3": 14,
}
UPPER_SIDE = {
    "{m}_SMP":  1,
    "K2_{m}":   1,
    "{m}_CO":   2,
    "K1_{m}":   2,
    "SMPB_{m}": 3,
    "COB_{m}":  4,
    "{m}_FI":   5,
    "IN_{m}":   5,
    "FIB_{m}":  6,
    "{m}_OUT":  7,
    "{m}_PARK": 8,
    "KEEP_{m}": 9,
}
LOWER_TRACKS = {
    "VSS":   0,
    "IBJ":   1,
    "VCMI":  2,
    "VSS.1": 10,
    "GN_S":  11,
    "VSS.2": 12,
    "GN_D":  13,
    "VSS.3": 14,
}
LOWER_SIDE = {
    "{m}_SMP":  1,
    "OUT_{m}":  1,
    "SMPB_{m}": 2,
    "{m}_OUT":  2,
    "COB_{m}":  3,
    "{m}_PARK": 3,
    "{m}_CO":   4,
    "IN_{m}":   4,
    "{m}_FI":   5,
    "FIB_{m}":  6,
    "KEEP_{m}": 7,
}
# Channel between the rows, 0 lowest. Each memory node has a track for
# each row, joined by a Metal3 jumper, so that the two rows' lines never
# meet.
BACK_TRACKS = {
    "N_S.lower": 3,
    "N_D.lower": 4,
    "N_D.upper": 5,
    "N_S.upper": 6,
}
BACK_SIDE = {
    "{m}_FI":   0,
    "FIB_{m}":  1,
    "{m}_CO":   2,
}
BACK_FIRST = 1.70   # NMOS Activ bottom to the first track between the rows
JUMPERS = {"N_S": -16.5, "N_D": 16.5}

# Metal3 risers joining the channels, x of memory S (D is mirrored)
RISERS = {
    "SMPB_{m}": -31.2,
    "COB_{m}":  -30.6,
    "{m}_CO":   -30.0,
    "{m}_FI":   -29.4,
    "FIB_{m}":  -28.8,
    "{m}_SMP":  -28.2,
    "{m}_OUT":  -27.6,
    "{m}_PARK": -27.0,
    "KEEP_{m}": -26.4,
    "IN_{m}":   -25.8,
}

# Capacitor sizes and where their plates and rails come down (memory S).
# The S and D capacitors stand CAP_GAP apart, with a rail shield between.
COARSE_CAP = {"size": 20.0, "plate": -16.0, "rail": -14.2}
FINE_CAP   = {"size": 18.0, "plate": -14.0, "rail": -12.0}
CAP_GAP    = 5.24   # MIM to MIM, room for the shield and TopMetal1 spacing
SHIELD     = 2.00   # TopMetal1 width of the shield

PORTS = ["VDD", "VSS", "IN_S", "OUT_S", "IN_D", "OUT_D", "VCMI", "IBJ",
         "S_SMP", "S_CO", "S_FI", "S_OUT", "S_PARK",
         "D_SMP", "D_CO", "D_FI", "D_OUT", "D_PARK"]


def expand(table):
    """Table with {m} written out for both memories."""
    out = {}
    for key, value in table.items():
        for memory in "SD":
            out[key.format(m=memory)] = value
    return out


def well_layers(drawing, upper_activ, lower_activ):
    """NWell over the PMOS row, thick oxide over both, pSD over PMOS groups."""
    pmos = db.DBox()
    for box in upper_activ["p"] + upper_activ["ntap1"]:
        pmos += box
    drawing.box("NWell", pmos.left - 0.62, pmos.bottom - 0.62, pmos.right + 0.62, pmos.top + 0.62)

    every = db.DBox()
    for boxes in list(upper_activ.values()) + list(lower_activ.values()):
        for box in boxes:
            every += box
    drawing.box("ThickGateOx", every.left - 0.7, every.bottom - 0.7, every.right + 0.7, every.top + 0.7)

    taps = sorted(box.left for box in upper_activ["ntap1"])
    for left_tap, right_tap in zip(taps, taps[1:]):
        group = [box for box in upper_activ["p"] if left_tap < box.left < right_tap]
        if group:
            bottom = min(box.bottom for box in group)
            top = max(box.top for box in group)
            drawing.box("pSD", group[0].left - 0.18, bottom - 0.4, group[-1].right + 0.18, top + 0.4)


def shield_spans(tracks, guarded, reach_of):
    """Extent of each shield: that of the storage gates beside it."""
    spans = {}
    for shield, index in tracks.items():
        if "." not in shield:
            continue
        sides = [net for net in guarded if abs(tracks[net] - index) == 1]
        spans[shield] = [min(min(reach_of[net]) for net in sides) - 1.0,
                         max(max(reach_of[net]) for net in sides) + 1.0]
    return spans


def main():
    drawing = Drawing()

    # devices
    pmos = row_devices(PMOS_HALF, [coarse_unit(i, c) for i, c in enumerate(COARSE)])
    nmos = row_devices(NMOS_HALF, [fine_unit(i, c) for i, c in enumerate(FINE)])
    y_pmos, y_nmos = 0.0, -ROW_SPACE
    upper_pins, upper_back, upper_activ = place_row(drawing, pmos, y_pmos, +1, "upper")
    lower_pins, lower_back, lower_activ = place_row(drawing, nmos, y_nmos, -1, "lower")
    well_layers(drawing, upper_activ, lower_activ)

    # risers and capacitor landings
    risers = {}
    for net, x in RISERS.items():
        risers[net.format(m="S")] = x
        risers[net.format(m="D")] = -x
    upper_landings, lower_landings = list(risers.items()), list(risers.items())
    for memory, sign in (("S", 1), ("D", -1)):
        upper_landings.append(("GP_" + memory, sign * COARSE_CAP["plate"]))
        lower_landings.append(("GN_" + memory, sign * FINE_CAP["plate"]))
        for shield in ("", ".1", ".2", ".3"):
            upper_landings.append(("VDD" + shield, sign * COARSE_CAP["rail"]))
            lower_landings.append(("VSS" + shield, sign * FINE_CAP["rail"]))
    for landings in (upper_landings, lower_landings):
        xs = sorted(set(x for _, x in landings))
        for x, other in zip(xs, xs[1:]):
            if other - x < 0.55:
                raise SystemExit("risers too close at x = %.2f" % x)

    # channels
    upper_tracks = dict(UPPER_TRACKS, **expand(UPPER_SIDE))
    lower_tracks = dict(LOWER_TRACKS, **expand(LOWER_SIDE))
    reach = {}
    for pin in upper_pins + lower_pins:
        reach.setdefault(pin.net, []).append(pin.x)
    upper_y = route_channel(drawing, upper_pins, upper_tracks, y_pmos + FIRST, +1, upper_landings,
                            shield_spans(upper_tracks, ("GP_S", "GP_D"), reach))
    lower_y = route_channel(drawing, lower_pins, lower_tracks, y_nmos - FIRST, -1, lower_landings,
                            shield_spans(lower_tracks, ("GN_S", "GN_D"), reach),
                            {"GN_S": STUB, "GN_D": STUB})
    jumpers = [(net + "." + side, x) for net, x in JUMPERS.items() for side in ("upper", "lower")]
    back_y = route_channel(drawing, upper_back + lower_back, dict(BACK_TRACKS, **expand(BACK_SIDE)),
                           y_nmos + BACK_FIRST, +1, list(risers.items()) + jumpers,
                           lifted={"S_FI": GATE_STUB, "D_FI": GATE_STUB})
    for net, x in risers.items():
        ends = [upper_y[net], lower_y[net]] + ([back_y[net]] if net in back_y else [])
        riser(drawing, x, min(ends), max(ends))
    for net, x in JUMPERS.items():
        riser(drawing, x, back_y[net + ".upper"], back_y[net + ".lower"])

    # storage capacitors
    upper_edge = max(upper_y.values()) + 1.3
    lower_edge = min(lower_y.values()) - 1.3
    for memory, sign in (("S", 1), ("D", -1)):
        capacitor(drawing, COARSE_CAP["size"], -sign * (COARSE_CAP["size"] + CAP_GAP) / 2, upper_edge, +1,
                  (sign * COARSE_CAP["plate"], upper_y["GP_" + memory]),
                  (sign * COARSE_CAP["rail"], upper_y["VDD"]))
        capacitor(drawing, FINE_CAP["size"], -sign * (FINE_CAP["size"] + CAP_GAP) / 2, lower_edge, -1,
                  (sign * FINE_CAP["plate"], lower_y["GN_" + memory]),
                  (sign * FINE_CAP["rail"], lower_y["VSS"]))
    plate_shield(drawing, COARSE_CAP["size"], upper_edge, +1)
    plate_shield(drawing, FINE_CAP["size"], lower_edge, -1)

    # ports
    for net in PORTS:
        pins = lower_pins if net in lower_y else upper_pins
        track_y = lower_y if net in lower_y else upper_y
        x = min(pin.x for pin in pins if pin.net == net)
        y = track_y[net]
        drawing.box("Metal2.pin", x - 0.1, y - TRACK / 2, x + 0.1, y + TRACK / 2)
        drawing.label("Metal2.pin", net, x, y)

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(sys.argv[1], options)


if __name__ == "__main__":
    main()
