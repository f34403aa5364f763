# ------------------------------------------------------------------------------
# pump_core.py: drawn doubler core from the kit's PCells
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/pump_core.py (KLAYOUT_PATH set to the kit's
# klayout folder). The GDS goes to $LAYOUT_GDS or build/gds/pump_core.gds.

import json
import os
import pya

OUT = os.environ.get("LAYOUT_GDS", "build/gds/pump_core.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pump_core")

LAYERS = {
    "Activ":       (1, 0),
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
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}

# design rules, by name from the kit's technology file
TECH = os.path.join(os.environ["KLAYOUT_PATH"], "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
with open(TECH) as handle:
    RULES = json.load(handle)["techParams"]
Cnt_a = RULES["Cnt_a"]     # contact size
V1_a  = RULES["V1_a"]      # Via1 size
V1_b  = RULES["V1_b"]      # Via1 space
V1_b1 = RULES["V1_b1"]     # Via1 space in arrays
V1_c1 = RULES["V1_c1"]     # Metal1 endcap enclosure of Via1
NW_c1 = RULES["NW_c1"]     # NWell enclosure of thick-oxide P+ Activ
Vn_a  = RULES["Vn_a"]      # Via2 to Via4 size
Vn_b1 = RULES["Vn_b1"]     # Via2 to Via4 space in arrays
Mn_b  = RULES["Mn_b"]      # Metal2 to Metal5 space
TV1_a = RULES["TV1_a"]     # TopVia1 size
TV1_b = RULES["TV1_b"]     # TopVia1 space
TV1_d = RULES["TV1_d"]     # TopMetal1 enclosure of TopVia1
TM1_b = RULES["TM1_b"]     # TopMetal1 space

GAP_DEVICE = 1.5
GAP_GROUP  = 3.0
STUB_SPACE = 0.6
NARROW     = 0.29


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
class Side:
    """Drawing context of one half. A sign of -1 mirrors x about the centre line."""

    def __init__(self, sign, suffix):
        self.sign = sign
        self.suffix = suffix

    def net(self, name):
        other = {"1": "2", "2": "1"}.get(self.suffix, "")
        return name.replace("#", self.suffix).replace("~", other)

    def box(self, x1, y1, x2, y2):
        x1, x2 = self.sign * x1, self.sign * x2
        return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def rect(self, layer, x1, y1, x2, y2):
        top.shapes(LAYER[layer]).insert(self.box(x1, y1, x2, y2))

    def place(self, cell, x, y):
        if self.sign > 0:
            trans = pya.DTrans(pya.DVector(float(x), float(y)))
        else:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(float(-x), float(y)))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))


CENTRE = Side(1, "")
LEFT   = Side(1, "1")
RIGHT  = Side(-1, "2")

stubs    = []   # (side, net, x, y, width, height of the bar)
straps   = []   # (side, net, layer, x, y, width)
tracks   = {}   # net: [width, y, absolute x of the landings]
vertical = []   # (layer, net, box) for the overlap check
wells    = []   # (net, x size, y size) for spice/pump_wells.spice


def via_array(side, via, x1, y1, x2, y2, size, space, enclosure):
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
            side.rect(via, x, y, x + size, y + size)


def cut(side, via, x, y, width, height):
    """Via1 to Via3 share their size, array space and enclosure rules."""
    via_array(side, via, x - width / 2, y - height / 2, x + width / 2, y + height / 2,
              V1_a, V1_b1, V1_c1)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise SystemExit(f"PCell {name} not created with {params}")
    return cell


def region(cell, layer):
    return pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged()


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
KINDS = {
    "lv_nmos": ("nmos",   False, False),
    "lv_pmos": ("pmos",   False, True),
    "hv_nmos": ("nmosHV", True,  False),
    "hv_pmos": ("pmosHV", True,  True),
}


