# ------------------------------------------------------------------------------
# ready_detector.py: drawn ready detector from the kit's PCells
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/ready_detector.py (KLAYOUT_PATH set to the
# kit's klayout folder). The GDS goes to $LAYOUT_GDS or
# build/gds/ready_detector.gds.

import json
import os
import sys
import pya

OUT = os.environ.get("LAYOUT_GDS", "build/gds/ready_detector.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ready_detector")

LAYERS = {
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
    "Metal4.text": (50, 25),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Activ":       (1, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout drops the message and the status of SystemExit, so a failed check
# prints its reason and leaves through os._exit.
def fail(message):
    print(f"ready_detector.py: {message}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


# ------------------------------------------------------------------------------
# Design rules of the kit
# ------------------------------------------------------------------------------
# Read by name from the technology file that the kit's PCells read.
TECH_FILE = os.path.join(os.environ["KLAYOUT_PATH"], "python", "sg13g2_pycell_lib",
                         "sg13g2_tech.json")
with open(TECH_FILE) as handle:
    RULES = json.load(handle)["techParams"]

Cnt_a  = RULES["Cnt_a"]     # contact size
Cnt_d  = RULES["Cnt_d"]     # poly enclosure of contact
V1_a   = RULES["V1_a"]      # Via1 size
V1_b   = RULES["V1_b"]      # Via1 space
V1_b1  = RULES["V1_b1"]     # Via1 space in arrays
V1_c   = RULES["V1_c"]      # Metal1 side enclosure of Via1
V1_c1  = RULES["V1_c1"]     # Metal1 end enclosure of Via1
Vn_a   = RULES["Vn_a"]      # Via2 to Via4 size
Vn_b1  = RULES["Vn_b1"]     # Via2 to Via4 space in arrays
Vn_c1  = RULES["Vn_c1"]     # end enclosure of Via2 to Via4
Mn_b   = RULES["Mn_b"]      # Metal2 to Metal5 space
TV1_a  = RULES["TV1_a"]     # TopVia1 size
TV1_b  = RULES["TV1_b"]     # TopVia1 space
TV1_d  = RULES["TV1_d"]     # TopMetal1 enclosure of TopVia1
TM1_a  = RULES["TM1_a"]     # TopMetal1 width
NW_c1  = RULES["NW_c1"]     # NWell enclosure of pActiv, thick-oxide value

# ------------------------------------------------------------------------------
# Placement values
# ------------------------------------------------------------------------------
GAP_DEVICE   = 1.5
GAP_GROUP    = 3.0
STUB         = 0.29                  # Metal3 stub, one via wide with its enclosure
STUB_SPACE   = 0.6
COLUMN_GAP   = 1.9                   # between the bodies of two rhigh units
TRACK        = 0.4
TRACK_WIDE   = 2.0
TRACK_SPACE  = 0.5
if TRACK_SPACE < Mn_b:
    fail(f"track space {TRACK_SPACE} um is under rule Mn_b")


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(float(x), float(y)))))


