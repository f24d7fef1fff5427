# yansa_sense layout: the sense core from the kit's device cells
import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes and removes fixed-name modules in the temp
# folder as it loads; a private one keeps parallel builds apart.
tempfile.tempdir = tempfile.mkdtemp(prefix="yansa-pycell-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)
from sg13g2_layers import new_layout, snap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/yansa_sense.gds")
PNG = os.path.join(ROOT, "docs/yansa_sense_layout.png")

# Device sizes, as in spice/yansa_sense.spice: type, W, L (um), fingers per
# instance, instances, and drain, gate, source. A device drawn as several
# instances splits W evenly between them.
DEVICES = {
    "pc1":  ("pmos", 1.0, 0.13, 1, 1, "BL", "CLK", "VDD"),
    "pc2":  ("pmos", 1.0, 0.13, 1, 1, "BLB", "CLK", "VDD"),
    "eq":   ("pmos", 0.5, 0.13, 1, 1, "BLB", "CLK", "BL"),
    "cp1":  ("pmos", 1.5, 0.13, 2, 1, "BL", "cselb", "WBL"),
    "cp2":  ("pmos", 1.5, 0.13, 2, 1, "BLB", "cselb", "WBLB"),
    "cs1":  ("nmos", 8.0, 0.13, 8, 1, "BL", "csel", "WBL"),
    "cs2":  ("nmos", 8.0, 0.13, 8, 1, "BLB", "csel", "WBLB"),
    "iso1": ("pmos", 1.0, 0.13, 1, 1, "sal", "iso", "BL"),
    "iso2": ("pmos", 1.0, 0.13, 1, 1, "salb", "iso", "BLB"),
    "mn1":  ("nmos", 4.0, 0.30, 1, 4, "sal", "salb", "tail"),
    "mn2":  ("nmos", 4.0, 0.30, 1, 4, "salb", "sal", "tail"),
    "mdum": ("nmos", 2.0, 0.30, 1, 2, "VSS", "VSS", "VSS"),
    "mp1":  ("pmos", 1.0, 0.30, 1, 1, "sal", "salb", "VDD"),
    "mp2":  ("pmos", 1.0, 0.30, 1, 1, "salb", "sal", "VDD"),
    "mt":   ("nmos", 2.0, 0.13, 2, 2, "tail", "ten", "VSS"),
    "nrp1": ("pmos", 0.6, 0.13, 1, 1, "nr1", "SAE", "VDD"),
    "nrp2": ("pmos", 0.6, 0.13, 1, 1, "nr2", "WE", "nr1"),
    "nrp3": ("pmos", 0.6, 0.13, 1, 1, "isob", "CLK", "nr2"),
    "nrn1": ("nmos", 1.0, 0.13, 1, 1, "isob", "SAE", "VSS"),
    "nrn2": ("nmos", 0.5, 0.13, 1, 1, "isob", "WE", "VSS"),
    "ikp":  ("pmos", 0.15, 0.30, 1, 1, "isob", "iso", "VDD"),
    "ikn":  ("nmos", 0.15, 0.30, 1, 1, "isob", "iso", "ik"),
    "ikc":  ("nmos", 0.15, 0.13, 1, 1, "ik", "CLK", "VSS"),
    "isp":  ("pmos", 1.0, 0.13, 2, 1, "iso", "isob", "VDD"),
    "isn":  ("nmos", 0.3, 0.13, 1, 1, "iso", "isob", "VSS"),
    "nap1": ("pmos", 0.5, 0.13, 1, 1, "tenb", "SAE", "VDD"),
    "nap2": ("pmos", 0.5, 0.13, 1, 1, "tenb", "iso", "VDD"),
    "nan1": ("nmos", 0.7, 0.13, 2, 1, "tenb", "SAE", "na1"),
    "nan2": ("nmos", 0.7, 0.13, 2, 1, "na1", "iso", "VSS"),
    "tep":  ("pmos", 1.4, 0.13, 2, 1, "ten", "tenb", "VDD"),
    "ten":  ("nmos", 0.5, 0.13, 1, 1, "ten", "tenb", "VSS"),
    "csp1": ("pmos", 0.5, 0.13, 1, 1, "cselb", "WE", "VDD"),
    "csp2": ("pmos", 0.5, 0.13, 1, 1, "cselb", "iso", "VDD"),
    "csn1": ("nmos", 1.0, 0.13, 2, 1, "cselb", "WE", "cs1"),
    "csn2": ("nmos", 1.0, 0.13, 2, 1, "cs1", "iso", "VSS"),
    "csip": ("pmos", 1.75, 0.13, 2, 1, "csel", "cselb", "VDD"),
    "csin": ("nmos", 0.3, 0.13, 1, 1, "csel", "cselb", "VSS"),
    "dtp":  ("pmos", 0.3, 0.13, 1, 1, "DT", "salb", "VDD"),
    "dtn":  ("nmos", 1.0, 0.13, 2, 1, "DT", "salb", "VSS"),
    "dcp":  ("pmos", 0.3, 0.13, 1, 1, "DC", "sal", "VDD"),
    "dcn":  ("nmos", 1.0, 0.13, 2, 1, "DC", "sal", "VSS"),
}

# Floorplan, from the bitline end (bottom) up; the control gates sit between
# the select and isolation rows, next to the select and isolation gates they
# drive, so that csel and iso (which switch every write or access) stay short
# (with the control row on top they carried 8.6 and 7.0 fF). Each row
# lists its instances left to right (name.part, "~" for a mirror image) and
# its Metal2 track levels: source/drain levels upwards from the devices, gate
# levels downwards from the gate bars. A level holds nets side by side; "<"
# and ">" name a net's piece left or right of the axis. The latch pair is
# dummy, ABBABAAB, dummy: common-centroid, and the mirror image of each
# other, so that sal and salb see the same wiring.
MIRRORED = ("precharge", "select", "isolation", "latch", "output n", "output p")
CONTROL_AFTER = "select"
LATCH = "ABBABAAB"
LATCH_AXIS = 0.36    # extra room on the axis, where a grounded Metal1 strip runs
SHIELD = "shield"    # a grounded Metal2 track across the block
ROWS = [
    ("precharge", "pmos", ["cp1", "pc1", "eq", "~pc2", "~cp2"],
     [["BL", "BLB"], ["WBL", "WBLB"]],
     [["CLK"], ["cselb"]]),
    ("select", "nmos", ["cs1", "~cs2"],
     [["BL", "BLB"], ["WBL", "WBLB"]],
     [["csel"]]),
    ("isolation", "pmos", ["~mp1", "~iso1", "iso2", "mp2"],
     [["sal<", "salb>"], ["BL", "BLB"]],
     [["iso"], ["salb<", "sal>"]]),
    ("latch", "nmos",
     ["mt.0", "mdum.0"] + ["mn%d.%d" % (1 + (c == "B"), LATCH[:i].count(c)) for i, c in enumerate(LATCH[:4])]
     + [LATCH_AXIS] + ["~mn%d.%d" % (1 + (c == "B"), 2 + LATCH[4:i].count(c)) for i, c in enumerate(LATCH[4:], 4)]
     + ["mdum.1", "mt.1"],
     [["tail"], ["sal<", "salb>"], [SHIELD], ["salb<", "sal>"]],
     [["sal<", "salb>"], [SHIELD], ["salb<", "sal>"], ["ten"]]),
    ("output n", "nmos", ["dcn", "~dtn"],
     [["DC", "DT"]],
     [["sal<", "salb>"]]),
    ("output p", "pmos", ["dcp", "~dtp"],
     [["DC", "DT"]],
     [["sal<", "salb>"]]),
]

# Control gates, left to right: isolation set-reset gate, its keeper and
# inverter, tail enable, select enable. Each slot is a PMOS over an NMOS.
CONTROL = [("nrp1", "nrn1"), ("nrp2", "nrn2"), ("nrp3", "ikc"), ("ikp", "ikn"), ("isp", "isn"),
           ("nap2", "nan2"), ("nap1", "nan1"), ("tep", "ten"),
           ("csp2", "csn2"), ("csp1", "csn1"), ("csip", "csin")]
CONTROL_AXIS = "isp"    # on the iso column
CONTROL_LEVELS = ([["isob", "iso", "na1", "ten", "csel"], ["ik", "tenb", "cs1"], ["cselb"]],
                  [["WE"], ["SAE", "tenb", "cselb"], ["CLK", "iso"], ["isob"]],
                  [["nr1", "isob", "iso", "tenb", "ten", "csel"], ["nr2", "cselb"]])

# Metal3 columns: net, x (um), and the block edge a port runs out to, or
# the row where a column stops. DT and DC are labelled at the output
# inverters, so that their loads stay alike. The control inputs come in at
# the bitline end and stop at the control row, so none passes the latch.
# Nets that switch as the latch decides (iso, ten) meet sal and salb only on
# the axis (iso) or far outside them (ten at 6 um, where no sal or salb
# track runs), so that they kick both alike.
COLUMNS = [
    ("BL", -3.2, "bottom"), ("BLB", 3.2, "bottom"),
    ("WBL", -4.2, "bottom"), ("WBLB", 4.2, "bottom"),
    ("sal", -2.6, None), ("salb", -1.3, None), ("salb", 2.6, None), ("sal", 1.3, None),
    ("iso", 0.0, None), ("DC", -3.6, "output p"), ("DT", 3.6, "output p"),
    ("ten", 6.0, None), ("CLK", -7.2, "bottom"), ("csel", 7.2, None),
    ("SAE", -4.8, "bottom"), ("WE", -5.4, "bottom"),
    ("isob", -1.6, None), ("tenb", 4.4, None), ("cselb", 9.0, None),
]

# Grounded Metal3 columns: x (um) and the rows they run between, tied to each
# VSS rail and shield track on the way. Two flank BL and BLB where they pass
# the control row, whose inputs and gates are not symmetric about the axis;
# one runs between each pair of sal and salb columns.
SHIELDS = [(x, "control", "control") for x in (-3.75, -2.65, 2.65, 3.75)]
SHIELDS += [(x, "isolation", "latch") for x in (-1.95, 1.95)]
SHIELDS += [(0.0, "isolation", "output p")]

# sal and salb each join their halves in Metal4 over a supply rail, where
# each crosses the other's inner column once
LINKS = {"sal": "isolation", "salb": "latch"}

PORTS = ("BL", "BLB", "CLK", "SAE", "WE", "WBL", "WBLB", "DT", "DC", "VDD", "VSS")
GAP = 0.34          # Activ to Activ between instances
PITCH = 0.46        # Metal2 track pitch
ROW_GAP = 0.2
STRAP = 1.0         # width of the VSS (left) and VDD (right) Metal2 straps
layout, top, layer = new_layout("yansa_sense")


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contacts(x1, x2, y):
    n = max(1, int((x2 - x1 - 0.30) / 0.36) + 1)
    start = (x1 + x2) / 2 - (n - 1) * 0.18
    for k in range(n):
        box("Cont", start + 0.36 * k - 0.08, y - 0.08, start + 0.36 * k + 0.08, y + 0.08)


# device cells
library = pya.Library.library_by_name("SG13_dev")
cells = {}


def device_cell(name):
    kind, w, l, ng, parts = DEVICES[name][:5]
    key = (kind, w / parts, l, ng)
    if key not in cells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % key[1], "l": "%gu" % l, "ng": str(ng)})
        activ = cell.dbbox_per_layer(layer["Activ"])
        gates = sorted({(s.dbbox().left, s.dbbox().right) for s in cell.each_shape(layer["GatPoly"])})
        strips = sorted({round(s.dbbox().center().x, 3) for s in cell.each_shape(layer["Metal1"])})
        cells[key] = (cell, activ, gates, strips)
    return cells[key]


