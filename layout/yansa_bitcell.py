# yansa_bitcell layout: the 6T cell drawn on the kit's layers, and mirrored tiles of it
import os
import sys

import pya

from sg13g2_layers import new_layout, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/yansa_bitcell.gds")
PNG = os.path.join(ROOT, "docs/yansa_bitcell_layout.png")
ARRAY_PNG = os.path.join(ROOT, "docs/yansa_array16_layout.png")


# The cell is a thin cell: the left NMOS column (pull-down md1 under access
# ma1), the two PMOS in a shared n-well in the middle, and the right NMOS
# column. The right half is the left half turned by 180 degrees about the
# cell's centre, so both inverters and both access devices are drawn alike.
# Coordinates are um from the cell's lower left corner.

# left NMOS column
PD_LEFT = 0.44                   # leaves room for the substrate tap in the top left corner
PD_W, ACCESS_W = 0.50, 0.28
N_RIGHT = PD_LEFT + PD_W         # N+ edge facing the well
ACCESS = (N_RIGHT - 0.01 - ACCESS_W, N_RIGHT - 0.01)
COLUMN = (ACCESS[0] - 0.01, N_RIGHT)            # contact pads of the access column, 0.30 wide
COLUMN_X = (COLUMN[0] + COLUMN[1]) / 2

# rows (y) of the left column, from the VSS edge up
VSS_CONTACT = 0.17
PD_GATE = (0.36, 0.49)
Q_CONTACT = 0.71
WL_GATE = (0.93, 1.06)
BL_CONTACT = 1.28
HEIGHT = 1.51

# PMOS in the well: 0.62 from N+ to P+, narrow gate between contact pads
PU_W = 0.15
PU_PAD = (N_RIGHT + 0.62, N_RIGHT + 0.92)
PU = ((PU_PAD[0] + PU_PAD[1] - PU_W) / 2, (PU_PAD[0] + PU_PAD[1] + PU_W) / 2)
PU_X = (PU[0] + PU[1]) / 2
PU_GATE = (0.39, 0.59)
VDD_PAD_TOP = 0.32
Q_PAD = (0.66, 0.96)
PU_CONTACT = 0.81
WELL_LEFT = N_RIGHT + 0.31

# cross-coupling: the inverter gates are contacted between the PMOS, q on the
# left (upper), qb on the right (lower). The q contact sits 0.14 from the
# PMOS pad; qb's Metal1 must stay 0.18 above the VDD stub, which sets the
# height of both; the two poly pads are 0.18 apart across the centre.
Q_GATE_X = PU_PAD[1] + 0.22
Q_GATE_Y = HEIGHT - 0.585
CENTRE_X = Q_GATE_X + 0.24
WIDTH = 2 * CENTRE_X - PD_LEFT + 0.30
CENTRE = (CENTRE_X, HEIGHT / 2)

# wordline stack (in the gap, 0.21 clear of BL on Metal2), bitline and rails
WL_X = 1.20
WL_Y = 1.175
BL_X = COLUMN_X
VSS_RAIL = 0.31
EDGE_VIA = 0.205                 # keeps Via1 and Via2 0.22 from their images across the cell edge
VDD_X = CENTRE_X
TAP = 0.32

layout, cell, layer = new_layout("yansa_bitcell")


def box(name, x1, y1, x2, y2, turn=False, target=None):
    target = target or cell
    shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    target.shapes(layer[name]).insert(shape)
    if turn:
        cx, cy = CENTRE
        target.shapes(layer[name]).insert(pya.DBox(snap(2 * cx - shape.right), snap(2 * cy - shape.top),
                                                 snap(2 * cx - shape.left), snap(2 * cy - shape.bottom)))


def square(name, x, y, size, turn=False):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, turn)


def label(name, text, x, y, pin=None, target=None):
    target = target or cell
    target.shapes(layer[name + ".text"]).insert(pya.DText(text, x, y))
    if pin:
        box(name + ".pin", *pin, target=target)


# left NMOS column: pull-down, q pad, access, bitline pad
box("Activ", PD_LEFT, 0.0, N_RIGHT, PD_GATE[1] + 0.23, True)      # drain side 0.23 long (Act.c)
box("Activ", COLUMN[0], PD_GATE[1] + 0.07, COLUMN[1], Q_CONTACT + 0.15, True)
box("Activ", ACCESS[0], Q_CONTACT + 0.15, ACCESS[1], BL_CONTACT - 0.15, True)
box("Activ", COLUMN[0], BL_CONTACT - 0.15, COLUMN[1], HEIGHT, True)
square("Cont", PD_LEFT + PD_W / 2, VSS_CONTACT, 0.16, True)
square("Cont", COLUMN_X, Q_CONTACT, 0.16, True)
square("Cont", COLUMN_X, BL_CONTACT, 0.16, True)