class Mos:
    def __init__(self, kind, w, l, ng, drain, gate, source, wide=(), bar=0.4):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.drain, self.gate, self.source = drain, gate, source
        self.wide = wide
        self.bar = bar
        name, self.hv, self.pmos = KINDS[kind]
        self.cell = pcell(name, w=f"{w}u", l=f"{l}u", ng=ng)
        activ = region(self.cell, "Activ").bbox()
        metal = region(self.cell, "Metal1")
        poly = region(self.cell, "GatPoly")
        self.strips = sorted([p.bbox() for p in metal.each()], key=lambda b: b.left)
        self.fingers = sorted([p.bbox() for p in poly.each()], key=lambda b: b.left)
        scale = layout.dbu
        self.x0 = activ.left * scale
        self.x1 = activ.right * scale
        self.top = max(b.top for b in self.strips) * scale
        self.stub_widths = [stub_width(self.gate, self.wide), stub_width(self.drain, self.wide),
                            stub_width(self.source, self.wide)]
        need = sum(self.stub_widths) + STUB_SPACE * 4
        self.left = self.x0 - 0.3
        self.right = max(self.x1 + 0.3, self.left + need)
        self.height = self.top + 1.5

    def draw(self, side, x, y):
        scale = layout.dbu
        side.place(self.cell, x, y)
        left, right = x + self.left, x + self.right

        # gate bar
        bar0 = y + self.top + 0.30
        for finger in self.fingers:
            fx1, fx2 = x + finger.left * scale, x + finger.right * scale
            side.rect("GatPoly", fx1, y + finger.top * scale - 0.01, fx2, bar0 + 0.36)
            centre = (fx1 + fx2) / 2
            side.rect("Cont", centre - Cnt_a / 2, bar0 + 0.10, centre + Cnt_a / 2, bar0 + 0.10 + Cnt_a)
        first = x + self.fingers[0].left * scale
        last = x + self.fingers[-1].right * scale
        first = min(first, (first + x + self.fingers[0].right * scale) / 2 - 0.16)
        last = max(last, (last + x + self.fingers[-1].left * scale) / 2 + 0.16)
        side.rect("GatPoly", first, bar0, last, bar0 + 0.36)
        side.rect("Metal1", min(first, left + 0.05), bar0 + 0.05, max(last, right - 0.05), bar0 + 0.31)
        side.rect("Metal2", left, bar0 + 0.03, right, bar0 + 0.33)

        # source and drain bars
        a_top = y - 0.6
        a_bottom = a_top - self.bar
        b_top = a_bottom - 0.5
        b_bottom = b_top - self.bar
        side.rect("Metal2", left, a_bottom, right, a_top)
        side.rect("Metal2", left, b_bottom, right, b_top)
        for index, strip in enumerate(self.strips):
            sx1, sx2 = x + strip.left * scale, x + strip.right * scale
            centre = (sx1 + sx2) / 2
            if index % 2:
                low, high = a_bottom, a_top
            else:
                low, high = b_bottom, b_top
            side.rect("Metal1", sx1, low - 0.05, sx2, y + 0.1)
            side.rect("Metal1", centre - 0.105, low - 0.05, centre + 0.105, high + 0.05)
            via_array(side, "Via1", centre - 0.105, low, centre + 0.105, high, V1_a, V1_b, 0.0)

        # thick oxide and well over the added poly
        if self.hv:
            side.rect("ThickGateOx", left - 0.3, y - 0.7, right + 0.3, bar0 + 0.9)
        if self.pmos:
            side.rect("NWell", left - NW_c1, y - NW_c1, right + NW_c1, bar0 + 0.9)

        # stubs into the channel
        widths = self.stub_widths
        gate_x = left + STUB_SPACE + widths[0] / 2
        drain_x = gate_x + widths[0] / 2 + STUB_SPACE + widths[1] / 2
        source_x = drain_x + widths[1] / 2 + STUB_SPACE + widths[2] / 2
        side.rect("Via1", gate_x - V1_a / 2, bar0 + 0.085, gate_x + V1_a / 2, bar0 + 0.085 + V1_a)
        stubs.append((side, side.net(self.gate), gate_x, bar0 + 0.18, widths[0], 0.30))
        stubs.append((side, side.net(self.drain), drain_x, (a_top + a_bottom) / 2, widths[1], self.bar))
        stubs.append((side, side.net(self.source), source_x, (b_top + b_bottom) / 2, widths[2], self.bar))
        return b_bottom


class Tap:
    def __init__(self, kind, net, length=1.0):
        self.net = net
        self.cell = pcell(kind, w="1u", l=f"{length}u")
        self.length = length
        self.left = -0.3
        self.right = 1.3
        self.height = length
        self.pmos = False
        self.hv = False

    def draw(self, side, x, y):
        side.place(self.cell, x, y)
        centre_x = x + 0.5
        centre_y = y + self.length / 2
        side.rect("Metal2", centre_x - 0.3, centre_y - 0.3, centre_x + 0.3, centre_y + 0.3)
        cut(side, "Via1", centre_x, centre_y, 0.5, 0.5)
        stubs.append((side, side.net(self.net), centre_x, centre_y, NARROW, 0.6))
        return y


