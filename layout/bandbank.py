import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bandbank")

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "NWell": (31, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}


def layer(name):
    return layout.layer(*LAYERS[name])


class Frame:
    """local coordinates of a row, optionally mirrored in y"""

    def __init__(self, x0=0.0, y0=0.0, flip=False):
        self.x0, self.y0, self.flip = x0, y0, flip

    def y(self, y):
        return self.y0 - y if self.flip else self.y0 + y

    def box(self, name, x1, y1, x2, y2):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        top.shapes(layer(name)).insert(db.DBox(self.x0 + min(x1, x2), ya, self.x0 + max(x1, x2), yb))

    def place(self, cell, x, y):
        if self.flip:
            trans = db.DTrans(db.DTrans.M0, db.DVector(self.x0 + x, self.y0 - y))
        else:
            trans = db.DTrans(db.DVector(self.x0 + x, self.y0 + y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))


ROOT = Frame()
cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"]


def via(frame, bottom, upper, x, y, columns=1, rows=1):
    frame.place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)
    # the stack's own pads on the middle layers are below the minimum area
    for name in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        frame.box(name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def pin(name, net, x1, y1, x2, y2):
    ROOT.box(name, x1, y1, x2, y2)
    index = layout.layer(*PIN[name])
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(index).insert(db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def tap(kind, x, y, width, height):
    ROOT.place(pcell(kind, w=f"{width:.3f}u", l=f"{height:.3f}u"), x, y)


# unit fingers at l = 1u: contact column, gate, contact column
LENGTH = 1.0
PITCH = LENGTH + 0.38
GATE_PAD = 0.45


def column_x(x, k):
    return x + 0.15 + PITCH * k


def finger_x(x, k):
    return x + 0.23 + 0.11 + LENGTH / 2 + PITCH * k


class Strip:
    """one multi-finger nmos, every finger and contact column wired on its own"""

    def __init__(self, frame, x, y, width, gates, columns):
        assert len(columns) == len(gates) + 1
        self.frame, self.x, self.y, self.width = frame, x, y, width
        self.gates, self.columns = gates, columns
        count = len(gates)
        frame.place(pcell("nmos", w=f"{width * count:.3f}u", l=f"{LENGTH:.3f}u", ng=count), x, y)
        self.right = x + PITCH * count + 0.3

    def gate_lines(self, lines):
        # every live gate is contacted above the active and dropped to its channel line
        frame, top_edge = self.frame, self.y + self.width
        for k, net in enumerate(self.gates):
            if net == "vss":
                continue
            fx = finger_x(self.x, k)
            frame.box("GatPoly", fx - LENGTH / 2, top_edge, fx + LENGTH / 2, top_edge + GATE_PAD + 0.15)
            via(frame, "GatPoly", "Metal1", fx, top_edge + GATE_PAD)
            frame.box("Metal1", fx - 0.08, top_edge + GATE_PAD, fx + 0.08, lines[net])
            via(frame, "Metal1", "Metal2", fx, lines[net])

    def dummies(self):
        # dummy gates go to the source columns on both sides, below the active
        frame, pad = self.frame, self.y - GATE_PAD
        for k, net in enumerate(self.gates):
            if net != "vss":
                continue
            assert self.columns[k] == self.columns[k + 1] == "vss"
            fx = finger_x(self.x, k)
            frame.box("GatPoly", fx - LENGTH / 2, pad - 0.15, fx + LENGTH / 2, self.y)
            via(frame, "GatPoly", "Metal1", fx, pad)
            left, right = column_x(self.x, k), column_x(self.x, k + 1)
            frame.box("Metal1", left - 0.08, pad - 0.08, right + 0.08, pad + 0.08)
            for cx in (left, right):
                frame.box("Metal1", cx - 0.08, pad - 0.08, cx + 0.08, self.y)

    def column_vias(self, tracks, rows):
        for k, net in enumerate(self.columns):
            for name, y in tracks:
                if name == net:
                    via(self.frame, "Metal1", "Metal2", column_x(self.x, k), y, rows=rows[name])

    def columns_down(self, net, bottom):
        for k, name in enumerate(self.columns):
            if name == net:
                cx = column_x(self.x, k)
                self.frame.box("Metal1", cx - 0.08, bottom, cx + 0.08, self.y)

    def columns_up(self, net, line):
        for k, name in enumerate(self.columns):
            if name == net:
                cx = column_x(self.x, k)
                self.frame.box("Metal1", cx - 0.08, self.y + self.width, cx + 0.08, line)
                via(self.frame, "Metal1", "Metal2", cx, line)


STAGES = ["tail1", "tail2", "tail3"]
GROUP_GATE = {"F": "iu", "b0": "g0", "b1": "g1", "b2": "g2", "b3": "g3"}

# stage rows: twelve slots of one unit per stage, fixed part and weights spread along the row, the
# stage order rotated slot by slot; the lower row is the upper one turned by 180 degrees
SLOTS = ["F", "b3", "F", "b2", "b3", "F", "b1", "b3", "F", "b2", "b3", "F"]
upper_units = []
for slot, group in enumerate(SLOTS):
    order = STAGES[slot % 3:] + STAGES[:slot % 3]
    upper_units += [(group, stage) for stage in order]
lower_units = upper_units[::-1]

UNIT_W = 10.0
ROW_FINGERS = 2 * len(upper_units) + 2
ROW_LENGTH = PITCH * ROW_FINGERS + 0.3

# tracks over a stage row and its gate channel, local y; each tail runs between two source tracks
# so that the three see the same neighbours
ROW_TRACKS = [("vss", 0.4), ("tail1", 1.93), ("vss", 3.46), ("tail2", 4.99), ("vss", 6.52), ("tail3", 8.05), ("vss", 9.58)]
HALF = {"vss": 0.3, "tail1": 0.6, "tail2": 0.6, "tail3": 0.6, "tailr": 1.0}
ROWS = {"vss": 1, "tail1": 2, "tail2": 2, "tail3": 2, "tailr": 3}
ROW_LINES = {"iu": 11.2, "g1": 12.0, "g2": 12.8, "g3": 13.6}
LINE_HALF = 0.2

# centre row, local y: diode and b0 units, replica in quarter fingers
CENTRE_LINES = {"iu": 12.2, "g0": 13.0, "g1": 13.8, "g2": 14.6, "g3": 15.4}
CENTRE_TRACKS = [("tail1", 1.3), ("tail2", 3.0), ("tailr", 5.5), ("tail3", 8.5)]
THIN_HALF = 0.25

# replica fingers in mirror pairs about position 12, which holds the single b0 finger
PAIRS = ["F", "b3", "F", "b2", "b3", "F", "b1", "F", "b3", "b2", "F", "b3"]
replica = [None] * 25
for i, group in enumerate(PAIRS):
    replica[i] = replica[24 - i] = GROUP_GATE[group]
replica[12] = "g0"

# vertical plan: both stage rows at the same distance from the centre row
XA = 0.0
Y_LOWER = 15.6
YC = Y_LOWER + 7.3
Y_UPPER = YC + 18.3
RING_W = 1.0
ring_left = XA - 2.5
ring_right = XA + ROW_LENGTH + 1.5
ring_bottom = Y_LOWER - 13.8 - 1.8
ring_top = Y_UPPER + 13.8 + 0.8

# east trunks for the tails, west trunks for the gate lines
# a tail carries up to about 1.6 mA; at the kit's limits of 2 mA/um on Metal2 to Metal4 and 0.4 mA a via
# (SG13G2 process specification, maximum current densities, 11 years at 105 C) the 2 um trunks and exits
# carry 4 mA, a 1.2 um row track 2.4 mA, and every joint of a tail has 8 to 16 vias
TRUNK_W = 2.0
tail_trunk = {}
for i, net in enumerate(["tail1", "tail2", "tail3", "tailr"]):
    left = ring_right + RING_W + 1.5 + i * (TRUNK_W + 1.5)
    tail_trunk[net] = (left, left + TRUNK_W)
east_edge = tail_trunk["tailr"][1] + 2.0

gate_trunk = {}
for i, net in enumerate(["iu", "g0", "g1", "g2", "g3"]):
    right = ring_left - 0.9 - 1.2 * i
    gate_trunk[net] = (right - 0.6, right)


def trunk_centre(trunks, net):
    return sum(trunks[net]) / 2


def stage_row(frame, units):
    gates = ["vss"] + [GROUP_GATE[group] for group, stage in units for _ in (0, 1)] + ["vss"]
    columns = ["vss", "vss"]
    for group, stage in units:
        columns += [stage, "vss"]
    columns.append("vss")
    strip = Strip(frame, XA, 0.0, UNIT_W, gates, columns)
    strip.gate_lines(ROW_LINES)
    strip.dummies()
    strip.column_vias(ROW_TRACKS, ROWS)

    # source tracks to the ring on both sides, tails to their trunks
    for net, y in ROW_TRACKS:
        half = HALF[net]
        if net == "vss":
            frame.box("Metal2", ring_left, y - half, ring_right + RING_W, y + half)
            for x in (ring_left + RING_W / 2, ring_right + RING_W / 2):
                via(frame, "Metal1", "Metal2", x, y, columns=2)
        else:
            frame.box("Metal2", XA, y - half, tail_trunk[net][1], y + half)
            via(frame, "Metal2", "Metal3", trunk_centre(tail_trunk, net), y, columns=4, rows=2)
    for net, y in ROW_LINES.items():
        frame.box("Metal2", gate_trunk[net][0], y - LINE_HALF, strip.right, y + LINE_HALF)
        via(frame, "Metal2", "Metal3", trunk_centre(gate_trunk, net), y, columns=2)
    return strip


stage_row(Frame(0.0, Y_UPPER), upper_units)
stage_row(Frame(0.0, Y_LOWER, flip=True), lower_units)

# centre row: replica, diode, b0 units, diode, replica
centre = Frame(0.0, YC)
middle = XA + ROW_LENGTH / 2
b0_x = middle - (PITCH * 8 + 0.3) / 2
diode_left_x = b0_x - 1.5 - (PITCH * 2 + 0.3)
diode_right_x = b0_x + PITCH * 8 + 0.3 + 1.5
replica_left_x = diode_left_x - 1.5 - (PITCH * 14 + 0.3)
# the right replica half has one finger less, so it sits one pitch further out to keep the pairs centred
replica_right_x = diode_right_x + PITCH * 2 + 0.3 + 1.5 + PITCH

parts = [
    Strip(centre, replica_left_x, 3.0, 5.0, ["vss"] + replica[:13],
          ["vss", "vss"] + ["tailr" if j % 2 == 0 else "vss" for j in range(2, 15)]),
    Strip(centre, diode_left_x, 0.0, 11.0, ["iu", "iu"], ["vss", "iu", "vss"]),
    Strip(centre, b0_x, 0.5, UNIT_W, ["vss"] + ["g0"] * 6 + ["vss"],
          ["vss", "vss", "tail1", "vss", "tail2", "vss", "tail3", "vss", "vss"]),
    Strip(centre, diode_right_x, 0.0, 11.0, ["iu", "iu"], ["vss", "iu", "vss"]),
    Strip(centre, replica_right_x, 3.0, 5.0, replica[13:] + ["vss"],
          ["tailr" if j % 2 == 1 else "vss" for j in range(13)] + ["vss"]),
]
CENTRE_RAIL = -1.3
for part in parts:
    part.gate_lines(CENTRE_LINES)
    part.dummies()
    part.columns_down("vss", CENTRE_RAIL)
    part.column_vias(CENTRE_TRACKS, {"tailr": 3, "tail1": 1, "tail2": 1, "tail3": 1})
    part.columns_up("iu", CENTRE_LINES["iu"])

for net, y in CENTRE_TRACKS:
    if net == "tailr":
        centre.box("Metal2", replica_left_x, y - HALF[net], tail_trunk[net][1], y + HALF[net])
        via(centre, "Metal2", "Metal3", trunk_centre(tail_trunk, net), y, columns=4, rows=4)
    else:
        start = column_x(b0_x, parts[2].columns.index(net)) - 0.2
        centre.box("Metal2", start, y - THIN_HALF, tail_trunk[net][1], y + THIN_HALF)
        via(centre, "Metal2", "Metal3", trunk_centre(tail_trunk, net), y, columns=2)
for net, y in CENTRE_LINES.items():
    centre.box("Metal2", gate_trunk[net][0], y - LINE_HALF, parts[-1].right, y + LINE_HALF)
    via(centre, "Metal2", "Metal3", trunk_centre(gate_trunk, net), y, columns=2)

# substrate ring, and strips between the rows
tap("ptap1", ring_left, ring_bottom, ring_right + RING_W - ring_left, RING_W)
tap("ptap1", ring_left, ring_top, ring_right + RING_W - ring_left, RING_W)
tap("ptap1", ring_left, ring_bottom + RING_W, RING_W, ring_top - ring_bottom - RING_W)
tap("ptap1", ring_right, ring_bottom + RING_W, RING_W, ring_top - ring_bottom - RING_W)
for y in (YC - 2.3, YC + 16.2):
    tap("ptap1", ring_left + RING_W, y, ring_right - ring_left - RING_W, RING_W)
# the taps' own Metal1 stops short at the joints, so the ring gets one continuous Metal1
inset = 0.08
for x in (ring_left, ring_right):
    ROOT.box("Metal1", x + inset, ring_bottom + inset, x + RING_W - inset, ring_top + RING_W - inset)
for y in (ring_bottom, ring_top, YC - 2.3, YC + 16.2):
    ROOT.box("Metal1", ring_left + inset, y + inset, ring_right + RING_W - inset, y + RING_W - inset)
centre.box("Metal1", replica_left_x, CENTRE_RAIL - 0.5, parts[-1].right, CENTRE_RAIL)

# tail trunks, out at the east edge on Metal4
trunk_bottom = Y_LOWER - ROW_TRACKS[-2][1] - 1.1
trunk_top = Y_UPPER + ROW_TRACKS[-2][1] + 1.1
exit_y = {"tail1": YC - 1.0, "tail2": YC + 2.5, "tail3": YC + 8.5, "tailr": YC + 12.0}
for net, (left, right) in tail_trunk.items():
    ROOT.box("Metal3", left, trunk_bottom, right, trunk_top)
    y = exit_y[net]
    via(ROOT, "Metal3", "Metal4", (left + right) / 2, y, columns=4, rows=4)
    ROOT.box("Metal4", left, y - 1.0, east_edge - 1.0, y + 1.0)
    pin("Metal4", net, east_edge - 1.0, y - 1.0, east_edge, y + 1.0)

# bit switches: inverter, transmission gate from iu and pull-down on each unit gate line
SLICE_PITCH = 10.0
slice_x = gate_trunk["g3"][0] - 8.5
slice_y = YC - 11.0
west_edge = slice_x - 3.5
vdd_bar = (slice_x - 0.45, slice_x + 0.15)
nwell_half = 0.31


def bit_slice(bit, y0):
    f = Frame(slice_x, y0)
    f.place(pcell("nmos", w="0.5u", l="0.13u", ng=1), 0.0, 0.0)
    f.place(pcell("nmos", w="1u", l="0.13u", ng=1), 2.0, 0.0)
    f.place(pcell("nmos", w="1u", l="0.13u", ng=1), 4.0, 0.0)
    f.place(pcell("pmos", w="1u", l="0.13u", ng=1), 0.0, 3.5)
    f.place(pcell("pmos", w="1u", l="0.13u", ng=1), 2.0, 3.5)
    f.box("NWell", -0.74, 3.5 - nwell_half, 5.24, 6.84)
    ROOT.place(pcell("ntap1", w="5.5u", l="1u"), slice_x - 0.5, y0 + 5.6)
    ROOT.place(pcell("ptap1", w="5.5u", l="1u"), slice_x - 0.5, y0 - 2.2)

    # rails: sources to the taps, taps to vdd bar and substrate ring
    f.box("Metal1", 0.07, -1.5, 0.23, 0.0)
    f.box("Metal1", 4.58, -1.5, 4.74, 0.0)
    f.box("Metal1", 0.07, 4.5, 0.23, 5.9)
    via(f, "Metal1", "Metal3", sum(vdd_bar) / 2 - slice_x, 6.1, columns=2, rows=2)
    f.box("Metal1", -1.5, -2.04, -0.3, -1.36)
    f.box("Metal1", 4.5, -2.04, ring_left + RING_W / 2 - slice_x, -1.36)

    # inverter: b on the shared poly, bn on the shared drain
    f.box("GatPoly", 0.34, 0.5, 0.47, 3.5)
    f.box("GatPoly", -0.15, 1.85, 0.47, 2.15)
    via(f, "GatPoly", "Metal1", 0.0, 2.0)
    f.box("Metal1", -0.15, 1.85, 0.15, 2.15)
    via(f, "Metal1", "Metal2", 0.0, 2.0)
    f.box("Metal1", 0.58, 0.5, 0.74, 3.5)

    # transmission gate: iu on the sources, the unit gate line on the drains
    f.box("Metal1", 2.07, 1.0, 2.23, 3.5)
    f.box("Metal1", 2.58, 1.0, 2.74, 3.5)
    f.box("GatPoly", 2.34, -0.75, 2.47, 0.0)
    f.box("GatPoly", 2.255, -0.7, 2.555, -0.4)
    via(f, "GatPoly", "Metal1", 2.405, -0.55)
    f.box("Metal1", 2.245, -0.71, 2.565, -0.39)
    via(f, "Metal1", "Metal2", 2.405, -0.55)
    f.box("Metal2", 1.1, -0.7, 2.505, -0.4)
    f.box("Metal2", 1.1, -0.7, 1.3, 2.1)
    f.box("Metal2", -0.1, 1.9, 1.3, 2.1)

    # bn to the pmos switch gate and the pull-down gate, both jogged clear of the columns
    f.box("GatPoly", 2.34, 2.85, 2.47, 3.5)
    f.box("GatPoly", 2.34, 2.85, 3.75, 3.15)
    via(f, "GatPoly", "Metal1", 3.6, 3.0)
    f.box("GatPoly", 4.34, 1.0, 4.47, 1.65)
    f.box("GatPoly", 3.45, 1.35, 4.47, 1.65)
    via(f, "GatPoly", "Metal1", 3.6, 1.5)
    f.box("Metal1", 3.47, 1.42, 3.73, 3.08)
    via(f, "Metal1", "Metal2", 0.66, 2.65)
    via(f, "Metal1", "Metal2", 3.6, 2.65)
    f.box("Metal2", 0.56, 2.55, 3.7, 2.75)

    # pull-down drain to the unit gate line, then up to Metal4 for the trunks
    f.box("Metal1", 4.07, 1.0, 4.23, 2.3)
    via(f, "Metal1", "Metal2", 2.66, 2.15)
    via(f, "Metal1", "Metal2", 4.15, 2.15)
    f.box("Metal2", 2.56, 2.05, 5.9, 2.25)
    via(f, "Metal2", "Metal4", 5.9, 2.15)
    net = f"g{bit}"
    f.box("Metal4", 5.7, 1.95, trunk_centre(gate_trunk, net) - slice_x, 2.35)
    via(f, "Metal3", "Metal4", trunk_centre(gate_trunk, net) - slice_x, 2.15, columns=2)
    via(f, "Metal1", "Metal2", 2.15, 1.5)
    f.box("Metal2", 2.05, 1.4, 6.9, 1.6)
    via(f, "Metal2", "Metal4", 6.9, 1.5)
    f.box("Metal4", 6.7, 1.3, trunk_centre(gate_trunk, "iu") - slice_x, 1.7)
    via(f, "Metal3", "Metal4", trunk_centre(gate_trunk, "iu") - slice_x, 1.5, columns=2)

    # bit input from the west edge
    f.box("Metal2", west_edge - slice_x, 1.9, 0.0, 2.1)
    pin("Metal2", f"b{bit}", west_edge, y0 + 1.9, west_edge + 0.5, y0 + 2.1)


for bit in range(4):
    bit_slice(bit, slice_y + SLICE_PITCH * bit)

# substrate ties closing the switch group on the west and north; the ring bar is its east side
switch_top = slice_y + SLICE_PITCH * 3 + 7.6
tap("ptap1", slice_x - 2.2, slice_y - 2.2, RING_W, switch_top - slice_y + 2.2)
tap("ptap1", slice_x - 2.2, switch_top, ring_left - 0.4 - slice_x + 2.2, RING_W)
ROOT.box("Metal1", slice_x - 2.2 + inset, slice_y - 2.2 + inset, slice_x - 1.2 - inset, switch_top + RING_W - inset)
ROOT.box("Metal1", slice_x - 2.2 + inset, switch_top + inset, ring_left + inset, switch_top + RING_W - inset)

# gate trunks; iu, vdd and vcc leave at the north edge, vss at the south edge
north_edge = ring_top + RING_W + 0.5
for net, (left, right) in gate_trunk.items():
    bottom = min(Y_LOWER - 13.8, slice_y + 1.3) - 0.3
    upper_end = north_edge if net == "iu" else Y_UPPER + 13.6 + 0.3
    ROOT.box("Metal3", left, bottom, right, upper_end)
pin("Metal3", "iu", gate_trunk["iu"][0], north_edge - 0.5, gate_trunk["iu"][1], north_edge)
ROOT.box("Metal3", vdd_bar[0], slice_y + 5.5, vdd_bar[1], north_edge)
pin("Metal3", "vdd", vdd_bar[0], north_edge - 0.5, vdd_bar[1], north_edge)
# no device in this cell uses vcc; a bare tab keeps the port
pin("Metal3", "vcc", slice_x + 3.0, north_edge - 0.5, slice_x + 4.0, north_edge)
ROOT.box("Metal1", ring_left + 4.0, ring_bottom - 0.5, ring_left + 6.0, ring_bottom + 0.5)
pin("Metal1", "vss", ring_left + 4.0, ring_bottom - 0.5, ring_left + 6.0, ring_bottom)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/bandbank.gds")
