#!/usr/bin/env python3
"""Draw dogts_core (npn13G2 array, R1, R2, Re and the forcing amplifier) into build/gds/dogts_core.gds."""

import argparse
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout")
KIT_GDS = os.path.join(PDK, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
RUN = os.path.join(ROOT, "build", "layout")
PCELLS = os.path.join(RUN, "pcells")
GDS = os.path.join(ROOT, "build", "gds", "dogts_core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "layout_core.png")

# layers
ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL_TYPE = 25

# kit rules the spacings below are built on
CONTACT, CONTACT_PITCH = 0.16, 0.36
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD = {1: 0.31, 2: 0.39, 3: 0.39, 4: 0.39, 5: 0.62, 6: 1.64}

# supplies
RING_WIDTH = 2.0
RING_TIE = 0.8
SUPPLY_BUS_WIDTH = 2.0
SUPPLY_BUS_SPACING = 0.24     # VSS ring to VDDA bus; both are wide Metal2, where M2.e asks 0.24
TRACK = 0.3                   # narrow Metal2 and Metal3 signal lines
LINE = 0.6                    # Metal2 lines across device rows
TIE_WIDTH = 0.8
TIE_PSD = 0.1

# npn13G2 array; the kit cell has its base bar below the emitter and its collector bar above
NPN_PITCH = (9.0, 9.4)
NPN_BASE_BAR = (-0.975, -1.26, 0.975, -1.02)
NPN_COLLECTOR_BAR = (-0.925, 1.01, 0.925, 1.25)
NPN_EMITTER_BOTTOM = -0.785
NPN_FRAME_GAP = 1.0

# resistor array
RES_PITCH = (3.0, 25.5)
RES_COLUMNS = 31
RES_LEVELS = (21.63, 22.43, 23.23)   # channel tracks above a row's bodies
RES_FRAME_GAP = (2.0, 2.5, 3.4)      # sides, bottom, top

# forcing amplifier
GATE_BAR = (0.1, 0.7)                # poly beyond the diffusion edge
BIAS_GAP = 2.0
INPUT_GAP = 2.4
WELL_GAP = 2.0                       # PWell between the vdda and vquiet wells, where NW.b1 asks 1.8
WELL_TIE = 0.7                       # n+ tie ring inside each well
LOAD_GAP = 2.5
LOAD_LEVEL = 8.0                     # pitch of the three devices in a load stack

# Origin and orientation of every cell or row of cells. Rows and arrays step from their
# origin by the pitches above; R0 is the kit's own orientation, MX mirrors y.
PLACE = {
    "bias_well": ((6.0, 3.0), "R0"),         # NWell corner, on vdda
    "bias_row": ((9.0, 5.6), "R0"),
    "pair_well": ((6.0, 14.4), "R0"),        # NWell corner, on vquiet
    "input_row": ((9.0, 17.5), "R0"),
    "nmos_region": ((6.0, 61.0), "R0"),      # ptap ring corner
    "inverter": ((8.0, 64.0), "R0"),
    "clamp": ((11.0, 68.0), "R0"),
    "tail_switch": ((8.0, 72.0), "R0"),
    "diode_switch": ((8.0, 76.0), "R0"),
    "load_row": ((17.0, 64.0), "R0"),
    "second_stage": ((70.0, 64.0), "R0"),
    "resistors": ((9.0, 94.0), "R0"),
    "npn_array": ((118.0, 122.3), "R0"),
    "miller_cap": ((110.0, 6.0), "R0"),
    "nulling_resistor": ((112.0, 72.0), "R0"),
}
MACRO = (174.0, 173.5)

# routing channels
LEFT_TRACKS = {"d1": 2.8, "x": 3.6, "enh": 4.4, "enl": 5.2, "tail": 6.0}
VCTL_TRACK = 101.5
X_TRACK = 103.0
VA_TRACK = 106.5
CAP_TAB_Y = 60.0


def snap(value):
    return round(value * 200) / 200


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, metal, x0, x1, y, width=TRACK):
        x0, x1 = sorted((x0, x1))
        self.rect(METAL[metal], x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def vline(self, metal, x, y0, y1, width=TRACK):
        y0, y1 = sorted((y0, y1))
        self.rect(METAL[metal], x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def via(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with a pad on every level."""
        for level in range(low, high):
            self.square(VIA[level], x, y, VIA_SIZE[level])
            for metal in (level, level + 1):
                self.square(METAL[metal], x, y, PAD[metal])

    def contacts(self, x0, y0, x1, y1):
        """A row or grid of contacts filling a box."""
        count_x = max(1, int((x1 - x0 - CONTACT) / CONTACT_PITCH) + 1)
        count_y = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH) + 1)
        start_x = (x0 + x1) / 2 - (count_x - 1) * CONTACT_PITCH / 2
        start_y = (y0 + y1) / 2 - (count_y - 1) * CONTACT_PITCH / 2
        for i in range(count_x):
            for j in range(count_y):
                self.square(CONT, start_x + i * CONTACT_PITCH, start_y + j * CONTACT_PITCH, CONTACT)

    def tie(self, x0, y0, x1, y1, substrate=True):
        """A contacted diffusion strip: p+ substrate tie or n+ well tie."""
        self.rect(ACTIV, x0, y0, x1, y1)
        if substrate:
            self.rect(PSD, x0 - TIE_PSD, y0 - TIE_PSD, x1 + TIE_PSD, y1 + TIE_PSD)
        inset = 0.12
        self.contacts(x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        self.rect(METAL[1], x0, y0, x1, y1)

    def tie_ring(self, x0, y0, x1, y1, width=TIE_WIDTH, substrate=True):
        self.tie(x0, y0, x1, y0 + width, substrate)
        self.tie(x0, y1 - width, x1, y1, substrate)
        self.tie(x0, y0 + width, x0 + width, y1 - width, substrate)
        self.tie(x1 - width, y0 + width, x1, y1 - width, substrate)

    def label(self, text, metal, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[metal][0], texttype=LABEL_TYPE))


class Device:
    """One placed cell, with its pins found in the cell's own geometry and moved with it."""

    def __init__(self, layout, cell, origin, orientation="R0"):
        self.cell = cell
        self.x, self.y = origin
        self.mirror = {"R0": False, "MX": True}[orientation]
        layout.cell.add(gdstk.Reference(cell, (self.x, self.y), x_reflection=self.mirror))
        boxes = {}
        for polygon in cell.get_polygons():
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        self.metal1 = sorted(boxes.get(METAL[1], []))
        self.poly = sorted(boxes.get(POLY, []))
        diffusion = boxes.get(ACTIV, [])
        self.width = max(box[3] for box in diffusion) if diffusion else 0

    def ys(self, *local):
        moved = [self.y - y if self.mirror else self.y + y for y in local]
        return sorted(moved) if len(moved) > 1 else moved[0]

    def strip(self, index):
        """Centre x and y span of a MOS source/drain strip."""
        x0, y0, x1, y1 = self.metal1[index]
        return (self.x + (x0 + x1) / 2, *self.ys(y0, y1))

    def strips(self, parity):
        return [self.strip(index) for index in range(len(self.metal1)) if index % 2 == parity]

    def head(self, top):
        """A resistor's contact head as a box."""
        heads = sorted(self.metal1, key=lambda box: box[1])
        x0, y0, x1, y1 = heads[1 if top != self.mirror else 0]
        y0, y1 = self.ys(y0, y1)
        return self.x + x0, y0, self.x + x1, y1


def gate_bar(layout, device, top=True):
    """Poly bar over every finger end, contacted to a Metal1 bar; returns the bar's y."""
    near, far = GATE_BAR
    first, last = device.poly[0][0], device.poly[-1][2]
    y0, y1 = device.ys(device.width + near, device.width + far) if top else device.ys(-far, -near)
    layout.rect(POLY, device.x + first, y0, device.x + last, y1)
    middle = (y0 + y1) / 2
    for gate in device.poly:
        layout.contacts(device.x + gate[0] + 0.1, middle - CONTACT / 2, device.x + gate[2] - 0.1, middle + CONTACT / 2)
    layout.rect(METAL[1], device.x + first, middle - 0.15, device.x + last, middle + 0.15)
    return middle


def strip_via(layout, x, y):
    layout.square(METAL[1], x, y, PAD[1])
    layout.square(VIA[1], x, y, VIA_SIZE[1])
    layout.square(METAL[2], x, y, PAD[2])


def load_cells():
    cells = {}
    for name in os.listdir(PCELLS):
        if name.endswith(".gds"):
            library = gdstk.read_gds(os.path.join(PCELLS, name))
            top = library.top_level()[0]
            cells[top.name] = top
    kit = gdstk.read_gds(KIT_GDS)
    for cell in kit.cells:
        if cell.name in ("npn13G2", "npn13G2_base_CDNS_675179387640"):
            cells[cell.name] = cell
    return cells


# ---------------------------------------------------------------- npn13G2 array

def npn_array(layout, cells):
    """Q1 in the centre of a 3 x 3 grid, Q2 around it, a ring of dummies outside."""
    (origin_x, origin_y), orientation = PLACE["npn_array"]
    pitch_x, pitch_y = NPN_PITCH
    frame = (origin_x - 3.35 - NPN_FRAME_GAP - TIE_WIDTH, origin_y - 3.33 - NPN_FRAME_GAP - TIE_WIDTH,
             origin_x + 4 * pitch_x + 3.35 + NPN_FRAME_GAP + TIE_WIDTH, origin_y + 4 * pitch_y + 3.78 + NPN_FRAME_GAP + TIE_WIDTH)
    layout.tie_ring(*frame)

    # Ties across the array between rows too, so that Q1, far from the frame, still lies
    # within 20 um of a contacted tie (LU.b counts the cells' own p+ rings, which have none).
    for j in range(4):
        middle = origin_y + j * pitch_y + (3.78 + pitch_y - 3.33) / 2
        layout.tie(frame[0] + TIE_WIDTH, middle - 0.3, frame[2] - TIE_WIDTH, middle + 0.3)

    for i in range(5):
        for j in range(5):
            x, y = origin_x + i * pitch_x, origin_y + j * pitch_y
            Device(layout, cells["npn13G2"], (x, y), orientation)
            base, collector = NPN_BASE_BAR, NPN_COLLECTOR_BAR
            layout.rect(METAL[1], x + 0.60, y + base[1], x + 0.90, y + collector[3])
            if 1 <= i <= 3 and 1 <= j <= 3:
                # emitter on the ve line, collector and base on nb or va
                layout.hline(2, x - 0.925, x + 0.925, y, LINE)
                pad_y = y + 1.14 if (i, j) != (2, 2) else y - 1.13
                layout.square(VIA[1], x + 0.75, pad_y, VIA_SIZE[1])
                layout.square(VIA[2], x + 0.75, pad_y, VIA_SIZE[2])
                low, high = (pad_y - 0.1, pad_y + 0.36) if pad_y > y else (pad_y - 0.36, pad_y + 0.1)
                layout.rect(METAL[2], x + 0.58, low, x + 0.92, high)
                continue

            # dummy: collector, base and emitter shorted and tied to the frame
            layout.rect(METAL[1], x - 0.35, y + base[3], x + 0.35, y + NPN_EMITTER_BOTTOM)
            if j == 4:
                layout.rect(METAL[1], x - 0.3, y + collector[1], x + 0.3, frame[3])
            elif j == 0:
                layout.rect(METAL[1], x - 0.3, frame[1], x + 0.3, y + base[3])
            elif i == 0:
                layout.rect(METAL[1], frame[0], y + base[1], x + base[0], y + base[3])
            else:
                layout.rect(METAL[1], x + 0.6, y + base[1], frame[2], y + base[3])

    # ve: emitter lines joined by a spine between the first two columns
    spine_ve = origin_x + 0.5 * pitch_x
    for j in (1, 2, 3):
        layout.hline(2, spine_ve, origin_x + 3 * pitch_x, origin_y + j * pitch_y, LINE)
    exit_ve = origin_y + 3.5 * pitch_y + 0.22
    layout.vline(2, spine_ve, origin_y + pitch_y, exit_ve, LINE)
    layout.via(spine_ve, exit_ve, 2, 3)

    # nb: collector lines on Metal3 joined by a spine between the last two columns
    spine_nb = origin_x + 3.5 * pitch_x
    for j in (1, 2, 3):
        layout.hline(3, origin_x + pitch_x + 0.75, spine_nb, origin_y + j * pitch_y + 1.14, 0.4)
    exit_nb = origin_y + 2.5 * pitch_y + 0.22
    layout.vline(3, spine_nb, origin_y + pitch_y + 1.14, origin_y + 3 * pitch_y + 1.14, 0.4)

    # every exit leaves on Metal3 to the left, at the heights given here
    exits = {"ve": exit_ve, "nb": exit_nb, "va": origin_y + 2 * pitch_y - 1.13}
    left = frame[0] - 1.0
    layout.hline(3, spine_ve, left, exits["ve"])
    layout.hline(3, spine_nb, left, exits["nb"])
    layout.hline(3, origin_x + 2 * pitch_x + 0.75, left, exits["va"], 0.4)
    return frame, exits


# ---------------------------------------------------------------- resistor array

def res_kind(row, column):
    """Which resistor a slot of the 3 x 31 array holds."""
    ends = (0, 30) if row == 1 else (0, 1, 29, 30)
    if column in ends:
        return "dummy"
    if row != 1:
        return "r2"
    if column in (8, 9, 10, 20, 21, 22):
        return "re"
    if column in (12, 14, 16, 18):
        return "rsil"
    if column in (11, 13, 17, 19):
        return "r1"
    return "r2"


# Series chains through the array as (row, column) slots, each entered from the channel
# above its first slot. R1 alternates rppd and rsil exactly as the schematic does, while
# R2 and Re may run in any order. Neighbours in a row join on Metal1 at their heads, and
# every other join runs on a Metal2 track at the channel level given here.
R2_CHAIN = ([(2, c) for c in range(2, 29)] + [(1, c) for c in range(29, 22, -1)] + [(1, 15)]
            + [(1, c) for c in range(7, 0, -1)] + [(0, c) for c in range(2, 29)])
RE_CHAIN = [(1, 10), (1, 9), (1, 8), (1, 22), (1, 21), (1, 20)]
R1_CHAIN = [(1, 11), (1, 12), (1, 13), (1, 14), (1, 19), (1, 18), (1, 17), (1, 16)]
TRACK_LEVEL = {((2, 28), (1, 29)): 0, ((1, 23), (1, 15)): 0, ((1, 15), (1, 7)): 1,
               ((1, 1), (0, 2)): 0, ((1, 8), (1, 22)): 1, ((1, 14), (1, 19)): 0}


def resistor_array(layout, cells):
    (origin_x, origin_y), orientation = PLACE["resistors"]
    pitch_x, pitch_y = RES_PITCH
    units = {}
    for row in range(3):
        for column in range(RES_COLUMNS):
            x, y = origin_x + column * pitch_x, origin_y + row * pitch_y
            if res_kind(row, column) == "rsil":
                units[row, column] = Device(layout, cells["rsil_segment"], (x + 0.5, y - 0.5), orientation)
            else:
                units[row, column] = Device(layout, cells["rppd_unit"], (x, y), orientation)

    def centre(slot):
        return origin_x + slot[1] * pitch_x + 1.0

    def level(channel, index):
        return origin_y + (channel - 1) * pitch_y + RES_LEVELS[index]

    def stub(slot, top, y):
        x0, y0, x1, y1 = units[slot].head(top)
        layout.rect(METAL[1], centre(slot) - 0.3, y1 if not top else y0, centre(slot) + 0.3, y + 0.2 * (1 if top else -1))
        strip_via(layout, centre(slot), y)

    def jumper(first, second, top):
        boxes = [units[first].head(top), units[second].head(top)]
        layout.rect(METAL[1], min(centre(first), centre(second)) - 0.5, min(b[1] for b in boxes),
                    max(centre(first), centre(second)) + 0.5, max(b[3] for b in boxes))

    def channel_of(slot, top):
        return slot[0] + (1 if top else 0)

    def chain(slots):
        """Wire a series chain; returns its entry and exit as (slot, top side) pairs."""
        entry = (slots[0], True)
        top = False
        for here, there in zip(slots, slots[1:]):
            if here[0] == there[0] and abs(here[1] - there[1]) == 1:
                jumper(here, there, top)
                there_top = top
            else:
                there_top = not top if here[0] != there[0] else top
                y = level(channel_of(here, top), TRACK_LEVEL[here, there])
                stub(here, top, y)
                stub(there, there_top, y)
                layout.hline(2, centre(here), centre(there), y)
            top = not there_top
        return entry, (slots[-1], top)

    ends = {}
    ends["voutc"], ends["r2_end"] = chain(R2_CHAIN)
    ends["ve"], ends["re_end"] = chain(RE_CHAIN)
    ends["vb"], ends["nb"] = chain(R1_CHAIN)

    # frame and dummies
    side, bottom, top = RES_FRAME_GAP
    frame = (origin_x - side - TIE_WIDTH, origin_y - bottom - TIE_WIDTH,
             origin_x + RES_COLUMNS * pitch_x - 1.0 + side + TIE_WIDTH, origin_y + 2 * pitch_y + 20.83 + top + TIE_WIDTH)
    layout.tie_ring(*frame)
    for row in range(3):
        for column in range(RES_COLUMNS):
            if res_kind(row, column) != "dummy":
                continue
            for head_top in (False, True):
                x0, y0, x1, y1 = units[row, column].head(head_top)
                if column < RES_COLUMNS // 2:
                    layout.rect(METAL[1], frame[0], y0, x1, y1)
                else:
                    layout.rect(METAL[1], x0, y0, frame[2], y1)

    # ends: the R2 tail straight down to the frame, Re's tail along a track to the frame
    slot, _ = ends["r2_end"]
    x0, y0, x1, y1 = units[slot].head(False)
    layout.rect(METAL[1], centre(slot) - 0.3, frame[1], centre(slot) + 0.3, y0)
    slot, _ = ends["re_end"]
    y = level(2, 1)
    stub(slot, True, y)
    layout.hline(2, centre(slot), frame[2] - TIE_WIDTH / 2, y)
    strip_via(layout, frame[2] - TIE_WIDTH / 2, y)

    # terminals rise to Metal3
    exits = {}
    for name, channel, index in (("voutc", 3, 0), ("ve", 2, 2), ("vb", 2, 2), ("nb", 2, 2)):
        slot, head_top = ends[name]
        y = level(channel, index)
        stub(slot, head_top, y)
        layout.via(centre(slot), y, 2, 3)
        exits[name] = (centre(slot), y)
    return frame, exits


# ---------------------------------------------------------------- forcing amplifier

def pmos_region(layout, cells):
    (base_x, base_y), orientation = PLACE["bias_row"]
    bias = []
    x = base_x
    for name in ("pmos_switch", "pmos_switch", "pmos_diode", "pmos_tail", "pmos_source"):
        bias.append(Device(layout, cells[name], (x, base_y), orientation))
        x += cells[name].bounding_box()[1][0] - 0.62 + BIAS_GAP
    switch_inverter, switch_enable, diode, tail, source = bias

    (input_x, input_y), orientation = PLACE["input_row"]
    pitch = cells["pmos_input"].bounding_box()[1][0] - 0.62 + INPUT_GAP
    pair = [Device(layout, cells["pmos_input"], (input_x + k * pitch, input_y), orientation) for k in range(4)]
    inverting, noninverting = [pair[0], pair[3]], [pair[1], pair[2]]
    pair_right = pair[3].x + pair[3].poly[-1][2] + 0.34
    pair_top = input_y + pair[0].width

    # Two NWells, each with its n+ tie ring: the bias row's on vdda, and the pair's on vquiet,
    # so that the pair's gate capacitance to its bulk does not reach the supply. Each row's
    # thick oxide stops short of the rings (TGO.a, TGO.b).
    (well_x, well_y), _ = PLACE["bias_well"]
    (pair_well_x, pair_well_y), _ = PLACE["pair_well"]
    well = (well_x, well_y, pair_right + 3.0, pair_well_y - WELL_GAP)
    pair_well = (pair_well_x, pair_well_y, pair_right + 3.0, pair_top + 3.6)
    ring = (well[0] + 0.8, well[1] + 0.8, well[2] - 0.8, well[3] - 0.8)
    pair_ring = (pair_well[0] + 0.8, pair_well[1] + 0.8, pair_well[2] - 0.8, pair_well[3] - 0.8)
    for nwell, tie_ring in ((well, ring), (pair_well, pair_ring)):
        layout.rect(NWELL, *nwell)
        layout.tie_ring(*tie_ring, width=WELL_TIE, substrate=False)
    layout.rect(THICK_OXIDE, base_x - 0.9, base_y - 0.8, pair_right + 0.9, ring[3] - WELL_TIE - 0.3)
    layout.rect(THICK_OXIDE, input_x - 0.9, pair_ring[1] + WELL_TIE + 0.3, pair_right + 0.9, pair_top + GATE_BAR[1] + 0.9)
    ring_top = ring[1] + WELL_TIE

    # vquiet: a Metal2 strap on the right side of the pair's ring
    x_quiet = pair_ring[2] - WELL_TIE / 2
    layout.rect(METAL[2], pair_ring[2] - WELL_TIE, pair_ring[1], pair_ring[2], pair_ring[3])
    for k in range(int((pair_ring[3] - pair_ring[1] - 1.0) / 0.5) + 1):
        layout.square(VIA[1], x_quiet, pair_ring[1] + 0.5 + 0.5 * k, VIA_SIZE[1])

    # sources to the tie ring
    for device in bias:
        for x, y0, y1 in device.strips(0):
            layout.rect(METAL[1], x - 0.08, ring_top - 0.1, x + 0.08, y0)

    # bias gates, the diode's drain to its gate
    y_ib = gate_bar(layout, diode)
    gate_bar(layout, tail)
    gate_bar(layout, source)
    layout.rect(METAL[1], diode.x + diode.poly[0][0], y_ib - 0.15, source.x + source.poly[-1][2], y_ib + 0.15)
    x, y0, y1 = diode.strip(1)
    layout.rect(METAL[1], x - 0.08, y1, x + 0.08, y_ib)

    # enable switches: gates on enh, drains on enl and ib
    y_enh = gate_bar(layout, switch_inverter)
    gate_bar(layout, switch_enable)
    layout.rect(METAL[1], switch_inverter.x + switch_inverter.poly[0][0], y_enh - 0.15,
                switch_enable.x + switch_enable.poly[-1][2], y_enh + 0.15)
    x_enh = (switch_inverter.x + switch_enable.x) / 2 + 0.9
    strip_via(layout, x_enh, y_enh)
    layout.hline(2, x_enh, LEFT_TRACKS["enh"], y_enh)
    layout.via(LEFT_TRACKS["enh"], y_enh, 2, 3)

    x, y0, y1 = switch_inverter.strip(1)
    y_switch = (y0 + y1) / 2
    strip_via(layout, x, y_switch)
    layout.hline(2, x, LEFT_TRACKS["enl"], y_switch)
    layout.via(LEFT_TRACKS["enl"], y_switch, 2, 3)

    x_enable, x_diode = switch_enable.strip(1)[0], diode.strip(1)[0]
    strip_via(layout, x_enable, y_switch)
    strip_via(layout, x_diode, y_switch)
    layout.hline(2, x_enable, x_diode, y_switch)

    # drains: tail up to the pair, the output right to the vctl track
    y_drain = base_y + 2.0
    x_tail = tail.strip(1)[0]
    strip_via(layout, x_tail, y_drain)
    for x, y0, y1 in source.strips(1):
        strip_via(layout, x, y_drain)
    layout.hline(2, source.strip(1)[0], VCTL_TRACK, y_drain)
    layout.via(VCTL_TRACK, y_drain, 2, 3)

    # input row: sources on tail, drains on d1 (A) and x (B); all three leave on the left
    lines = {"tail": input_y + 6.0, "d1": input_y + 19.5, "x": input_y + 33.0}
    for device in pair:
        for x, y0, y1 in device.strips(0):
            strip_via(layout, x, lines["tail"])
        for x, y0, y1 in device.strips(1):
            strip_via(layout, x, lines["d1" if device in inverting else "x"])
    line_end = pair[3].strip(5)[0]
    for name in ("tail", "d1", "x"):
        layout.hline(2, LEFT_TRACKS[name], line_end, lines[name], LINE)
        layout.via(LEFT_TRACKS[name], lines[name], 2, 3)
    layout.vline(2, x_tail, y_drain, lines["tail"])

    # Well ties in the gaps keep every part of the pair within 20 um of one (LU.a). The
    # inverting gates therefore join on Metal2, which leaves the gaps to the ties' Metal1.
    for first, second in zip(pair, pair[1:]):
        middle = (first.x + first.poly[-1][2] + 0.34 + second.x) / 2
        layout.tie(middle - 0.35, input_y, middle + 0.35, pair_top, substrate=False)
        layout.rect(METAL[1], middle - 0.35, pair_top, middle + 0.35, pair_ring[3] - 0.35)

    # gates: inverting bars above the row (vb), non-inverting below (va)
    y_inn = [gate_bar(layout, device, top=True) for device in inverting][0]
    y_inp = [gate_bar(layout, device, top=False) for device in noninverting][0]
    gate_x = [device.x + (gate[0] + gate[2]) / 2 for device in inverting for gate in device.poly]
    for x in gate_x:
        strip_via(layout, x, y_inn)
    layout.hline(2, gate_x[0], gate_x[-1], y_inn)
    layout.rect(METAL[1], pair[1].x + pair[1].poly[0][0], y_inp - 0.15, pair[2].x + pair[2].poly[-1][2], y_inp + 0.15)
    x_inp = pair[2].x + (pair[2].poly[-1][0] + pair[2].poly[-1][2]) / 2

    pins = {"ib": (diode.x + 2.8, y_ib), "inn_y": y_inn, "inp": (x_inp, y_inp), "ring_left": ring[0],
            "enh_y": y_enh, "enl_y": y_switch, "vctl_y": y_drain, "tail_y": lines["tail"],
            "vquiet": (x_quiet, (pair_ring[1] + pair_ring[3]) / 2)}
    return well, pins, lines


def nmos_region(layout, cells):
    (base_x, base_y), orientation = PLACE["load_row"]
    pitch = cells["nmos_load"].bounding_box()[1][0] - 0.27 + LOAD_GAP
    stacks = []
    for k, kind in enumerate("ABBA"):
        levels = [Device(layout, cells["nmos_load"], (base_x + k * pitch, base_y + level * LOAD_LEVEL), orientation)
                  for level in range(3)]
        stacks.append((kind, levels))
    second = Device(layout, cells["nmos_second"], *PLACE["second_stage"])
    inverter = Device(layout, cells["nmos_switch"], *PLACE["inverter"])
    clamp = Device(layout, cells["nmos_switch"], *PLACE["clamp"])
    tail_switch = Device(layout, cells["nmos_switch"], *PLACE["tail_switch"])
    diode_switch = Device(layout, cells["nmos_switch"], *PLACE["diode_switch"])

    right = second.x + second.poly[-1][2] + 0.34
    top = stacks[0][1][2]
    (ring_x, ring_y), _ = PLACE["nmos_region"]
    ring = (ring_x, ring_y, right + 3.0, top.y + top.width + GATE_BAR[1] + 2.0)
    layout.tie_ring(*ring)
    ring_top = ring_y + TIE_WIDTH
    layout.rect(THICK_OXIDE, inverter.x - 0.9, base_y - 0.9, right + 0.9, ring[3] - TIE_WIDTH - 0.6)

    # load stacks: the gate poly runs through each stack, the s3/s4 nodes of the two
    # halves of a side join on their own lines
    lines = {"s_b": {"A": base_y + 9.5, "B": base_y + 12.5},
             "s_a": {"A": base_y + 16.6, "B": base_y + 18.2},
             "drain": {"B": base_y + 19.8, "A": base_y + 21.4}}
    for kind, (bottom, middle, top) in stacks:
        for lower, upper in ((bottom, middle), (middle, top)):
            layout.rect(POLY, lower.x + lower.poly[0][0], lower.y + lower.width, lower.x + lower.poly[0][2], upper.y)
        left_x, right_x = top.strip(0)[0], top.strip(1)[0]
        layout.rect(METAL[1], left_x - 0.08, middle.y + middle.width, left_x + 0.08, top.y)
        layout.rect(METAL[1], right_x - 0.08, bottom.y + bottom.width, right_x + 0.08, middle.y)
        layout.rect(METAL[1], left_x - 0.08, ring_top - 0.1, left_x + 0.08, bottom.y)
        strip_via(layout, right_x, lines["s_b"][kind])
        strip_via(layout, left_x, lines["s_a"][kind])
        strip_via(layout, right_x, lines["drain"][kind])
        y_gate = gate_bar(layout, top)
    last = stacks[-1][1][2]
    gate_left = base_x - 1.0
    layout.rect(METAL[1], gate_left - 0.2, y_gate - 0.15, last.x + last.poly[0][2], y_gate + 0.15)

    row_left, row_right = stacks[0][1][2].strip(0)[0], last.strip(1)[0]
    for group in ("s_b", "s_a"):
        for y in lines[group].values():
            layout.hline(2, row_left, row_right, y, LINE)
    layout.hline(2, LEFT_TRACKS["d1"], row_right, lines["drain"]["A"], LINE)
    layout.hline(2, LEFT_TRACKS["x"], X_TRACK, lines["drain"]["B"], LINE)
    layout.via(LEFT_TRACKS["d1"], lines["drain"]["A"], 2, 3)
    layout.via(LEFT_TRACKS["x"], lines["drain"]["B"], 2, 3)
    layout.via(X_TRACK, lines["drain"]["B"], 2, 3)
    strip_via(layout, gate_left, y_gate)
    layout.vline(2, gate_left, lines["drain"]["A"], y_gate)

    # second stage: sources down, drains on vctl, gate from x
    for x, y0, y1 in second.strips(0):
        layout.rect(METAL[1], x - 0.08, ring_top - 0.1, x + 0.08, y0)
    y_out = second.y + second.width / 2
    for x, y0, y1 in second.strips(1):
        strip_via(layout, x, y_out)
    layout.hline(2, second.strip(1)[0], VCTL_TRACK, y_out)
    layout.via(VCTL_TRACK, y_out, 2, 3)
    y_second = gate_bar(layout, second)
    x_second = second.x + 2.2
    strip_via(layout, x_second, y_second)
    layout.vline(2, x_second, y_second, lines["drain"]["B"])

    # enable: the inverter of enh and the clamp of the second-stage gate
    for device in (inverter, clamp):
        x, y0, y1 = device.strip(0)
        layout.rect(METAL[1], x - 0.08, ring_top - 0.1, x + 0.08, y0)
    y_enh = gate_bar(layout, inverter)
    x_enh = inverter.x + inverter.poly[0][0] + 0.16
    strip_via(layout, x_enh, y_enh)
    layout.hline(2, LEFT_TRACKS["enh"], x_enh, y_enh)
    layout.via(LEFT_TRACKS["enh"], y_enh, 2, 3)

    x_enl, y0, y1 = inverter.strip(1)
    y_enl = (y0 + y1) / 2
    strip_via(layout, x_enl, y_enl)
    layout.hline(2, LEFT_TRACKS["enl"], x_enl, y_enl)
    layout.via(LEFT_TRACKS["enl"], y_enl, 2, 3)
    y_clamp = gate_bar(layout, clamp)
    x_clamp = clamp.x + clamp.poly[0][0] + 0.16
    strip_via(layout, x_clamp, y_clamp)
    layout.vline(2, x_enl, y_enl, y_clamp + 1.0)
    layout.hline(2, x_enl, x_clamp, y_clamp + 1.0)
    layout.vline(2, x_clamp, y_clamp, y_clamp + 1.0)

    x_clamped, y0, y1 = clamp.strip(1)
    strip_via(layout, x_clamped, (y0 + y1) / 2)
    layout.vline(2, x_clamped, (y0 + y1) / 2, lines["drain"]["B"])

    # disabled: tail and load diode held at VSS. Sources join the ring's left side, the gates
    # take enl from its track, and the drains leave on the tail and d1 tracks.
    held = {}
    for device, track in ((tail_switch, "tail"), (diode_switch, "d1")):
        x, y0, y1 = device.strip(0)
        y_middle = (y0 + y1) / 2
        layout.rect(METAL[1], ring_x + TIE_WIDTH - 0.1, y_middle - 0.15, x + 0.08, y_middle + 0.15)
        y_held = gate_bar(layout, device)
        x_held = device.x + device.poly[0][0] + 0.16
        strip_via(layout, x_held, y_held)
        layout.hline(2, LEFT_TRACKS["enl"], x_held, y_held)
        layout.via(LEFT_TRACKS["enl"], y_held, 2, 3)
        x, y0, y1 = device.strip(1)
        strip_via(layout, x, y_middle)
        layout.hline(2, LEFT_TRACKS[track], x, y_middle)
        layout.via(LEFT_TRACKS[track], y_middle, 2, 3)
        held[track] = y_middle

    return ring, {"enh": y_enh, "enl": y_enl, "enl_top": y_held, "tail": held["tail"],
                  "d1": lines["drain"]["A"], "x": lines["drain"]["B"]}


def miller(layout, cells):
    """Cc with its top plate on x and Rz from its bottom plate to vctl."""
    (cap_x, cap_y), orientation = PLACE["miller_cap"]
    Device(layout, cells["cap_miller"], (cap_x, cap_y), orientation)

    # top plate: TopMetal1 tab down to the x track
    layout.rect(METAL[6], X_TRACK - PAD[6] / 2, CAP_TAB_Y - PAD[6] / 2, cap_x + 1.5, CAP_TAB_Y + PAD[6] / 2)
    layout.square(VIA[5], X_TRACK, CAP_TAB_Y, VIA_SIZE[5])
    layout.square(METAL[5], X_TRACK, CAP_TAB_Y, 1.0)
    layout.via(X_TRACK, CAP_TAB_Y, 3, 5)

    # nulling resistor: twelve units in a serpentine, vctl on the first, cz on the last
    (res_x, res_y), orientation = PLACE["nulling_resistor"]
    units = [Device(layout, cells["rppd_unit"], (res_x + k * RES_PITCH[0], res_y), orientation) for k in range(12)]
    for k in range(11):
        top = k % 2 == 0
        a, b = units[k].head(top), units[k + 1].head(top)
        layout.rect(METAL[1], a[0] + 0.5, a[1], b[2] - 0.5, a[3])

    x0, y0, x1, y1 = units[0].head(False)
    y_vctl = res_y - 2.5
    layout.rect(METAL[1], x0 + 0.7, y_vctl, x0 + 1.3, y0)
    strip_via(layout, x0 + 1.0, y_vctl)
    layout.hline(2, VCTL_TRACK, x0 + 1.0, y_vctl)
    layout.via(VCTL_TRACK, y_vctl, 2, 3)

    x0, y0, x1, y1 = units[-1].head(False)
    x_cz, y_cz = x0 + 1.0, cap_y + 60.6 + 1.2
    layout.rect(METAL[5], x_cz - 0.5, cap_y + 60.0, x_cz + 0.5, y_cz + 0.5)
    layout.via(x_cz, y_cz, 1, 5)
    layout.rect(METAL[1], x_cz - 0.3, y_cz, x_cz + 0.3, y0)
    return y_vctl


# ---------------------------------------------------------------- macro

def draw():
    cells = load_cells()
    layout = Layout("dogts_core")

    width, height = MACRO
    for x0, y0, x1, y1 in ((0, 0, width, RING_WIDTH), (0, height - RING_WIDTH, width, height),
                           (0, 0, RING_WIDTH, height), (width - RING_WIDTH, 0, width, height)):
        layout.rect(METAL[2], x0, y0, x1, y1)
    inset = (RING_WIDTH - RING_TIE) / 2
    layout.tie_ring(inset, inset, width - inset, height - inset, width=RING_TIE)
    for x in [RING_WIDTH / 2 + 0.5 * k for k in range(int((width - RING_WIDTH) / 0.5))]:
        layout.square(VIA[1], x + 0.5, RING_WIDTH / 2, VIA_SIZE[1])
        layout.square(VIA[1], x + 0.5, height - RING_WIDTH / 2, VIA_SIZE[1])
    bus_y = RING_WIDTH + SUPPLY_BUS_SPACING
    bus_right = X_TRACK - 1.0
    layout.rect(METAL[2], RING_WIDTH + 2.0, bus_y, bus_right, bus_y + SUPPLY_BUS_WIDTH)

    well, pmos, input_lines = pmos_region(layout, cells)
    for x in [pmos["ring_left"] + 0.5 + 0.5 * k for k in range(int((well[2] - well[0] - 3.0) / 0.5))]:
        layout.square(VIA[1], x, bus_y + SUPPLY_BUS_WIDTH - 0.2, VIA_SIZE[1])

    nmos_ring, nmos = nmos_region(layout, cells)
    y_vctl_top = miller(layout, cells)
    res_frame, res_exits = resistor_array(layout, cells)
    npn_frame, npn_exits = npn_array(layout, cells)

    # left tracks between the input row, the load row and the switches
    layout.vline(3, LEFT_TRACKS["d1"], input_lines["d1"], nmos["d1"])
    layout.vline(3, LEFT_TRACKS["x"], input_lines["x"], nmos["x"])
    layout.vline(3, LEFT_TRACKS["enh"], pmos["enh_y"], nmos["enh"])
    layout.vline(3, LEFT_TRACKS["enl"], pmos["enl_y"], nmos["enl_top"])
    layout.vline(3, LEFT_TRACKS["tail"], pmos["tail_y"], nmos["tail"])

    # vctl and x on the right
    layout.vline(3, VCTL_TRACK, pmos["vctl_y"], y_vctl_top)
    layout.vline(3, X_TRACK, CAP_TAB_Y, nmos["x"])

    # vb down to the inverting gates' Metal2 bar
    x_vb, y_vb = res_exits["vb"]
    layout.vline(3, x_vb, pmos["inn_y"], y_vb)
    layout.via(x_vb, pmos["inn_y"], 2, 3)

    # ve and nb across to the npn array
    for name in ("ve", "nb"):
        x, y = res_exits[name]
        layout.vline(3, x, y, npn_exits[name])
        layout.hline(3, x, npn_frame[0] - 1.0, npn_exits[name])

    # va: Metal4 down the channel between the two columns to the non-inverting gates
    layout.hline(3, VA_TRACK, npn_frame[0] - 1.0, npn_exits["va"], 0.4)
    layout.via(VA_TRACK, npn_exits["va"], 3, 4)
    x_inp, y_inp = pmos["inp"]
    layout.vline(4, VA_TRACK, y_inp, npn_exits["va"])
    layout.hline(4, x_inp, VA_TRACK, y_inp)
    layout.via(x_inp, y_inp, 1, 4)

    # voutc to the top edge
    x, y = res_exits["voutc"]
    layout.vline(3, x, y, height - RING_WIDTH - 1.0)

    # local substrate ties join the ring on Metal1
    layout.rect(METAL[1], inset, nmos_ring[1] + 5.0, nmos_ring[0] + 0.4, nmos_ring[1] + 6.0)
    layout.rect(METAL[1], inset, res_frame[1] + 20.0, res_frame[0] + 0.4, res_frame[1] + 21.0)
    layout.rect(METAL[1], npn_frame[2] - 0.4, npn_frame[1] + 20.0, width - inset, npn_frame[1] + 21.0)

    # ports
    layout.label("vdda", 2, 30.0, bus_y + SUPPLY_BUS_WIDTH / 2)
    layout.label("vss", 2, width / 2, RING_WIDTH / 2)
    layout.label("ib", 1, *pmos["ib"])
    layout.label("enh", 3, LEFT_TRACKS["enh"], 30.0)
    layout.label("vctl", 3, VCTL_TRACK, 30.0)
    layout.label("vb", 3, x_vb, 80.0)
    layout.label("va", 4, VA_TRACK, 90.0)
    layout.label("voutc", 3, x, height - RING_WIDTH - 1.5)
    layout.label("vquiet", 2, *pmos["vquiet"])

    library = gdstk.Library("dogts_core", unit=1e-6, precision=1e-9)
    library.add(layout.cell, *layout.cell.dependencies(True))
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    print(f"wrote {os.path.relpath(GDS, ROOT)}: {width:g} x {height:g} um")


def make_pcells():
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "scripts", "layout_pcells.py"), "-rd", f"out={PCELLS}"],
                   check=True, env=env, stdout=subprocess.DEVNULL)


RENDER = """
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 880)
"""


def make_png():
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    script = os.path.join(RUN, "render.py")
    with open(script, "w") as handle:
        handle.write(RENDER)
    lyp = os.path.join(KLAYOUT_PATH, "tech", "sg13g2.lyp")
    subprocess.run(["klayout", "-zz", "-r", script, "-rd", f"gds={GDS}", "-rd", f"png={PNG}", "-rd", f"lyp={lyp}"],
                   check=True)
    print(f"wrote {os.path.relpath(PNG, ROOT)}: {os.path.getsize(PNG) // 1024} KiB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", action="store_true", help="also write doc/plots/layout_core.png")
    args = parser.parse_args()
    make_pcells()
    draw()
    if args.png:
        make_png()


if __name__ == "__main__":
    sys.exit(main())