class Row:
    def __init__(self, name, kind, items, levels, gate_levels, y0):
        self.name, self.kind, self.levels, self.gate_levels = name, kind, levels, gate_levels
        self.space = {items[k + 1]: item for k, item in enumerate(items) if not isinstance(item, str)}
        items = [item for item in items if isinstance(item, str)]
        self.items = [(item.lstrip("~"), item.startswith("~")) for item in items]
        self.symmetric = name in MIRRORED
        self.terminals = []                     # (net, x, zone, y where its Metal1 starts)
        width = sum(device_cell(item.split(".")[0])[1].width() for item, _ in self.items) + GAP * (len(items) - 1)
        width += sum(self.space.values())
        self.height = max(device_cell(item.split(".")[0])[1].height() for item, _ in self.items)
        self.bar = y0 + 0.45 + PITCH * (len(gate_levels) - 1)
        self.base = self.bar + 0.33             # Activ bottom
        self.level_y = [self.base + self.height + 0.35 + PITCH * k for k in range(len(levels))]
        self.gate_y = [self.bar - PITCH * k for k in range(len(gate_levels))]
        self.rail = self.level_y[-1] + 0.6      # rail centre
        self.top = self.rail + 0.3
        self.zones = {"sd": (self.levels, self.level_y), "gate": (self.gate_levels, self.gate_y)}
        self.power = {"VDD": self.rail, "VSS": self.rail}
        self.bottom = y0
        x = -width / 2
        for item, mirror in self.items:
            x += self.space.get(("~" if mirror else "") + item, 0.0)
            x = self.place(item, x, mirror) + GAP

    def place(self, item, x, mirror):
        name = item.split(".")[0]
        kind, w, l, ng, parts, drain, gate, source = DEVICES[name]
        cell, activ, gates, strips = device_cell(name)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - activ.left, self.base - activ.bottom)))
        shift = x - activ.left
        nets = [source if k % 2 == 0 else drain for k in range(ng + 1)]
        if mirror:
            nets.reverse()
        for net, sx in zip(nets, strips):
            self.terminals.append((net, sx + shift, "sd", self.base))

        # gate bar: poly below the fingers, a contact on each, Metal1 over them
        centres = [(a + b) / 2 + shift for a, b in gates]
        for a, b in gates:
            box("GatPoly", a + shift, self.base - 0.18, b + shift, self.base)
        box("GatPoly", centres[0] - 0.15, self.bar - 0.15, centres[-1] + 0.15, self.bar + 0.15)
        box("GatPoly", centres[0] - 0.15, self.bar, centres[-1] + 0.15, self.base - 0.18)
        for cx in centres:
            box("Cont", cx - 0.08, self.bar - 0.08, cx + 0.08, self.bar + 0.08)
        left, right = centres[0] - 0.145, centres[-1] + 0.145
        if right - left < 0.4:  # Metal1 area
            left, right = (left + right) / 2 - 0.2, (left + right) / 2 + 0.2
        if gate == source == "VSS":
            # dummy: gate tied to its own source strip
            left = strips[0] + shift - 0.08
            box("Metal1", left, self.bar - 0.12, left + 0.16, self.base + 0.2)
        box("Metal1", left, self.bar - 0.12, right, self.bar + 0.12)
        if gate != "VSS":
            self.terminals.append((gate, (centres[0] + centres[-1]) / 2, "gate", self.bar))
        return x + activ.width()

    def keys(self, net, x, levels):
        side = net + ("<" if x < 0 else ">")
        return [(k, name) for name in (side, net) for k, level in enumerate(levels) if name in level]

    def wire(self, columns):
        pieces = {}
        for net, x, zone, start in self.terminals:
            if net in self.power:
                box("Metal1", x - 0.08, start, x + 0.08, self.power[net])
                continue
            levels, ys = self.zones[zone]
            found = self.keys(net, x, levels)
            assert found, "%s: no track for %s" % (self.name, net)
            found = found[0]
            y = ys[found[0]]
            box("Metal1", x - 0.08, start, x + 0.08, y)
            box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            via("Via1", x, y)
            pieces.setdefault((zone, found), []).append(x)
        hits = []
        for net, x, edge in columns:
            for zone, (levels, ys) in self.zones.items():
                for found in self.keys(net, x, levels):
                    pieces.setdefault((zone, found), []).append(x)
                    via("Via2", x, ys[found[0]])
                    hits.append((net, x, ys[found[0]]))
        spans = {}
        self.spans = {}
        for (zone, (k, net)), xs in pieces.items():
            y = self.zones[zone][1][k]
            a, b = min(xs) - 0.145, max(xs) + 0.145
            if b - a < 0.8:     # Metal2 area
                a, b = (a + b) / 2 - 0.4, (a + b) / 2 + 0.4
            if self.symmetric and a < 0 < b:
                a, b = -max(-a, b), max(-a, b)
            box("Metal2", a, y - 0.1, b, y + 0.1)
            for other in spans.get((zone, k), []):
                assert b + 0.21 <= other[0] or other[1] + 0.21 <= a, "%s: tracks overlap at level %d" % (self.name, k)
            spans.setdefault((zone, k), []).append((a, b))
            self.spans[zone, net] = (k, a, b)
        return hits

    def shields(self, x1, x2):
        # from the VSS strap on the left to short of the VDD strap
        for levels, ys in self.zones.values():
            for level, y in zip(levels, ys):
                if SHIELD in level:
                    box("Metal2", x1, y - 0.1, x2 - STRAP - 0.3, y + 0.1)

    def rails(self, x1, x2):
        power = "VDD" if self.kind == "pmos" else "VSS"
        box("Metal1", x1, self.rail - 0.2, x2, self.rail + 0.2)
        box("Activ", x1 + STRAP + 0.3, self.rail - 0.15, x2 - STRAP - 0.3, self.rail + 0.15)
        contacts(x1 + STRAP + 0.3, x2 - STRAP - 0.3, self.rail)
        if self.kind == "nmos":
            box("pSD", x1 + STRAP, self.rail - 0.2, x2 - STRAP, self.rail + 0.2)
            box("Substrate", x1 + STRAP + 0.3, self.rail - 0.15, x2 - STRAP - 0.3, self.rail + 0.15)
        else:
            box("NWell", x1, self.well_bottom, x2, self.rail + 0.4)
            box("pSD", x1 + STRAP, self.base - 0.5, x2 - STRAP, self.base + self.height + 0.3)
        strap = (x1, x1 + STRAP) if power == "VSS" else (x2 - STRAP, x2)
        for k in range(2):
            via("Via1", strap[0] + 0.3 + 0.41 * k, self.rail)
        return power