def stub_width(net, wide):
    return 2.0 if net.replace("#", "1") in [n.replace("#", "1") for n in wide] else NARROW


# ------------------------------------------------------------------------------
# Groups: devices in one well
# ------------------------------------------------------------------------------
class Group:
    def __init__(self, members, well=None, tap=None, isolated=None):
        self.members = members
        self.well = well
        self.tap = tap
        self.isolated = isolated

    def tie(self):
        if self.tap:
            return "ntap1", self.tap
        if self.isolated:
            return "ptap1", self.isolated
        if any(isinstance(part, Mos) for part in self.members):
            return "ptap1", "VSS"
        return None, None

    def layout_members(self):
        parts = []
        kind, net = self.tie()
        if kind:
            parts.append(Tap(kind, net, 2.0))
        parts.extend(self.members)
        x = 0.0
        placed = []
        for part in parts:
            placed.append((part, x - part.left))
            x += part.right - part.left + GAP_DEVICE
        return placed, x - GAP_DEVICE

    def width(self):
        _, width = self.layout_members()
        margin = 4.0 if self.isolated else 0.0
        return width + 2 * margin

    def draw(self, side, x, y):
        placed, width = self.layout_members()
        margin = 4.0 if self.isolated else 0.0
        lowest = y
        highest = y
        for part, offset in placed:
            lowest = min(lowest, part.draw(side, x + margin + offset, y))
            highest = max(highest, y + part.height + 1.0)

        # A tie strip above the devices keeps every diffusion within the
        # 20 um of rules LU.a and LU.b; it joins the end tap in Metal1.
        kind, net = self.tie()
        if kind:
            strip = pcell(kind, w=f"{width:.2f}u", l="1u")
            strip_y = max(highest + 0.3, y + 4.0)
            side.place(strip, x + margin, strip_y)
            tap_x = x + margin + placed[0][1]
            side.rect("Metal1", tap_x + 0.3, y + 1.5, tap_x + 0.7, strip_y + 0.5)
            highest = strip_y + 1.8
        if self.well:
            side.rect("NWell", x - NW_c1, lowest - 0.7, x + width + NW_c1, highest)
            wells.append((side.net(self.tap), width + 2 * NW_c1, highest - lowest + 0.7))
        if any(getattr(part, "hv", False) for part, _ in placed) and (self.well or self.isolated):
            side.rect("ThickGateOx", x + margin - 0.4, lowest - 0.8, x + margin + width + 0.4,
                      highest + 0.1)
        if self.isolated:
            # The box's inner region starts at its origin and is l - 2.1 um wide.
            inner_x0 = x + 1.0
            inner_y0 = lowest - 3.0
            inner_w = width + 2 * margin - 2.0
            inner_h = highest + 2.0 - inner_y0
            box = pcell("isolbox", l=f"{inner_w + 2.1:.2f}u", w=f"{inner_h + 2.1:.2f}u",
                        cont_ring="O")
            wells.append((side.net(self.isolated), inner_w + 2.1, inner_h + 2.1))
            side.place(box, inner_x0, inner_y0)
            ring_y = inner_y0 - 0.54
            ring_x = inner_x0 + 0.4
            # Magic extracts no isolbox, so LVS would pass a box left floating:
            # the ring gets two vias, and benches/wells.py looks for the box net.
            side.rect("Metal2", ring_x - 0.3, ring_y - 0.25, ring_x + 0.78, ring_y + 0.25)
            cut(side, "Via1", ring_x + 0.24, ring_y, 0.88, 0.29)
            stubs.append((side, "VDD", ring_x, ring_y, NARROW, 0.5))
            lowest = inner_y0 - 1.1
        return lowest


# ------------------------------------------------------------------------------
# Netlist of one half and of the centre
# ------------------------------------------------------------------------------
# Plate, rail and output nets carry the plate current and get 2 um stubs.
PLATE = ("BOTTOM#", "TOP#", "VRAIL", "VDD", "VSS", "VOUT")