# PMOS: VDD pad at the cell edge, gate, q pad
box("Activ", PU_PAD[0], 0.0, PU_PAD[1], VDD_PAD_TOP, True)
box("Activ", PU[0], VDD_PAD_TOP, PU[1], Q_PAD[0], True)
box("Activ", PU_PAD[0], Q_PAD[0], PU_PAD[1], Q_PAD[1], True)
square("Cont", PU_X, VSS_CONTACT, 0.16, True)
square("Cont", PU_X, PU_CONTACT, 0.16, True)
box("pSD", PU[0] - 0.30, -0.30, PU[1] + 0.30, Q_PAD[1] + 0.18, True)

# inverter gate: 0.13 over the pull-down, 0.20 over the pull-up, then on to
# the qb contact beside the other PMOS
QB_GATE_X = 2 * CENTRE_X - Q_GATE_X
QB_GATE_Y = HEIGHT - Q_GATE_Y
box("GatPoly", PD_LEFT - 0.18, PD_GATE[0], PU_PAD[0] - 0.08, PD_GATE[1], True)
box("GatPoly", PU_PAD[0] - 0.165, PU_GATE[0], PU[1] + 0.18, PU_GATE[1], True)
box("GatPoly", PU[1], PU_GATE[0], QB_GATE_X, PU_GATE[0] + 0.13, True)
square("GatPoly", QB_GATE_X, QB_GATE_Y, 0.30, True)
square("Cont", QB_GATE_X, QB_GATE_Y, 0.16, True)

# wordline gate, its contact in the gap and the stack up to Metal3
box("GatPoly", ACCESS[0] - 0.18, WL_GATE[0], WL_X, WL_GATE[1], True)
square("GatPoly", WL_X, WL_Y, 0.30, True)
square("Cont", WL_X, WL_Y, 0.16, True)
box("Metal1", WL_X - 0.125, Q_CONTACT + 0.27, WL_X + 0.12, HEIGHT - 0.09, True)
square("Via1", WL_X, WL_Y, 0.19, True)
box("Metal2", WL_X - 0.10, HEIGHT / 2 - 0.155, WL_X + 0.10, WL_Y + 0.155, True)
square("Via2", WL_X, HEIGHT / 2, 0.19, True)

# q: pull-down/access drain, pull-up drain and the other inverter's gate
box("Metal1", COLUMN_X - 0.13, Q_CONTACT - 0.08, PU_X + 0.08, Q_CONTACT + 0.09, True)
box("Metal1", PU_X - 0.13, PU_CONTACT - 0.08, Q_GATE_X + 0.13, Q_GATE_Y + 0.08, True)

# bitline contact and via
box("Metal1", BL_X - 0.105, Q_CONTACT + 0.27, BL_X + 0.105, HEIGHT, True)
square("Via1", BL_X, BL_CONTACT, 0.19, True)

# VSS and VDD stubs along the bottom edge (top edge for the turned half)
box("Metal1", PU_X - 0.13, 0.0, VDD_X + 0.145, EDGE_VIA + 0.105, True)
square("Via1", VDD_X, EDGE_VIA, 0.19, True)
box("Metal1", 0.0, 0.0, PD_LEFT + PD_W / 2 + 0.13, EDGE_VIA + 0.105)
square("Via1", EDGE_VIA, EDGE_VIA, 0.19)
box("Metal1", 2 * CENTRE_X - (PD_LEFT + PD_W / 2 + 0.13), HEIGHT - EDGE_VIA - 0.105, WIDTH, HEIGHT)
square("Via1", WIDTH - EDGE_VIA, HEIGHT - EDGE_VIA, 0.19)

# n-well over both PMOS
box("NWell", WELL_LEFT, -0.31, 2 * CENTRE_X - WELL_LEFT, HEIGHT + 0.31)