class Logic(Row):
    """The control gates: PMOS above NMOS, each pair joined by one poly bar
    where they share a gate, with the gate tracks between the two rows."""

    def __init__(self, name, slots, levels_n, levels_mid, levels_p, y0):
        self.name, self.symmetric, self.terminals, self.bottom = name, False, [], y0
        cells_n = [device_cell(n.lstrip("~"))[1] for _, n in slots]
        cells_p = [device_cell(p.lstrip("~"))[1] for p, _ in slots]
        height_n = max(c.height() for c in cells_n)
        height_p = max(c.height() for c in cells_p)
        self.rail_n = y0 + 0.35
        top_n = self.rail_n + 0.6 + PITCH * (len(levels_n) - 1) + 0.35 + height_n    # NMOS Activ tops
        self.bar = top_n + 0.5
        base_p = self.bar + PITCH * (len(levels_mid) - 1) + 0.5                      # PMOS Activ bottoms
        self.base, self.height = base_p, height_p
        level_p = [base_p + height_p + 0.35 + PITCH * k for k in range(len(levels_p))]
        self.rail = level_p[-1] + 0.6
        self.top = self.rail + 0.3
        self.zones = {"n": (levels_n, [top_n - height_n - 0.35 - PITCH * k for k in range(len(levels_n))]),
                      "mid": (levels_mid, [self.bar + PITCH * k for k in range(len(levels_mid))]),
                      "p": (levels_p, level_p)}
        self.power = {"VDD": self.rail, "VSS": self.rail_n}
        widths = [max(a.width(), b.width()) for a, b in zip(cells_n, cells_p)]
        axis = [p for p, _ in slots].index(CONTROL_AXIS)
        x = -sum(widths[:axis]) - GAP * axis - widths[axis] / 2
        for (pmos, nmos), cell_n, cell_p in zip(slots, cells_n, cells_p):
            slot = max(cell_n.width(), cell_p.width())
            fingers = self.pair(pmos, x + (slot - cell_p.width()) / 2, base_p, "p")
            fingers_n = self.pair(nmos, x + (slot - cell_n.width()) / 2, top_n, "n")
            gate_p, gate_n = DEVICES[pmos.lstrip("~")][6], DEVICES[nmos.lstrip("~")][6]
            centre = (fingers[0][0] + fingers[-1][1]) / 2
            if gate_p == gate_n:
                for a, b in fingers:
                    box("GatPoly", a, self.bar, b, base_p)
                for a, b in fingers_n:
                    box("GatPoly", a, top_n, b, self.bar)
                self.gate_bar(fingers, self.bar, fingers + fingers_n)
                self.terminals.append((gate_n, centre, "mid", self.bar))
            else:
                # separate gates: the NMOS bar at the first track, the PMOS bar under its Activ
                for (a, b), (c, d) in zip(fingers, fingers_n):
                    box("GatPoly", a, base_p - 0.33, b, base_p)
                    box("GatPoly", c, top_n, d, self.bar)
                self.gate_bar(fingers_n, self.bar)
                self.gate_bar(fingers, base_p - 0.33)
                self.terminals.append((gate_n, centre, "mid", self.bar))
                self.terminals.append((gate_p, centre, "mid", base_p - 0.33))
            x += slot + GAP

    def pair(self, item, x, y, side):
        name = item.lstrip("~")
        kind, w, l, ng, parts, drain, gate, source = DEVICES[name]
        cell, activ, gates, strips = device_cell(name)
        bottom = y if side == "p" else y - activ.height()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - activ.left, bottom - activ.bottom)))
        shift = x - activ.left
        nets = [source if k % 2 == 0 else drain for k in range(ng + 1)]
        if item.startswith("~"):
            nets.reverse()
        start = bottom if side == "p" else bottom + activ.height()
        for net, sx in zip(nets, strips):
            self.terminals.append((net, sx + shift, side, start))
        return [(a + shift, b + shift) for a, b in gates]

    def gate_bar(self, fingers, y, span=None):
        centres = [(a + b) / 2 for a, b in fingers]
        ends = [(a + b) / 2 for a, b in span or fingers]
        box("GatPoly", min(ends) - 0.15, y - 0.15, max(ends) + 0.15, y + 0.15)
        for cx in centres:
            box("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        left, right = centres[0] - 0.145, centres[-1] + 0.145
        if right - left < 0.4:  # Metal1 area
            left, right = (left + right) / 2 - 0.2, (left + right) / 2 + 0.2
        box("Metal1", left, y - 0.12, right, y + 0.12)

    def rails(self, x1, x2):
        for rail, kind in ((self.rail_n, "nmos"), (self.rail, "pmos")):
            box("Metal1", x1, rail - 0.2, x2, rail + 0.2)
            box("Activ", x1 + STRAP + 0.3, rail - 0.15, x2 - STRAP - 0.3, rail + 0.15)
            contacts(x1 + STRAP + 0.3, x2 - STRAP - 0.3, rail)
            strap = x1 if kind == "nmos" else x2 - STRAP
            for k in range(2):
                via("Via1", strap + 0.3 + 0.41 * k, rail)
        box("pSD", x1 + STRAP, self.rail_n - 0.2, x2 - STRAP, self.rail_n + 0.2)
        box("Substrate", x1 + STRAP + 0.3, self.rail_n - 0.15, x2 - STRAP - 0.3, self.rail_n + 0.15)
        box("NWell", x1, self.base - 0.35, x2, self.rail + 0.5)
        box("pSD", x1 + STRAP, self.base - 0.3, x2 - STRAP, self.base + self.height + 0.3)


# rows, bottom to top
rows = []
y = 0.0
for spec in ROWS:
    row = Row(*spec, y0=y)
    # two n-well rows in a row share one well (NW.b)
    row.well_bottom = rows[-1].top if rows and getattr(rows[-1], "kind", None) == row.kind == "pmos" else y
    rows.append(row)
    y = row.top + ROW_GAP
    if row.name == CONTROL_AFTER:
        rows.append(Logic("control", CONTROL, *CONTROL_LEVELS, y0=y))
        y = rows[-1].top + ROW_GAP
height = rows[-1].top
half = max(max(abs(t[1]) for t in row.terminals) for row in rows) + 1.2 + STRAP
x1, x2 = -half, half

# tracks, columns and rails
hits = []
names = [row.name for row in rows]
for k, row in enumerate(rows):
    hits += row.wire([c for c in COLUMNS if c[2] not in names or names.index(c[2]) >= k])
    row.rails(x1, x2)
    row.shields(x1, x2)
    if row.name == "latch":
        # grounded Metal1 on the axis between the facing drains of the pair
        box("Metal1", -0.08, row.bar + 0.25, 0.08, row.rail)

for net, row_name in LINKS.items():
    y = rows[names.index(row_name)].rail
    xs = sorted(x for n, x, _ in COLUMNS if n == net)
    for x in xs:
        via("Via3", x, y)
        box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box("Metal4", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal4", xs[0], y - 0.1, xs[1], y + 0.1)
    # both nets' columns reach both links, so that their lengths agree
    hits += [(n, x, y) for n, x, _ in COLUMNS if n in LINKS]
for net, x, edge in COLUMNS:
    ys = [y for n, cx, y in hits if n == net and cx == x]
    assert ys, "column %s at %g meets nothing" % (net, x)
    lo, hi = min(ys) - 0.145, max(ys) + 0.145
    if edge == "bottom":
        lo = 0.0
    if edge == "top":
        hi = height
    if edge in names:
        hi = rows[names.index(edge)].top
    box("Metal3", x - 0.1, lo, x + 0.1, hi)
    if edge and net in PORTS:
        yl = {"bottom": 0.3, "top": height - 0.3}.get(edge, hi - 0.3)
        box("Metal3.pin", x - 0.1, yl - 0.2, x + 0.1, yl + 0.2)
        top.shapes(layer["Metal3.text"]).insert(pya.DText(net, x, yl))
for x, first, last in SHIELDS:
    bottom = rows[names.index(first)].bottom
    if x == 0.0:
        # above the iso column's end
        bottom = rows[names.index(first)].base + 0.1
    box("Metal3", x - 0.1, bottom, x + 0.1, rows[names.index(last)].top)
    for row in rows[names.index(first):names.index(last) + 1]:
        rail = getattr(row, "rail_n", row.rail if getattr(row, "kind", None) == "nmos" else None)
        if rail is not None:
            via("Via1", x, rail)
            box("Metal2", x - 0.145, rail - 0.28, x + 0.145, rail + 0.28)
            via("Via2", x, rail)
        for levels, ys in row.zones.values():
            for level, y in zip(levels, ys):
                if SHIELD in level:
                    via("Via2", x, y)
for name, (a, b) in (("VSS", (x1, x1 + STRAP)), ("VDD", (x2 - STRAP, x2))):
    box("Metal2", a, 0.0, b, height)
    box("Metal2.pin", a, height - 0.8, b, height - 0.2)
    top.shapes(layer["Metal2.text"]).insert(pya.DText(name, (a + b) / 2, height - 0.5))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print("yansa_sense: %.2f x %.2f um, %d instances" % (x2 - x1, height, len(list(top.each_inst()))))

# picture for the docs
if "--image" in sys.argv:
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, int(900 * height / (x2 - x1)))