def half():
    return [
        Group([Tap("ptap1", "VSS", 4.0)]),
        Group([Mos("lv_nmos", 20, 0.13, 4, "BOTTOM#", "P#B", "VSS", PLATE, 1.0)]),
        Group([Mos("lv_pmos", 60, 0.13, 12, "BOTTOM#", "P#B", "VRAIL", PLATE, 1.0)],
              well=True, tap="VRAIL"),
        Group([Mos("lv_nmos", 2, 0.13, 1, "P#B", "P#", "VSS")]),
        Group([Mos("lv_pmos", 6, 0.13, 1, "P#B", "P#", "VDD")], well=True, tap="VDD"),
        Group([Mos("lv_nmos", 0.5, 0.13, 1, "S#B", "S#", "VSS"),
               Mos("lv_nmos", 1, 0.13, 1, "S#N", "S#B", "VSS"),
               Mos("lv_nmos", 1.5, 0.13, 1, "S#P", "S#N", "VSS")]),
        Group([Mos("lv_pmos", 1, 0.13, 1, "S#B", "S#", "VDD"),
               Mos("lv_pmos", 2, 0.13, 1, "S#N", "S#B", "VDD"),
               Mos("lv_pmos", 4, 0.13, 1, "S#P", "S#N", "VDD")], well=True, tap="VDD"),
        Group([Tap("ptap1", "VSS", 4.0)]),
        Group([Mos("hv_pmos", 160, 0.4, 20, "VOUT", "GP#", "TOP#", PLATE, 1.0),
               Mos("hv_pmos", 4, 0.4, 1, "NWELL#", "VOUT", "TOP#", PLATE),
               Mos("hv_pmos", 4, 0.4, 1, "NWELL#", "TOP#", "VOUT", PLATE)],
              well=True, tap="NWELL#"),
        Group([Tap("ptap1", "VSS", 4.0)]),
        Group([Mos("hv_nmos", 48, 0.45, 8, "VDD", "GN#", "TOP#", PLATE, 1.0),
               Mos("hv_nmos", 4, 0.45, 1, "PWELL#", "VDD", "TOP#", PLATE),
               Mos("hv_nmos", 4, 0.45, 1, "PWELL#", "TOP#", "VDD", PLATE)],
              isolated="PWELL#"),
        Group([Mos("hv_nmos", 1, 0.45, 1, "GN#", "GN~", "VDD"),
               Mos("hv_nmos", 0.5, 0.45, 1, "PRE#", "ENB", "VSS")]),
        Group([Mos("hv_pmos", 1, 0.4, 1, "GN#", "PRE#", "VDD"),
               Mos("hv_pmos", 0.5, 0.4, 1, "PRE#", "ENB", "GN#")], well=True, tap="GN#"),
        Group([Mos("hv_pmos", 1, 0.4, 1, "GP#", "GP~", "VMAX"),
               Mos("hv_pmos", 1, 0.4, 1, "GP#", "ENH", "VMAX")], well=True, tap="VMAX"),
    ]


def centre():
    return [
        Group([Mos("lv_nmos", 1, 0.13, 1, "ENB", "EN", "VSS")]),
        Group([Mos("hv_nmos", 4, 0.45, 1, "ENHB", "EN", "VSS"),
               Mos("hv_nmos", 4, 0.45, 1, "ENH", "ENB", "VSS")]),
        Group([Mos("lv_pmos", 3, 0.13, 1, "ENB", "EN", "VDD")], well=True, tap="VDD"),
        Group([Mos("hv_pmos", 800, 0.4, 80, "VRAIL", "ENB", "VDD", PLATE, 1.0)],
              well=True, tap="VDD"),
        Group([Mos("hv_pmos", 2, 0.4, 1, "VMAX", "VOUT", "VDD"),
               Mos("hv_pmos", 2, 0.4, 1, "VMAX", "VDD", "VOUT"),
               Mos("hv_pmos", 0.3, 0.4, 1, "ENH", "ENHB", "VMAX"),
               Mos("hv_pmos", 0.3, 0.4, 1, "ENHB", "ENH", "VMAX")], well=True, tap="VMAX"),
        Group([Tap("ptap1", "VSS", 4.0)]),
    ]


# ------------------------------------------------------------------------------
# Device row
# ------------------------------------------------------------------------------
def row_width(groups):
    return sum(group.width() for group in groups) + GAP_GROUP * (len(groups) - 1)