def via_array(via, x1, y1, x2, y2, size, space, enclosure):
    """Fills a box with vias, keeping the enclosure to its edges."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * enclosure + space) / pitch))
    rows = max(1, int((y2 - y1 - 2 * enclosure + space) / pitch))
    x0 = (x1 + x2) / 2 - (columns * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (rows * pitch - space) / 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(via, x, y, x + size, y + size)


def cut(via, x, y, width, height):
    size, space = (V1_a, V1_b1) if via == "Via1" else (Vn_a, Vn_b1)
    via_array(via, x - width / 2, y - height / 2, x + width / 2, y + height / 2,
              size, space, Vn_c1)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        fail(f"PCell {name} not created with {params}")
    return cell


def region(cell, layer):
    return pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged()


stubs   = []   # (channel, net, x, y of the via, width, height of the via box)
straps  = []   # (channel, net, layer, x, y, width)
CHANNEL = 0    # channel that the blocks drawn now reach


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
KINDS = {
    "lv_nmos": ("nmos",   False, False),
    "lv_pmos": ("pmos",   False, True),
    "hv_nmos": ("nmosHV", True,  False),
}


class Mos:
    """A PCell with a gate bar above and drain and source bars of Metal2 below."""

    def __init__(self, kind, w, l, ng, drain, gate, source):
        self.w, self.l, self.ng = w, l, ng
        self.drain, self.gate, self.source = drain, gate, source
        name, self.hv, self.pmos = KINDS[kind]
        self.cell = pcell(name, w=f"{w}u", l=f"{l}u", ng=ng)
        activ = region(self.cell, "Activ").bbox()
        scale = layout.dbu
        self.strips = sorted([p.bbox() for p in region(self.cell, "Metal1").each()],
                             key=lambda b: b.left)
        self.fingers = sorted([p.bbox() for p in region(self.cell, "GatPoly").each()],
                              key=lambda b: b.left)
        self.x0 = activ.left * scale
        self.x1 = activ.right * scale
        self.top = max(b.top for b in self.strips) * scale
        need = 3 * STUB + 4 * STUB_SPACE
        self.left = self.x0 - 0.3
        self.right = max(self.x1 + 0.3, self.left + need)
        self.height = self.top + 1.5

    def draw(self, x, y):
        scale = layout.dbu
        place(self.cell, x, y)
        left, right = x + self.left, x + self.right

        # gate bar
        bar0 = y + self.top + 0.30
        bar_height = Cnt_a + 4 * Cnt_d
        for finger in self.fingers:
            fx1, fx2 = x + finger.left * scale, x + finger.right * scale
            rect("GatPoly", fx1, y + finger.top * scale - 0.01, fx2, bar0 + bar_height)
            centre = (fx1 + fx2) / 2
            low = bar0 + (bar_height - Cnt_a) / 2
            rect("Cont", centre - Cnt_a / 2, low, centre + Cnt_a / 2, low + Cnt_a)
        first = x + self.fingers[0].left * scale
        last = x + self.fingers[-1].right * scale
        first = min(first, (first + x + self.fingers[0].right * scale) / 2 - Cnt_a)
        last = max(last, (last + x + self.fingers[-1].left * scale) / 2 + Cnt_a)
        rect("GatPoly", first, bar0, last, bar0 + bar_height)
        rect("Metal1", min(first, left + 0.05), bar0 + 0.05, max(last, right - 0.05),
             bar0 + bar_height - 0.05)
        rect("Metal2", left, bar0 + 0.03, right, bar0 + bar_height - 0.03)

        # drain bar above the source bar
        bar = 0.4
        a_top = y - 0.6
        a_bottom = a_top - bar
        b_top = a_bottom - 0.5
        b_bottom = b_top - bar
        rect("Metal2", left, a_bottom, right, a_top)
        rect("Metal2", left, b_bottom, right, b_top)
        for index, strip in enumerate(self.strips):
            sx1, sx2 = x + strip.left * scale, x + strip.right * scale
            centre = (sx1 + sx2) / 2
            low, high = (a_bottom, a_top) if index % 2 else (b_bottom, b_top)
            half = V1_a / 2 + V1_c
            rect("Metal1", sx1, low - V1_c1, sx2, y + 0.1)
            rect("Metal1", centre - half, low - V1_c1, centre + half, high + V1_c1)
            via_array("Via1", centre - half, low, centre + half, high, V1_a, V1_b, 0.0)

        if self.hv:
            rect("ThickGateOx", left - 0.3, y - 0.7, right + 0.3, bar0 + 0.9)
        if self.pmos:
            rect("NWell", left - NW_c1, y - NW_c1, right + NW_c1, bar0 + 0.9)

        # stubs into the channel
        gate_x = left + STUB_SPACE + STUB / 2
        drain_x = gate_x + STUB + STUB_SPACE
        source_x = drain_x + STUB + STUB_SPACE
        middle = bar0 + bar_height / 2
        rect("Via1", gate_x - V1_a / 2, middle - V1_a / 2, gate_x + V1_a / 2, middle + V1_a / 2)
        stubs.append((CHANNEL, self.gate, gate_x, middle, STUB, bar_height - 0.06))
        stubs.append((CHANNEL, self.drain, drain_x, (a_top + a_bottom) / 2, STUB, bar))
        stubs.append((CHANNEL, self.source, source_x, (b_top + b_bottom) / 2, STUB, bar))
        return b_bottom


class Tap:
    def __init__(self, kind, net, length=2.0):
        self.net = net
        self.cell = pcell(kind, w="1u", l=f"{length}u")
        self.length = length
        self.left = -0.3
        self.right = 1.3
        self.height = length

    def draw(self, x, y):
        place(self.cell, x, y)
        centre_x = x + 0.5
        centre_y = y + self.length / 2
        rect("Metal2", centre_x - 0.3, centre_y - 0.3, centre_x + 0.3, centre_y + 0.3)
        cut("Via1", centre_x, centre_y, 0.5, 0.5)
        stubs.append((CHANNEL, self.net, centre_x, centre_y, STUB, 0.6))
        return y


class Group:
    """Devices in one well or on one substrate tie, a tie strip above them."""

    def __init__(self, members, tap=None):
        self.members = members
        self.tap = tap
        self.well = tap is not None
        self.kind = "ntap1" if self.well else "ptap1"
        self.net = tap or "VSS"
        self.parts = [Tap(self.kind, self.net)] + members
        self.width = sum(part.right - part.left for part in self.parts) \
            + GAP_DEVICE * (len(self.parts) - 1)

    def draw(self, x, y):
        lowest = highest = y
        position = x
        for part in self.parts:
            lowest = min(lowest, part.draw(position - part.left, y))
            highest = max(highest, y + part.height + 1.0)
            position += part.right - part.left + GAP_DEVICE

        # The strip along the top keeps every diffusion within 20 um of a tie
        # (rule LU.a).
        strip = pcell(self.kind, w=f"{self.width:.2f}u", l="1u")
        strip_y = max(highest + 0.3, y + 4.0)
        place(strip, x, strip_y)
        tap_x = x - self.parts[0].left
        rect("Metal1", tap_x + 0.3, y + 1.5, tap_x + 0.7, strip_y + 0.5)
        highest = strip_y + 1.8
        if self.well:
            rect("NWell", x - NW_c1, lowest - 0.7, x + self.width + NW_c1, highest)
        self.top = highest
        return lowest

    def nets(self):
        found = [self.net]
        for part in self.members:
            found += [part.drain, part.gate, part.source]
        return found


# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------
UNIT_W = 0.7
UNIT_L = 146.0


class Resistor:
    """An rhigh unit standing upright. The top end reaches the channel over the
    body, the bottom end through a Metal2 jog to the right of the body."""

    def __init__(self, name, upper, lower, w=UNIT_W, l=UNIT_L):
        self.name, self.upper, self.lower, self.w, self.l = name, upper, lower, w, l
        self.cell = pcell("rhigh", w=f"{w}u", l=f"{l}u", b=0)
        self.pitch = w + COLUMN_GAP

    def draw(self, x, y):
        place(self.cell, x, y)
        centre = x + self.w / 2
        pad_low, pad_high = -0.41, -0.15
        pad = (pad_low + pad_high) / 2

        # upper end
        upper_pad = y + self.l - pad
        cut("Via1", centre, upper_pad, V1_a, V1_a)
        rect("Metal2", centre - STUB / 2, upper_pad - 0.2, centre + STUB / 2, upper_pad + 0.9)
        stubs.append((CHANNEL, self.upper, centre, upper_pad + 0.6, STUB, STUB))

        # lower end
        lower_pad = y + pad
        jog = x + self.w + 0.85
        cut("Via1", centre, lower_pad, V1_a, V1_a)
        rect("Metal2", centre - STUB / 2, lower_pad - 0.2, jog + STUB / 2, lower_pad + 0.2)
        stubs.append((CHANNEL, self.lower, jog, lower_pad, STUB, 0.4))
        return y + pad_low


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# VOUT and VDD dividers interleaved in one array, the pattern symmetric about
# its middle unit so that both share one centroid. D is a dummy tied to VSS.
PATTERN = "D O R O O R O R O R O R O R O O R O D"
VOUT_UNITS = [
    Resistor("RO1", "VOUT", "no1"),
    Resistor("RO2", "no1", "no2"),
    Resistor("RO3", "no2", "no3"),
    Resistor("RO4", "no3", "no4"),
    Resistor("RO5", "no4", "no5"),
    Resistor("RO6", "no5", "dout"),
    Resistor("RO7", "tapo", "nob1"),
    Resistor("RO8", "nob1", "VSS"),
    Resistor("RO9", "tapo", "nob2"),
    Resistor("RO10", "nob2", "VSS"),
]
VDD_UNITS = [
    Resistor("RR1", "VDD", "nr1"),
    Resistor("RR2", "nr1", "nr2"),
    Resistor("RR3", "nr2", "dref"),
    Resistor("RR4", "nra", "nrb1"),
    Resistor("RR5", "nrb1", "VSS"),
    Resistor("RR6", "nra", "nrb2"),
    Resistor("RR7", "nrb2", "VSS"),
]
units = {"O": list(VOUT_UNITS), "R": list(VDD_UNITS)}
array = []
for letter in PATTERN.split():
    array.append(Resistor("dummy", "VSS", "VSS") if letter == "D" else units[letter].pop(0))
if units["O"] or units["R"]:
    fail("divider pattern does not hold every unit")

OFFSET = [
    Resistor("RH", "tapr", "taprl", w=1.4, l=3.05),
    Resistor("RA", "taprl", "nra", w=1.4, l=13.50),
]
TIMER = [
    Resistor("RT1", "en_rail", "t1"),
    Resistor("RT2", "t1", "t2"),
    Resistor("RT3", "t2", "t3"),
    Resistor("RT4", "t3", "tim"),
]

# Each cut-off switch is one multi-finger device, the fingers of the schematic's
# parallel copies side by side.
SWITCHES = Group([
    Mos("hv_nmos", 8, 0.45, 4, "dout", "en_rail", "tapo"),
    Mos("hv_nmos", 14, 0.45, 7, "dref", "en_rail", "tapr"),
])

# M1 and M2 split into halves of two fingers, placed A B B A.
INPUT_PAIR = Group([
    Mos("lv_pmos", 10, 1, 2, "da", "tapo", "cs"),
    Mos("lv_pmos", 10, 1, 2, "db", "ref", "cs"),
    Mos("lv_pmos", 10, 1, 2, "db", "ref", "cs"),
    Mos("lv_pmos", 10, 1, 2, "da", "tapo", "cs"),
], tap="cs")

# The loads and the second stage's NMOS are 16 um long, so they take two
# rows of their own.
HYSTERESIS = Group([
    Mos("lv_nmos", 0.3, 0.13, 1, "tapr", "rdyb", "ref"),
    Mos("lv_nmos", 0.3, 0.13, 1, "taprl", "READY", "ref"),
    Mos("lv_nmos", 0.3, 0.13, 1, "db", "notarm", "VSS"),
])

LOADS = Group([
    Mos("lv_nmos", 0.5, 16, 1, "da", "da", "VSS"),
    Mos("lv_nmos", 0.4, 16, 1, "da", "db", "VSS"),
    Mos("lv_nmos", 0.4, 16, 1, "db", "da", "VSS"),
])

SECOND_STAGE = Group([
    Mos("lv_nmos", 0.5, 16, 1, "db", "db", "VSS"),
    Mos("lv_nmos", 0.5, 16, 1, "pg", "da", "VSS"),
    Mos("lv_nmos", 0.5, 16, 1, "cout", "db", "VSS"),
])

NMOS = Group([
    Mos("lv_nmos", 0.3, 0.13, 1, "rdy", "cout", "VSS"),
    Mos("lv_nmos", 0.3, 0.13, 1, "rdy", "notarm", "VSS"),
    Mos("lv_nmos", 0.3, 0.13, 1, "rdyb", "rdy", "VSS"),
    Mos("lv_nmos", 0.6, 0.13, 1, "READY", "rdyb", "VSS"),
    Mos("lv_nmos", 0.3, 0.13, 1, "tim", "enb", "VSS"),
    Mos("lv_nmos", 0.3, 1, 1, "notarm", "tim", "VSS"),
    Mos("lv_nmos", 0.3, 0.13, 1, "enb", "EN", "VSS"),
    Mos("lv_nmos", 0.3, 0.13, 1, "en_rail_b", "EN", "VSS"),
    Mos("lv_nmos", 0.6, 0.13, 1, "en_rail", "en_rail_b", "VSS"),
])

PMOS = Group([
    Mos("lv_pmos", 1, 1, 1, "pg", "pg", "VDD"),
    Mos("lv_pmos", 1, 1, 1, "cout", "pg", "VDD"),
    Mos("lv_pmos", 1, 0.13, 1, "norp", "cout", "VDD"),
    Mos("lv_pmos", 1, 0.13, 1, "rdy", "notarm", "norp"),
    Mos("lv_pmos", 4, 4, 1, "cs", "IREADY", "VDD"),
    Mos("lv_pmos", 4, 4, 1, "IREADY", "IREADY", "VDD"),
    Mos("lv_pmos", 0.3, 0.13, 1, "IREADY", "en_rail", "VDD"),
    Mos("lv_pmos", 0.3, 1, 1, "notarm", "tim", "VDD"),
    Mos("lv_pmos", 0.3, 0.13, 1, "enb", "EN", "VDD"),
    Mos("lv_pmos", 0.6, 0.13, 1, "rdyb", "rdy", "VDD"),
    Mos("lv_pmos", 1.2, 0.13, 1, "READY", "rdyb", "VDD"),
    Mos("lv_pmos", 0.3, 0.13, 1, "en_rail_b", "EN", "VDD"),
    Mos("lv_pmos", 1.2, 0.13, 1, "en_rail", "en_rail_b", "VDD"),
], tap="VDD")


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The resistor row stands at the left above channel 0. The MOS rows are stacked
# at its right, each above a channel of its own, the first of them on channel
# 0. Nets that reach more than one channel are joined by vertical Metal5 links
# in a strip between the resistors and the MOS rows.
CAP = 18.0
RESISTORS = array + OFFSET + TIMER
ROWS = [
    [("input pair", INPUT_PAIR), ("hysteresis", HYSTERESIS), ("switches", SWITCHES)],
    [("loads", LOADS)],
    [("second stage", SECOND_STAGE)],
    [("PMOS", PMOS)],
    [("NMOS", NMOS), ("timer capacitor", None)],
]
PORTS     = ["VDD", "VSS", "EN", "VOUT", "IREADY", "READY"]
WIDE_NETS = ["VDD", "VSS", "VOUT"]
LINK_SPACE = 0.6

# The taps and the comparator's nets sit above a VSS track that shields them
# from the logic below it, which took ringing of READY at the trip away. They
# alternate with the divider's inner nodes, which move only with VOUT and VDD,
# at twice the track space, because coupling between da, db, cs and ref
# delayed the comparator by 0.2 us at slow_cold.
QUIET = ["cs", "no1", "da", "no2", "db", "no3", "pg", "nr1", "cout", "no4", "tapo", "no5",
         "ref", "nr2", "tapr", "nob1", "taprl", "nob2", "dout", "nrb1", "dref", "nrb2", "nra"]
ORDER = QUIET + ["VSS"]


def row_nets(row):
    found = []
    for _, group in row:
        found += group.nets() if group else ["tim", "VSS"]
    return found


def sorted_nets(found):
    unique = list(dict.fromkeys(found))
    return sorted(unique, key=lambda net: ORDER.index(net) if net in ORDER else len(ORDER)
                  + (net in WIDE_NETS))


def channel(found, y_top):
    """Tracks of one channel from y_top down: net to [width, y, landings]."""
    tracks = {}
    y = y_top
    for net in sorted_nets(found):
        width = TRACK_WIDE if net in WIDE_NETS else TRACK
        tracks[net] = [width, y - width / 2, []]
        y -= width + (2 * TRACK_SPACE if net in QUIET else TRACK_SPACE)
    return tracks


def channel_height(found):
    tracks = channel(found, 0.0)
    return -min(y - width / 2 for width, y, _ in tracks.values())


channel_nets = [[n for unit in RESISTORS for n in (unit.upper, unit.lower)] + row_nets(ROWS[0])]
channel_nets += [row_nets(row) for row in ROWS[1:]]
# Static nets separate the comparator's links from each other and from the
# supplies.
LINK_ORDER = ["da", "en_rail", "db", "IREADY", "pg", "cs", "cout"]
links = [net for net in sorted_nets(sum(channel_nets, []))
         if sum(net in found for found in channel_nets) > 1]
links.sort(key=lambda net: LINK_ORDER.index(net) if net in LINK_ORDER else len(LINK_ORDER))

spans = []   # (block, x from, x to) for the layout notes
lowest = 0.0
x = 0.0
for name, units_in_row in (("divider array", array), ("offset segment", OFFSET),
                           ("timer units", TIMER)):
    start = x
    for unit in units_in_row:
        lowest = min(lowest, unit.draw(x, 0.0))
        x += unit.pitch
    spans.append((name, start, x - COLUMN_GAP))
    x += GAP_GROUP - COLUMN_GAP

link_x = {}
x += GAP_GROUP
start = x
for net in links:
    width = TRACK_WIDE if net in WIDE_NETS else TRACK
    link_x[net] = (x + width / 2, width)
    x += width + (2 * LINK_SPACE if net in QUIET else LINK_SPACE)
spans.append(("links", start, x - LINK_SPACE))
rows_x = x + GAP_GROUP

tracks = []
row_top = 0.0
for index, row in enumerate(ROWS):
    CHANNEL = index
    if index == 0:
        y = 0.0
    else:
        height = channel_height(channel_nets[index])
        y = row_top + 1.0 + height + 2.0 + 1.9
    x = rows_x
    low = y
    high = y
    for name, group in row:
        if group is None:
            place(pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u"), x, y)
            straps.append((CHANNEL, "tim", "TopMetal1", x + CAP * 0.3, y + CAP * 0.5, TM1_a + 0.36))
            straps.append((CHANNEL, "VSS", "Metal5", x + CAP * 0.85, y + 0.5, 1.0))
            spans.append((name, x, x + CAP))
            low = min(low, y - 0.6)
            high = max(high, y + CAP + 0.6)
            x += CAP + GAP_GROUP
            continue
        low = min(low, group.draw(x, y))
        high = max(high, group.top)
        spans.append((name, x, x + group.width))
        x += group.width + GAP_GROUP + NW_c1
    if index == 0:
        lowest = min(lowest, low)
        tracks.append(channel(channel_nets[0], lowest - 2.0))
    else:
        tracks.append(channel(channel_nets[index], low - 2.0))
    row_top = high


# ------------------------------------------------------------------------------
# Stubs, straps, tracks and links
# ------------------------------------------------------------------------------
for index, net, x, y_from, width, height in stubs:
    width_track, y_track, xs = tracks[index][net]
    land = min(width_track, 2.0)
    rect("Metal3", x - width / 2, y_track - land / 2 - 0.1, x + width / 2, y_from + height / 2)
    cut("Via2", x, y_from, width, height)
    cut("Via3", x, y_track, width, land)
    xs.extend([x - width / 2, x + width / 2])

for index, net, layer, x, y_from, width in straps:
    width_track, y_track, xs = tracks[index][net]
    half = width / 2
    rect(layer, x - half, min(y_from, y_track - width_track / 2), x + half, y_from)
    land = (x - half, y_track - width_track / 2, x + half, y_track + width_track / 2)
    if layer == "TopMetal1":
        # The TopVia1 landing needs more height than a narrow track.
        tall = TV1_a + 2 * TV1_d
        low = y_track - tall / 2
        rect("TopMetal1", x - half, low, x + half, y_from)
        rect("Metal5", x - half, low, x + half, low + tall)
        via_array("TopVia1", x - half, low, x + half, low + tall, TV1_a, TV1_b, TV1_d)
    via_array("Via4", *land, Vn_a, Vn_b1, Vn_c1)
    xs.extend([x - half, x + half])

for net, (x, width) in link_x.items():
    ends = []
    for found in tracks:
        if net in found:
            width_track, y_track, xs = found[net]
            via_array("Via4", x - width / 2, y_track - width_track / 2, x + width / 2,
                      y_track + width_track / 2, Vn_a, Vn_b1, Vn_c1)
            xs.extend([x - width / 2, x + width / 2])
            ends += [y_track - width_track / 2, y_track + width_track / 2]
    rect("Metal5", x - width / 2, min(ends), x + width / 2, max(ends))

for found in tracks:
    for net, (width, y, xs) in found.items():
        if len(xs) < 4 and net not in PORTS:
            fail(f"net {net} has one landing only")
        rect("Metal4", min(xs) - 1.0, y - width / 2, max(xs) + 1.0, y + width / 2)


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
# on the lowest channel that holds the net
PROBES = ["dout", "tapo", "dref", "tapr", "en_rail", "ref", "cs"]
for net in PORTS + PROBES:
    width, y, xs = next(found[net] for found in tracks if net in found)
    x = min(xs) - 0.6
    height = min(width, 1.0)
    if net in PORTS:
        rect("Metal4.pin", x - 0.4, y - height / 2, x + 0.4, y + height / 2)
        top.shapes(LAYER["Metal4.pin"]).insert(pya.DText(net, x, y))
    else:
        top.shapes(LAYER["Metal4.text"]).insert(pya.DText(net, x, y))

for name, start, stop in spans:
    print(f"{name}: x {start:.1f} to {stop:.1f} um")
for index, found in enumerate(tracks):
    bottom = min(y - width / 2 for width, y, _ in found.values())
    top_edge = max(y + width / 2 for width, y, _ in found.values())
    print(f"channel {index}: {len(found)} tracks, y {bottom:.1f} to {top_edge:.1f} um")
print(f"links: {len(links)}")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox()}")