# substrate tap (top left corner) and well tap (above the left PMOS); both
# merge with the mirrored neighbours' in an array. Their Activ is longer than
# the contact needs for the area rule (Act.d), and the tap's pSD reaches down
# the cell edge for the pSD area rule (pSD.k).
box("Activ", 0.0, HEIGHT - 0.39, TAP, HEIGHT)
box("pSD", -0.06, PD_GATE[1] + 0.39, TAP + 0.03, HEIGHT + 0.03)
square("Cont", 0.17, HEIGHT - 0.17, 0.16)
box("Metal1", 0.0, HEIGHT - 0.33, 0.30, HEIGHT)
NTAP_X = WELL_LEFT + 0.24
box("Activ", NTAP_X, HEIGHT - TAP, NTAP_X + 0.41, HEIGHT)
square("Cont", NTAP_X + 0.15, HEIGHT - 0.17, 0.16)
box("Metal1", NTAP_X + 0.01, HEIGHT - 0.25, NTAP_X + 0.39, HEIGHT)

# rails: VSS on Metal2 at both sides, VDD on Metal2 in the middle, bitlines
# on Metal2 and the wordline on Metal3
# The left rail is drawn wider so that BL sees VSS at the same spacing as BLB
# does on the right (the left margin is wider, for the substrate tap).
# BL also couples to the substrate tap's Metal1 (about 20 aF a cell), so the
# right rail carries a tab that brings it to 0.21 from BLB over 0.66 um, to
# even out the pair. The tab stays shorter than 1 um because the rails of
# mirrored columns merge into a wide line, which needs 0.24 over longer runs
# (M2.e); widening the whole rail instead fails there.
BALANCE_TAB = 0.66
box("Metal2", 0.0, 0.0, BL_X - 0.34, HEIGHT)
box("Metal2", WIDTH - VSS_RAIL, 0.0, WIDTH, HEIGHT)
box("Metal2", WIDTH - VSS_RAIL - 0.03, (HEIGHT - BALANCE_TAB) / 2, WIDTH - VSS_RAIL, (HEIGHT + BALANCE_TAB) / 2)
box("Metal2", VDD_X - 0.10, 0.0, VDD_X + 0.10, HEIGHT)
box("Metal2", BL_X - 0.10, 0.0, BL_X + 0.10, HEIGHT, True)
box("Metal3", 0.0, HEIGHT / 2 - 0.10, WIDTH, HEIGHT / 2 + 0.10)
box("Metal3", 0.0, 0.0, WIDTH, EDGE_VIA + 0.105)
square("Via2", EDGE_VIA, EDGE_VIA, 0.19)
square("Via2", WIDTH - EDGE_VIA, EDGE_VIA, 0.19)

# labels
BLB_X = 2 * CENTRE_X - BL_X
label("Metal2", "BL", BL_X, HEIGHT - 0.3, (BL_X - 0.1, HEIGHT - 0.5, BL_X + 0.1, HEIGHT - 0.1))
label("Metal2", "BLB", BLB_X, 0.3, (BLB_X - 0.1, 0.1, BLB_X + 0.1, 0.5))
label("Metal2", "VDD", VDD_X, HEIGHT / 2, (VDD_X - 0.1, HEIGHT / 2 - 0.2, VDD_X + 0.1, HEIGHT / 2 + 0.2))
label("Metal2", "VSS", VSS_RAIL / 2, HEIGHT / 2, (0.0, HEIGHT / 2 - 0.2, VSS_RAIL, HEIGHT / 2 + 0.2))
label("Metal3", "WL", CENTRE_X, HEIGHT / 2, (CENTRE_X - 0.4, HEIGHT / 2 - 0.1, CENTRE_X + 0.4, HEIGHT / 2 + 0.1))
label("Metal1", "VSUB", 0.15, HEIGHT - 0.15, (0.0, HEIGHT - 0.33, 0.30, HEIGHT))
label("Metal1", "VNW", NTAP_X + 0.2, HEIGHT - 0.12,
      (NTAP_X + 0.01, HEIGHT - 0.25, NTAP_X + 0.39, HEIGHT))
label("Metal1", "q", PU_X, PU_CONTACT)
label("Metal1", "qb", 2 * CENTRE_X - PU_X, HEIGHT - PU_CONTACT)

