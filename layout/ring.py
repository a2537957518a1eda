import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [os.path.join(kit, "libs.tech/klayout/python"),
             os.path.join(kit, "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "thickox": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "tm1": (126, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}
TEXT_LAYERS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring")


def layer(name, table=LAYERS):
    return layout.layer(*table[name])


# kit cells
library = db.Layout()
library.read(os.path.join(kit, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(library.cell("npn13G2"))

devices = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in devices:
        devices[key] = layout.create_cell(name, "SG13_dev", params)
    return devices[key]


def via(bottom, top_layer, columns=2, rows=2):
    return device("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows,
                  vt1_columns=1, vt1_rows=1)


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((box.left * layout.dbu, box.right * layout.dbu) for box in (p.bbox() for p in region.each()))


# one half of the cell, mirrored about x = 0 when side is -1
class Frame:
    def __init__(self, side, y0):
        self.side = side
        self.y0 = y0

    def box(self, name, x1, y1, x2, y2):
        xa, xb = sorted((self.side * x1, self.side * x2))
        top.shapes(layer(name)).insert(db.DBox(xa, self.y0 + min(y1, y2), xb, self.y0 + max(y1, y2)))

    def place(self, cell, x, y, rotation=0):
        local = db.DTrans(rotation, False, x, y)
        frame = db.DTrans(0, self.y0) * (db.DTrans.M90 if self.side < 0 else db.DTrans.R0)
        top.insert(db.DCellInstArray(cell.cell_index(), frame * local))

    def via(self, bottom, top_layer, x, y, columns=2, rows=2):
        self.place(via(bottom, top_layer, columns, rows), x, y)

    def label(self, name, text, x, y):
        self.box(name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.shapes(layer(name, PIN_LAYERS)).insert(
            db.DBox(self.side * x - 0.1, self.y0 + y - 0.1, self.side * x + 0.1, self.y0 + y + 0.1))
        top.shapes(layer(name, TEXT_LAYERS)).insert(db.DText(text, self.side * x, self.y0 + y))


# MOS with its gate bar below, its source bar above and its drains lifted to Metal2
def mos(frame, cell, x, y, drain_bar=True, thick=False):
    strips = shapes_of(cell, "m1")
    fingers = shapes_of(cell, "poly")
    height = db.Region(cell.begin_shapes_rec(layer("activ"))).bbox().height() * layout.dbu
    frame.place(cell, x, y)

    # gate bar
    left, right = fingers[0][0], max(fingers[-1][1], fingers[0][0] + 0.34)
    frame.box("poly", x + left, y - 0.62, x + right, y - 0.17)
    contacts = []
    position = left + 0.07
    while position + 0.16 <= right - 0.07 + 1e-6:
        contacts.append(position)
        position += 0.36
    for position in contacts:
        frame.box("cont", x + position, y - 0.48, x + position + 0.16, y - 0.32)
    gate = (x + contacts[0] - 0.05, y - 0.53, x + contacts[-1] + 0.21, y - 0.27)
    frame.box("m1", *gate)
    if thick:
        frame.box("thickox", x - 0.27, y - 0.9, x + strips[-1][1] + 0.34, y + height + 0.52)

    # source bar
    sources = strips[0::2]
    for x1, x2 in sources:
        frame.box("m1", x + x1, y + height, x + x2, y + height + 0.55)
    source = (x + sources[0][0] - (0.07 if len(sources) == 1 else 0), y + height + 0.25,
              x + sources[-1][1] + (0.07 if len(sources) == 1 else 0), y + height + 0.55)
    frame.box("m1", *source)

    # drains on Metal2
    drains = [(x1 + x2) / 2 for x1, x2 in strips[1::2]]
    levels = []
    level = height - 0.35
    while level >= 0.35:
        levels.append(level)
        level -= 0.5
    for centre in drains:
        for level in levels:
            frame.box("via1", x + centre - 0.095, y + level - 0.095, x + centre + 0.095, y + level + 0.095)
            frame.box("m1", x + centre - 0.105, y + level - 0.145, x + centre + 0.105, y + level + 0.145)
        top_end = height + 1.2 if drain_bar else height
        frame.box("m2", x + centre - 0.18, y + levels[-1] - 0.145, x + centre + 0.18, y + top_end)
    if drain_bar:
        frame.box("m2", x + drains[0] - 0.18, y + height + 0.8, x + drains[-1] + 0.18, y + height + 1.2)
    return {"gate": gate, "source": source, "drains": [x + centre for centre in drains], "top": y + height}


def ptap_row(frame, x1, x2, y):
    pieces = int((x2 - x1) // 20) + 1
    step = round((x2 - x1) / pieces, 1)
    for index in range(pieces):
        frame.place(device("ptap1", w=f"{step - 0.4:.1f}u", l="0.78u"), round(x1 + index * step + 0.2, 2), y)
    frame.box("m1", x1 + 0.34, y + 0.09, x2 - 0.34, y + 0.69)


# floorplan (um); stages stack upwards above the bias row, mirrored about x = 0
TAIL_X = {"tailr": -2.25, "tail1": -0.75, "tail2": 0.75, "tail3": 2.25}
PAIR_X = 4.6
FOLLOWER_X = 12.0
NEXT_TRACK = 12.0
WRAP_TRACK = 14.2
VG_TRACK = 23.5
# vcc carries about 6.7 mA at the top band (three 1.6 mA tails, six 0.24 mA followers, the 0.4 mA
# replica and the bias) and vss about 1.5 mA. Metal2 to Metal5 are rated at 2 mA per um of width at 105 C
# (SG13G2 Process Specification, Maximum Current Densities), so the two 4 um Metal4 supply spines take
# 8 mA each, a 2.2 um Metal3 stage rail takes 4.4 mA against the 1.9 mA of its stage, and the 2 um
# ground spines take 4 mA each.
VCC_SPINE = (39.6, 43.6)
VSS_SPINE = (44.1, 46.1)
EDGE_TIE = VSS_SPINE[1] + 0.3
BIAS_HEIGHT = 25.0
FOLLOWER_LENGTH = 24.0
STAGE_HEIGHT = 22.6
RAIL_VIA_Y = 21.1

stage_y = [BIAS_HEIGHT + index * STAGE_HEIGHT for index in range(3)]
cell_top = stage_y[-1] + STAGE_HEIGHT + 1.2


# ground rail along the bottom of a row and supply rail at vcc_at, both on Metal3
def rails(frame_y, vcc_at):
    for side in (1, -1):
        frame = Frame(side, frame_y)
        ptap_row(frame, 0.0, VSS_SPINE[1], 0.21)
        for position in range(3, int(VSS_SPINE[1]), 6):
            frame.via("Metal1", "Metal3", position + 0.5, 0.6)
        frame.via("Metal3", "Metal4", sum(VSS_SPINE) / 2, 0.6)
        if vcc_at is not None:
            for position in (VCC_SPINE[0] + 0.8, sum(VCC_SPINE) / 2, VCC_SPINE[1] - 0.8):
                frame.via("Metal3", "Metal4", position, vcc_at)
    Frame(1, frame_y).box("m3", -VSS_SPINE[1], 0.0, VSS_SPINE[1], 1.2)
    if vcc_at is not None:
        Frame(1, frame_y).box("m3", -VCC_SPINE[1], vcc_at - 1.1, VCC_SPINE[1], vcc_at + 1.1)


def half_stage(frame, tail, incoming_track, outgoing_track, output):
    pair_y, cascode_y = 5.6, 13.6

    # pair and cascode
    frame.place(npn, PAIR_X, pair_y)
    frame.place(npn, PAIR_X, cascode_y)
    frame.box("m2", 0.0, pair_y - 0.7, PAIR_X + 0.925, pair_y + 0.7)
    frame.box("m1", PAIR_X - 0.25, 1.59, PAIR_X + 0.25, pair_y - 1.02)
    frame.via("Metal1", "Metal2", PAIR_X, 1.9)
    frame.box("m2", PAIR_X - 0.35, 1.7, incoming_track + 0.35, 2.1)
    frame.via("Metal2", "Metal4", incoming_track, 1.9)
    frame.box("m1", PAIR_X - 0.925, pair_y + 1.01, PAIR_X + 0.925, 10.11)
    frame.via("Metal1", "Metal2", PAIR_X, 9.8, 3, 2)
    frame.box("m2", PAIR_X - 0.925, 9.49, PAIR_X + 0.925, cascode_y - 0.7)

    # cascode base to the supply
    frame.box("m1", 1.6, cascode_y - 1.26, PAIR_X - 0.9, cascode_y - 1.02)
    frame.box("m1", 1.6, cascode_y - 1.26, 2.0, RAIL_VIA_Y + 0.3)
    frame.via("Metal1", "Metal3", 1.8, RAIL_VIA_Y)

    # output bus
    frame.box("m1", PAIR_X - 0.925, cascode_y + 1.01, PAIR_X + 0.925, 18.71)
    frame.via("Metal1", "Metal2", PAIR_X, 18.4, 3, 2)
    frame.box("m2", PAIR_X - 0.55, 18.0, 22.65, 18.8)
    if output:
        frame.via("Metal2", "Metal4", 15.5, 18.4)
        frame.box("m4", 15.25, 18.4, 15.75, cell_top - frame.y0)
        frame.label("m4", output, 15.5, cell_top - frame.y0 - 0.5)

    # follower
    frame.place(npn, FOLLOWER_X, cascode_y)
    frame.box("m1", 8.1, cascode_y - 1.26, FOLLOWER_X - 0.9, cascode_y - 1.02)
    frame.box("m1", 8.1, cascode_y - 1.26, 8.5, 18.71)
    frame.via("Metal1", "Metal2", 8.3, 18.4)
    frame.box("m1", FOLLOWER_X - 0.925, cascode_y + 1.01, FOLLOWER_X + 0.925, RAIL_VIA_Y + 0.3)
    frame.via("Metal1", "Metal3", FOLLOWER_X, RAIL_VIA_Y)
    frame.box("m2", FOLLOWER_X - 0.4, 2.8, FOLLOWER_X + 0.4, cascode_y)
    frame.box("m2", 8.25, 2.8, max(FOLLOWER_X, outgoing_track) + 0.35, 3.4)
    frame.via("Metal2", "Metal4", outgoing_track, 3.1)

    # follower resistor, lying under the load capacitor
    frame.place(device("rppd", w="1u", l=f"{FOLLOWER_LENGTH:g}u"), 9.3, 3.6, rotation=3)
    frame.via("Metal1", "Metal2", 8.6, 3.1)
    frame.box("m1", 9.43 + FOLLOWER_LENGTH, 0.5, 9.73 + FOLLOWER_LENGTH, 3.58)

    # load resistor
    frame.place(device("rppd", w="2u", l="8.3u"), 16.6, 8.3)
    frame.via("Metal1", "Metal2", 17.6, 7.8)
    frame.box("m2", 17.25, 7.49, 17.95, 18.8)
    frame.box("m1", 17.1, 16.73, 18.1, RAIL_VIA_Y + 0.3)
    frame.via("Metal1", "Metal3", 17.6, RAIL_VIA_Y, 3, 2)

    # load PMOS and its well tie
    pmos = mos(frame, device("pmos", w="30u", l="0.13u", ng=4), 20.2, 8.8)
    for centre in pmos["drains"]:
        frame.box("m2", centre - 0.18, pmos["top"], centre + 0.18, 18.8)
    frame.box("m1", pmos["gate"][0], pmos["gate"][1], VG_TRACK + 0.35, pmos["gate"][3])
    frame.via("Metal1", "Metal4", VG_TRACK, 8.4)
    frame.place(device("ntap1", w="1u", l="1u"), 20.9, 17.2)
    frame.box("nwell", 19.89, 16.5, 22.85, 18.44)
    frame.box("m1", 20.4, pmos["source"][1], 22.4, RAIL_VIA_Y + 0.3)
    frame.via("Metal1", "Metal3", 21.4, RAIL_VIA_Y, 3, 2)

    # load capacitor, top plate on the output
    frame.place(device("cmim", w="15.3u", l="15.3u"), 25.0, 2.5)
    frame.via("Metal2", "TopMetal1", 22.5, 16.82)
    frame.box("tm1", 22.5, 16.0, 25.2, 17.64)
    frame.box("m2", 21.75, 16.5, 22.85, 18.8)
    frame.box("m5", 24.4, 18.0, 40.9, 21.6)
    frame.via("Metal3", "Metal5", 32.65, RAIL_VIA_Y)

    # ties at the axis and at the outer edge
    if frame.side > 0:
        frame.place(device("ptap1", w="0.78u", l="20u"), -0.39, 1.4)
    frame.box("m1", 0.0, 0.3, 0.75, 1.6)
    frame.place(device("ptap1", w="0.78u", l="20u"), EDGE_TIE, 1.4)
    frame.box("m1", EDGE_TIE - 1.25, 0.3, EDGE_TIE + 0.7, 1.6)

    # tail
    if tail:
        Frame(1, frame.y0).via("Metal2", "Metal4", TAIL_X[tail], pair_y, 2, 3)


stages = [
    # tail, right output, left output
    ("tail1", "op1", "on1"),
    ("tail2", "on2", "op2"),
    ("tail3", "osc_p", "osc_n"),
]
for index, (tail, right_output, left_output) in enumerate(stages):
    y0 = stage_y[index]
    rails(y0, RAIL_VIA_Y)
    incoming = WRAP_TRACK if index == 0 else NEXT_TRACK
    outgoing = WRAP_TRACK if index == 2 else NEXT_TRACK
    for side, output in ((1, right_output), (-1, left_output)):
        label = output if index == 2 else None
        half_stage(Frame(side, y0), tail if side == 1 else None, incoming, outgoing, label)

# follower outputs to the next stage, and the wrap from the last stage to the first
for side in (1, -1):
    frame = Frame(side, 0.0)
    for index in range(2):
        frame.box("m4", NEXT_TRACK - 0.25, stage_y[index] + 3.1, NEXT_TRACK + 0.25, stage_y[index + 1] + 1.9)
    frame.box("m4", WRAP_TRACK - 0.25, stage_y[0] + 1.9, WRAP_TRACK + 0.25, stage_y[2] + 3.1)

# closing ground row above the last stage
rails(stage_y[-1] + STAGE_HEIGHT, None)

# bias row
rails(0.0, BIAS_HEIGHT - 1.5)
right = Frame(1, 0.0)
left = Frame(-1, 0.0)
bias_vcc = BIAS_HEIGHT - 1.5
for frame in (right, left):
    frame.place(device("ptap1", w="0.78u", l="22u"), EDGE_TIE, 1.4)
    frame.box("m1", EDGE_TIE - 1.25, 0.3, EDGE_TIE + 0.7, 1.6)

# swing reference resistor, vref at the left end and vcc at the right
right.place(device("rppd", w="1u", l="58u"), -35.0, 3.6, rotation=3)
right.via("Metal1", "Metal2", -35.5, 3.1)
right.box("m2", -35.75, 2.8, -35.25, 9.8)
right.box("m1", 23.13, 2.62, 23.43, bias_vcc + 0.3)
right.via("Metal1", "Metal3", 23.28, bias_vcc)

# replica: diode under the cascode
right.place(npn, PAIR_X, 8.0)
right.place(npn, PAIR_X, 16.0)
right.box("m2", TAIL_X["tailr"] - 0.35, 7.3, PAIR_X + 0.925, 8.7)
right.via("Metal2", "Metal4", TAIL_X["tailr"], 8.0)
right.box("m1", PAIR_X + 0.9, 6.74, 6.9, 6.98)
right.box("m1", 6.5, 6.74, 6.9, 9.25)
right.box("m1", PAIR_X - 0.925, 9.01, 6.9, 9.25)
right.box("m1", PAIR_X - 0.925, 9.01, PAIR_X + 0.925, 12.51)
right.via("Metal1", "Metal2", PAIR_X, 12.2, 3, 2)
right.box("m2", PAIR_X - 0.925, 11.89, PAIR_X + 0.925, 15.3)
right.box("m1", 1.6, 14.74, PAIR_X - 0.9, 14.98)
right.box("m1", 1.6, 14.74, 2.0, bias_vcc + 0.3)
right.via("Metal1", "Metal3", 1.8, bias_vcc)
right.box("m1", PAIR_X - 0.925, 17.01, PAIR_X + 0.925, 20.71)
right.via("Metal1", "Metal2", PAIR_X, 20.4, 3, 2)
right.box("m2", PAIR_X - 0.55, 20.0, 14.4, 20.8)

# replica load resistor and PMOS
right.place(device("rppd", w="0.5u", l="8.3u"), 8.6, 12.0)
right.via("Metal1", "Metal2", 8.85, 11.5)
right.box("m2", 8.6, 11.2, 9.1, 20.8)
right.box("m1", 8.62, 20.43, 9.08, bias_vcc + 0.3)
right.via("Metal1", "Metal3", 8.85, bias_vcc)
replica = mos(right, device("pmos", w="7.5u", l="0.13u", ng=1), 10.5, 12.0, drain_bar=False)
right.box("m2", replica["drains"][0] - 0.13, replica["top"], replica["drains"][0] + 0.13, 20.8)
right.box("m1", replica["source"][0], replica["source"][1], replica["source"][2], bias_vcc + 0.3)
right.via("Metal1", "Metal3", 10.65, bias_vcc)
right.box("m1", 10.8, 10.9, 11.0, replica["gate"][3])
right.via("Metal1", "Metal3", 10.9, 10.9)
right.place(device("ntap1", w="1u", l="1u"), 12.3, 15.0)
right.box("nwell", 10.19, 11.69, 13.54, 19.81)
right.box("m1", 12.4, 15.1, 13.2, bias_vcc + 0.3)
right.via("Metal1", "Metal3", 12.8, bias_vcc)

# vg from the swing amplifier to both tracks
right.box("m3", -VG_TRACK - 0.35, 10.6, VG_TRACK + 0.35, 11.2)
for frame in (right, left):
    frame.via("Metal3", "Metal4", VG_TRACK, 10.9)
    frame.box("m4", VG_TRACK - 0.25, 10.9, VG_TRACK + 0.25, stage_y[-1] + 8.4)

# vg hold capacitor
right.place(device("cmim", w="10u", l="10u"), 25.0, 8.0)
right.via("Metal4", "TopMetal1", VG_TRACK, 13.0)
right.box("tm1", VG_TRACK, 12.18, 25.2, 13.82)
right.box("m5", 24.4, 18.0, 35.6, bias_vcc + 0.5)
right.via("Metal3", "Metal5", 30.0, bias_vcc)

# bias mirrors: swing reference, amplifier tail and diode
hv_bias = device("nmosHV", w="4u", l="2u", ng=2)
reference = mos(right, hv_bias, -34.0, 6.0, thick=True)
amplifier_tail = mos(right, hv_bias, -27.5, 6.0, thick=True)
diode = mos(right, hv_bias, -21.0, 6.0, thick=True)
right.box("m1", reference["gate"][0], 5.47, -14.85, 5.73)
right.box("m2", -35.75, 9.4, reference["drains"][0] + 0.13, 9.8)
right.box("m2", reference["drains"][0] - 0.18, 8.8, reference["drains"][0] + 0.18, 9.8)
right.box("m2", diode["drains"][0] - 0.13, 8.8, -14.85, 9.2)
right.box("m2", -15.55, 6.69, -14.85, 9.2)
right.via("Metal1", "Metal2", -15.2, 7.0)
right.box("m1", -15.55, 5.47, -14.85, 7.0)
right.via("Metal2", "Metal4", -15.2, 7.5)
right.box("m4", -15.45, 0.0, -14.95, 7.5)
right.label("m4", "i_b", -15.2, 0.5)
for mirror in (reference, amplifier_tail, diode):
    x = mirror["source"][0] + 0.45
    right.via("Metal1", "Metal3", x, 8.4)
    right.box("m3", x - 0.35, 0.6, x + 0.35, 8.4)

# swing amplifier pair and its PMOS loads
hv_pair = device("nmosHV", w="4u", l="1u", ng=2)
hv_load = device("pmosHV", w="4u", l="1u", ng=2)
sensing = mos(right, hv_pair, -8.5, 6.0, drain_bar=False, thick=True)
driving = mos(right, hv_pair, -13.0, 6.0, drain_bar=False, thick=True)
right.box("thickox", -13.27, 5.1, -5.17, 8.52)
right.box("m1", driving["source"][0], driving["source"][1], sensing["source"][2], driving["source"][3])
right.via("Metal1", "Metal3", -12.5, 8.4)
right.box("m3", amplifier_tail["drains"][0] - 0.35, 9.3, -12.15, 9.9)
right.box("m3", -12.85, 8.4, -12.15, 9.9)
right.box("m2", amplifier_tail["drains"][0] - 0.35, 8.8, amplifier_tail["drains"][0] + 0.35, 9.9)
right.via("Metal2", "Metal3", amplifier_tail["drains"][0], 9.6)

# vref to the driving gate, vrep to the sensing gate
right.box("m2", -35.75, 4.45, -12.15, 4.75)
right.via("Metal1", "Metal2", -12.5, 4.6)
right.box("m1", -12.85, 4.6, -12.15, 5.73)
right.box("m1", sensing["gate"][2] - 0.26, 4.0, sensing["gate"][2], 5.73)
right.box("m1", sensing["gate"][2] - 0.26, 4.0, 0.5, 4.3)
right.via("Metal1", "Metal2", 0.5, 4.15)
right.box("m2", 0.15, 3.85, 0.85, 4.45)
right.box("m2", 0.15, 4.0, 14.4, 4.45)
right.box("m2", 14.0, 4.0, 14.4, 20.8)

loads_y = 13.5
mirror_load = mos(right, hv_load, -8.5, loads_y, drain_bar=False, thick=True)
output_load = mos(right, hv_load, -13.0, loads_y, drain_bar=False, thick=True)
right.box("thickox", -13.62, loads_y - 0.9, -4.82, loads_y + 2.62)
right.box("nwell", -13.62, loads_y - 0.62, -3.0, loads_y + 2.62)
right.box("m1", output_load["gate"][0], output_load["gate"][1], mirror_load["gate"][2], output_load["gate"][3])
right.box("m1", output_load["source"][0], output_load["source"][1], -3.4, output_load["source"][3])
right.place(device("ntap1", w="1u", l="1u"), -4.3, loads_y + 0.5)
right.box("m1", -4.2, loads_y + 0.6, -3.4, output_load["source"][3])
right.box("m1", -9.4, output_load["source"][1], -8.6, bias_vcc + 0.3)
right.via("Metal1", "Metal3", -9.0, bias_vcc)

# ad: sensing drain, mirror load drain and both load gates
ad = sensing["drains"][0]
right.box("m2", ad - 0.13, 6.0, ad + 0.13, loads_y + 1.0)
right.via("Metal1", "Metal2", ad, 12.7)
right.box("m1", ad - 0.35, 12.7, ad + 0.35, mirror_load["gate"][3])

# vg: driving drain and output load drain to the gate line
vg = driving["drains"][0]
right.box("m2", vg - 0.13, 6.0, vg + 0.13, loads_y + 1.0)
right.via("Metal2", "Metal3", vg, 10.9)

# supply and ground spines, and the ports
for frame in (right, left):
    frame.box("m4", VCC_SPINE[0], 0.0, VCC_SPINE[1], cell_top)
    frame.box("m4", VSS_SPINE[0], 0.0, VSS_SPINE[1], cell_top)
right.label("m4", "vcc", sum(VCC_SPINE) / 2, 0.5)
right.label("m4", "vss", sum(VSS_SPINE) / 2, 0.5)
tail_top = {"tailr": 8.0, "tail1": stage_y[0] + 5.6, "tail2": stage_y[1] + 5.6, "tail3": stage_y[2] + 5.6}
for tail, x in TAIL_X.items():
    right.box("m4", x - 0.5, 0.0, x + 0.5, tail_top[tail] + 0.3)
    right.label("m4", tail, x, 0.5)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/ring.gds")