def draw_row(side, groups, x):
    lowest = 0.0
    spans = []
    for group in groups:
        width = group.width()
        lowest = min(lowest, group.draw(side, x, 0.0))
        spans.append((x, x + width))
        x += width + GAP_GROUP
    return lowest, spans


middle = centre()
halves = {LEFT: half(), RIGHT: half()}
centre_width = row_width(middle)
half_width = row_width(halves[LEFT])
lowest, _ = draw_row(CENTRE, middle, -centre_width / 2)
spans = {}
for side, groups in halves.items():
    low, spans[side] = draw_row(side, groups, -(centre_width / 2 + GAP_GROUP + half_width))
    lowest = min(lowest, low)
row_top = top.dbbox().top + 4.0


# ------------------------------------------------------------------------------
# Flying capacitors
# ------------------------------------------------------------------------------
# Nine units of 75 x 75 um a plate. Neighbouring units share their Metal5 edge,
# and TopMetal1 bridges 20 um wide join the top plates across the gaps.
UNIT  = 75.0
PITCH = UNIT + 1.2
unit_cell = pcell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
array_x = -(1.0 + 3 * PITCH) + 0.6
array_y = row_top + 8.0
for side in (LEFT, RIGHT):
    for column in range(3):
        for row in range(3):
            x = array_x + column * PITCH
            y = array_y + row * PITCH
            side.place(unit_cell, x, y)
            if column < 2:
                side.rect("TopMetal1", x + UNIT - 1.0, y + 27.5, x + PITCH + 1.0, y + 47.5)
            if row < 2:
                side.rect("TopMetal1", x + 27.5, y + UNIT - 1.0, x + 47.5, y + PITCH + 1.0)

# A plate passes half the load charge of a period (5 pC) in each 44 ns window,
# 0.11 mA on average, so its straps are sized for a 1 mA peak. The bottom-plate
# strap is 8 um of Metal5 (88 mOhm/sq), 0.5 Ohm over the 45 um to the channel
# and 0.5 mV at 1 mA. The top-plate strap is 6 um of TopMetal1 (18 mOhm/sq),
# under 0.2 mV.
BOTTOM_STRAP = 8.0
TOP_STRAP    = 6.0
driver_span = spans[LEFT][1]
switch_span = (spans[LEFT][8][0], spans[LEFT][10][1])
bottom_x = max((driver_span[0] + driver_span[1]) / 2, array_x + BOTTOM_STRAP)
top_x = min((switch_span[0] + switch_span[1]) / 2, array_x + 2 * PITCH + UNIT - TOP_STRAP)
if abs(top_x - bottom_x) < 15.0:
    top_x = bottom_x + 15.0
for side in (LEFT, RIGHT):
    straps.append((side, side.net("BOTTOM#"), "Metal5", bottom_x, array_y + 0.5, BOTTOM_STRAP))
    straps.append((side, side.net("TOP#"), "TopMetal1", top_x, array_y + 10.0, TOP_STRAP))


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# The rail, plate, output and supply tracks are 4 um of Metal4 (88 mOhm/sq),
# so 1 mA along 60 um drops 1.3 mV; the rest are 0.4 um.
WIDE_NETS = ["VDD", "VSS", "VRAIL", "VOUT", "BOTTOM1", "BOTTOM2", "TOP1", "TOP2"]
nets = []
for _, net, *_ in stubs + straps:
    if net not in nets:
        nets.append(net)

# Each booster node runs between two nets that stay still while the pump runs,
# so it couples to no node that swings against it.
ORDER = ["GN1", "ENH", "GN2", "ENHB", "GP1", "VMAX", "GP2", "EN", "PRE1", "ENB", "PRE2",
         "S1N", "S2N", "S1P", "S2P", "NWELL1", "PWELL1", "NWELL2", "PWELL2"] + WIDE_NETS
nets.sort(key=lambda net: (ORDER.index(net) if net in ORDER else len(ORDER), net))
y = lowest - 2.0
for net in nets:
    width = 4.0 if net in WIDE_NETS else 0.4
    space = 1.0
    tracks[net] = [width, y - width / 2, []]
    y -= width + space
channel_bottom = y


# ------------------------------------------------------------------------------
# Small capacitors below the channel
# ------------------------------------------------------------------------------
# boosters (top plate on the gate node) and the VMAX reservoir
def small_cap(side, size, top_net, bottom_net, x):
    cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
    y = channel_bottom - 8.0 - size
    side.place(cell, x, y)
    straps.append((side, side.net(top_net), "TopMetal1", x + size * 0.3, y + size * 0.5, 2.0))
    straps.append((side, side.net(bottom_net), "Metal5", x + size * 0.85, y + size - 0.5, 1.0))
    return x + size + 6.0