# Tiles: column i is mirrored in x when odd, row j in y when odd. The 2x2
# tile meets every flip once; the 3x3 tile also puts left edge to left edge
# and bottom edge to bottom edge.
def make_tile(columns, rows):
    tile = layout.create_cell("yansa_bitcell_tile%dx%d" % (columns, rows))
    w, h = int(round(WIDTH * 1000)), int(round(HEIGHT * 1000))
    for i in range(columns):
        for j in range(rows):
            x = (i + i % 2) * w
            y = (j + j % 2) * h
            rotation, mirror = {(0, 0): (0, False), (1, 0): (2, True), (0, 1): (0, True), (1, 1): (2, False)}[i % 2, j % 2]
            tile.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, mirror, x, y)))

    # ports, drawn over the cells' own metal along the first row's top edge
    for i in range(columns):
        def flip(x):
            return (i + i % 2) * WIDTH + (-x if i % 2 else x)
        for net, x in (("BL%d" % i, BL_X), ("BLB%d" % i, BLB_X), ("VDD", VDD_X)):
            area = (flip(x) - 0.1, HEIGHT - 0.2, flip(x) + 0.1, HEIGHT + 0.2)
            box("Metal2", *area, target=tile)
            label("Metal2", net, flip(x), HEIGHT, area, tile)
        x = flip(NTAP_X + 0.2)
        area = (x - 0.08, HEIGHT - 0.08, x + 0.08, HEIGHT + 0.08)
        box("Metal1", *area, target=tile)
        label("Metal1", "VNW", x, HEIGHT, area, tile)
    for j in range(rows):
        y = (j + 0.5) * HEIGHT
        area = (CENTRE_X - 0.4, y - 0.1, CENTRE_X + 0.4, y + 0.1)
        box("Metal3", *area, target=tile)
        label("Metal3", "WL%d" % j, CENTRE_X, y, area, tile)
    area = (0.0, HEIGHT - 0.2, VSS_RAIL, HEIGHT + 0.2)
    box("Metal2", *area, target=tile)
    label("Metal2", "VSS", VSS_RAIL / 2, HEIGHT, area, tile)
    area = (0.07, HEIGHT - 0.08, 0.23, HEIGHT + 0.08)
    box("Metal1", *area, target=tile)
    label("Metal1", "VSUB", 0.15, HEIGHT, area, tile)


make_tile(2, 2)
make_tile(3, 3)

# Array: sixteen rows on one bitline pair, row 0 at the top (far from the
# sense core), row 15 at the bottom; odd rows are mirrored in y, as in the
# tiles. Every cell keeps its own taps, and the wells overlap across the
# row edges, so abutment alone gives one VNW and one VSUB.
ROWS = 16
array = layout.create_cell("yansa_array16")
pitch = int(round(HEIGHT * 1000))
for row in range(ROWS):
    slot = ROWS - 1 - row
    if row % 2:
        trans = pya.Trans(0, True, 0, (slot + 1) * pitch)
    else:
        trans = pya.Trans(0, False, 0, slot * pitch)
    array.insert(pya.CellInstArray(cell.cell_index(), trans))

# wordlines at the driver side (left edge)
for row in range(ROWS):
    y = (ROWS - 1 - row + 0.5) * HEIGHT
    label("Metal3", "WL%d" % row, 0.2, y, (0.0, y - 0.1, 0.4, y + 0.1), array)

# bitlines and supply rails at the sense core's side (bottom edge)
for net, x, half in (("BL", BL_X, 0.1), ("BLB", BLB_X, 0.1), ("VDD", VDD_X, 0.1),
                     ("VSS", WIDTH - VSS_RAIL / 2, VSS_RAIL / 2)):
    label("Metal2", net, x, 0.2, (x - half, 0.0, x + half, 0.4), array)

# Row 15 is mirrored, so its substrate and well taps lie on the bottom edge
# and take the array's VSUB and VNW pins there.
label("Metal1", "VSUB", 0.15, 0.15, (0.0, 0.0, 0.30, 0.33), array)
label("Metal1", "VNW", NTAP_X + 0.2, 0.12, (NTAP_X + 0.01, 0.0, NTAP_X + 0.39, 0.25), array)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print("yansa_bitcell: %.3f x %.3f um, %.2f um2 a bit" % (WIDTH, HEIGHT, WIDTH * HEIGHT))
print("yansa_array16: %.3f x %.3f um" % (WIDTH, ROWS * HEIGHT))

# picture for the docs
if "--image" in sys.argv:
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    drawn = view.cellview(0).layout()
    view.select_cell(drawn.cell("yansa_bitcell").cell_index(), 0)
    view.max_hier()
    view.zoom_box(pya.DBox(-0.4, -0.4, WIDTH + 0.4, HEIGHT + 0.4))
    view.save_image(PNG, 800, int(800 * (HEIGHT + 0.8) / (WIDTH + 0.8)))

    view.select_cell(drawn.cell("yansa_array16").cell_index(), 0)
    view.max_hier()
    view.zoom_box(pya.DBox(-0.4, -0.4, WIDTH + 0.4, ROWS * HEIGHT + 0.4))
    view.save_image(ARRAY_PNG, 200, int(200 * (ROWS * HEIGHT + 0.8) / (WIDTH + 0.8)))