small_cap(CENTRE, 26, "VMAX", "VSS", -13.0)
for side in (LEFT, RIGHT):
    x = small_cap(side, 17, "GN#", "S~N", -36.0)
    small_cap(side, 29, "GP#", "S#P", -71.0)


# ------------------------------------------------------------------------------
# Stubs, straps and tracks
# ------------------------------------------------------------------------------
def absolute(side, x):
    return side.sign * x


for side, net, x, y_from, width, height in stubs:
    width_track, y_track, xs = tracks[net]
    land = min(width_track, 2.0)
    side.rect("Metal3", x - width / 2, y_track - land / 2 - 0.1, x + width / 2, y_from + height / 2)
    cut(side, "Via2", x, y_from, width, height)
    cut(side, "Via3", x, y_track, width, land)
    xs.extend([absolute(side, x - width / 2), absolute(side, x + width / 2)])
    vertical.append(("Metal3", net, side.box(x - width / 2, y_track, x + width / 2, y_from)))

for side, net, layer, x, y_from, width in straps:
    width_track, y_track, xs = tracks[net]
    low = min(y_from, y_track - width_track / 2)
    high = max(y_from, y_track + width_track / 2)
    half_width = width / 2
    side.rect(layer, x - half_width, low, x + half_width, high)
    vertical.append((layer, net, side.box(x - half_width, low, x + half_width, high)))
    land = (x - half_width, y_track - width_track / 2, x + half_width, y_track + width_track / 2)
    if layer == "TopMetal1":
        # The landing is at least one TopVia1 tall with TV1.d of TopMetal1 about
        # it, which a 0.4 um track is not; Metal5 and TopMetal1 cover it whole.
        tall = max(width_track, TV1_a + 2 * TV1_d)
        pad = (land[0], y_track - tall / 2, land[2], y_track + tall / 2)
        side.rect("TopMetal1", *pad)
        side.rect("Metal5", *pad)
        via_array(side, "TopVia1", *pad, TV1_a, TV1_b, TV1_d)
        vertical.append(("Metal5", net, side.box(*pad)))
        vertical.append(("TopMetal1", net, side.box(*pad)))
    via_array(side, "Via4", *land, Vn_a, Vn_b1, 0.1)
    xs.extend([absolute(side, x - half_width), absolute(side, x + half_width)])

for net, (width, y, xs) in tracks.items():
    if len(xs) < 4:
        raise SystemExit(f"net {net} has one landing only")
    CENTRE.rect("Metal4", min(xs) - 1.0, y - width / 2, max(xs) + 1.0, y + width / 2)


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
PORTS  = ["VDD", "VSS", "EN", "P1", "P2", "S1", "S2", "VOUT", "PWELL1", "PWELL2", "NWELL1", "NWELL2"]
PROBES = ["GN1", "GN2", "GP1", "GP2"]
for net in PORTS + PROBES:
    width, y, xs = tracks[net]
    x = min(xs) - 0.6
    height = min(width, 1.0)
    if net in PORTS:
        CENTRE.rect("Metal4.pin", x - 0.4, y - height / 2, x + 0.4, y + height / 2)
        top.shapes(LAYER["Metal4.pin"]).insert(pya.DText(net, x, y))
    else:
        top.shapes(LAYER["Metal4.text"]).insert(pya.DText(net, x, y))


# ------------------------------------------------------------------------------
# Overlap check of the vertical wires
# ------------------------------------------------------------------------------
SPACE = {"Metal3": Mn_b, "Metal5": Mn_b, "TopMetal1": TM1_b}
for index, (layer, net, box) in enumerate(vertical):
    for other_layer, other_net, other in vertical[index + 1:]:
        if layer != other_layer or net == other_net:
            continue
        if box.enlarged(SPACE[layer], SPACE[layer]).overlaps(other):
            raise SystemExit(f"{layer}: {net} at {box} meets {other_net} at {other}")

# Well sizes that spice/pump_wells.spice must repeat
for net, width, height in wells:
    if "WELL" in net:
        print(f"{net}: {width:.2f} x {height:.2f} um")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox()}")
