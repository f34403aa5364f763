# ------------------------------------------------------------------------------
# oscillator.py: drawn relaxation oscillator from the kit's PCells
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/oscillator.py (KLAYOUT_PATH set to the kit's
# klayout folder). The GDS goes to $LAYOUT_GDS or build/gds/oscillator.gds.

import json
import os
import pya

OUT = os.environ.get("LAYOUT_GDS", "build/gds/oscillator.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("oscillator")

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
    "Activ":       (1, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


# ------------------------------------------------------------------------------
# Rules of the kit
# ------------------------------------------------------------------------------
TECH = os.path.join(os.environ["KLAYOUT_PATH"], "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
with open(TECH) as handle:
    RULES = json.load(handle)["techParams"]

Cnt_a  = RULES["Cnt_a"]     # contact size
V1_a   = RULES["V1_a"]      # Via1 size
V1_b   = RULES["V1_b"]      # Via1 space
Vn_a   = RULES["Vn_a"]      # Via2 to Via4 size
Vn_b1  = RULES["Vn_b1"]     # Via2 to Via4 space in an array
Vn_c1  = RULES["Vn_c1"]     # metal enclosure of a via on two sides
M1_b   = RULES["M1_b"]      # Metal1 space
Mn_b   = RULES["Mn_b"]      # Metal2 to Metal5 space
TV1_a  = RULES["TV1_a"]     # TopVia1 size
TV1_b  = RULES["TV1_b"]     # TopVia1 space
TV1_d  = RULES["TV1_d"]     # TopMetal1 enclosure of TopVia1
TM1_a  = RULES["TM1_a"]     # TopMetal1 width
TM1_b  = RULES["TM1_b"]     # TopMetal1 space
NW_b1  = RULES["NW_b1"]     # NWell space at different potential
NW_c1  = RULES["NW_c1"]     # NWell enclosure of P+ Activ in thick oxide

GAP_DEVICE = 1.5
GAP_GROUP  = NW_b1 + 2 * NW_c1 + 0.5
STUB_SPACE = 0.6
NARROW     = 0.29
TRACK      = 0.4
TRACK_WIDE = 2.0
TRACK_GAP  = 0.8


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
stubs    = []   # (net, x, y, width, height of the bar)
straps   = []   # (net, layer, x, y, width)
tracks   = {}   # net: [width, y, x of the landings]
vertical = []   # (layer, net, box) for the overlap check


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
    via_array(via, x - width / 2, y - height / 2, x + width / 2, y + height / 2,
              Vn_a, Vn_b1, Vn_c1)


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
class Mos:
    def __init__(self, kind, w, l, ng, drain, gate, source):
        self.w, self.l, self.ng = w, l, ng
        self.drain, self.gate, self.source = drain, gate, source
        self.pmos = kind == "pmos"
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        activ = region(self.cell, "Activ").bbox()
        metal = region(self.cell, "Metal1")
        poly = region(self.cell, "GatPoly")
        self.strips = sorted([p.bbox() for p in metal.each()], key=lambda b: b.left)
        self.fingers = sorted([p.bbox() for p in poly.each()], key=lambda b: b.left)
        scale = layout.dbu
        self.x0 = activ.left * scale
        self.x1 = activ.right * scale
        self.top = max(b.top for b in self.strips) * scale
        need = 3 * NARROW + STUB_SPACE * 4
        self.left = self.x0 - 0.3
        self.right = max(self.x1 + 0.3, self.left + need)
        self.height = self.top + 1.5

    def draw(self, x, y):
        scale = layout.dbu
        place(self.cell, x, y)
        left, right = x + self.left, x + self.right

        # gate bar
        bar0 = y + self.top + 0.30
        for finger in self.fingers:
            fx1, fx2 = x + finger.left * scale, x + finger.right * scale
            rect("GatPoly", fx1, y + finger.top * scale - 0.01, fx2, bar0 + 0.36)
            centre = (fx1 + fx2) / 2
            rect("Cont", centre - Cnt_a / 2, bar0 + 0.10, centre + Cnt_a / 2, bar0 + 0.10 + Cnt_a)
        first = x + self.fingers[0].left * scale
        last = x + self.fingers[-1].right * scale
        first = min(first, (first + x + self.fingers[0].right * scale) / 2 - 0.16)
        last = max(last, (last + x + self.fingers[-1].left * scale) / 2 + 0.16)
        rect("GatPoly", first, bar0, last, bar0 + 0.36)
        rect("Metal1", min(first, left + 0.05), bar0 + 0.05, max(last, right - 0.05), bar0 + 0.31)
        rect("Metal2", left, bar0 + 0.03, right, bar0 + 0.33)

        # source and drain bars
        a_top = y - 0.6
        a_bottom = a_top - 0.4
        b_top = a_bottom - 0.5
        b_bottom = b_top - 0.4
        rect("Metal2", left, a_bottom, right, a_top)
        rect("Metal2", left, b_bottom, right, b_top)
        for index, strip in enumerate(self.strips):
            sx1, sx2 = x + strip.left * scale, x + strip.right * scale
            centre = (sx1 + sx2) / 2
            if index % 2:
                low, high = a_bottom, a_top
            else:
                low, high = b_bottom, b_top
            rect("Metal1", sx1, low - 0.05, sx2, y + 0.1)
            rect("Metal1", centre - 0.105, low - 0.05, centre + 0.105, high + 0.05)
            via_array("Via1", centre - 0.105, low, centre + 0.105, high, V1_a, V1_b, 0.0)

        # well over the added poly
        if self.pmos:
            rect("NWell", left - NW_c1, y - NW_c1, right + NW_c1, bar0 + 0.9)

        # stubs into the channel
        gate_x = left + STUB_SPACE + NARROW / 2
        drain_x = gate_x + NARROW + STUB_SPACE
        source_x = drain_x + NARROW + STUB_SPACE
        rect("Via1", gate_x - V1_a / 2, bar0 + 0.085, gate_x + V1_a / 2, bar0 + 0.085 + V1_a)
        stubs.append((self.gate, gate_x, bar0 + 0.18, NARROW, 0.30))
        stubs.append((self.drain, drain_x, (a_top + a_bottom) / 2, NARROW, 0.4))
        stubs.append((self.source, source_x, (b_top + b_bottom) / 2, NARROW, 0.4))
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

    def draw(self, x, y):
        place(self.cell, x, y)
        centre_x = x + 0.5
        centre_y = y + self.length / 2
        rect("Metal2", centre_x - 0.3, centre_y - 0.3, centre_x + 0.3, centre_y + 0.3)
        cut("Via1", centre_x, centre_y, 0.5, 0.5)
        stubs.append((self.net, centre_x, centre_y, NARROW, 0.6))
        return y


class Resistor:
    """rppd meander, both heads at its lower edge."""

    def __init__(self, w, l, bends, first, second):
        self.cell = pcell("rppd", w=f"{w}u", l=f"{l}u", b=bends)
        self.nets = (first, second)
        box = self.cell.dbbox()
        self.heads = sorted([p.bbox().to_dtype(layout.dbu) for p in region(self.cell, "Metal1").each()],
                            key=lambda b: b.left)
        if len(self.heads) != 2:
            raise SystemExit("rppd: expected two contact heads")
        self.left = box.left - 0.3
        self.right = box.right + 0.3
        self.height = box.top
        self.pmos = False

    def draw(self, x, y):
        place(self.cell, x, y)
        for net, head in zip(self.nets, self.heads):
            centre_x = x + head.center().x
            centre_y = y + head.center().y
            rect("Metal1", centre_x - 0.23, centre_y - 0.25, centre_x + 0.23, centre_y + 0.25)
            rect("Metal2", centre_x - 0.3, centre_y - 0.3, centre_x + 0.3, centre_y + 0.3)
            cut("Via1", centre_x, centre_y, 0.46, 0.5)
            stubs.append((net, centre_x, centre_y, NARROW, 0.6))
        return y + min(head.bottom for head in self.heads) - 0.6


class Capacitor:
    """cap_cmim, top plate first."""

    def __init__(self, size, top_net, bottom_net):
        self.size = size
        self.cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
        self.nets = (top_net, bottom_net)
        self.left = -0.6
        self.right = size + 0.6
        self.height = size + 0.6
        self.pmos = False

    def draw(self, x, y):
        place(self.cell, x, y)
        top_net, bottom_net = self.nets
        strap = max(TM1_a, min(4.0, self.size / 2))
        straps.append((top_net, "TopMetal1", x + strap / 2 + TV1_d, y + self.size / 2, strap))
        straps.append((bottom_net, "Metal5", x + self.size - 0.5, y - 0.3, 1.0))
        return y - 0.6


# ------------------------------------------------------------------------------
# Groups: devices in one well
# ------------------------------------------------------------------------------
class Group:
    def __init__(self, members, tap=None, tie="VSS"):
        self.members = members
        self.tap = tap
        self.tie_net = tie

    def tie(self):
        if self.tap:
            return "ntap1", self.tap
        if any(isinstance(part, Mos) for part in self.members):
            return "ptap1", self.tie_net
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
        return width

    def draw(self, x, y):
        placed, width = self.layout_members()
        lowest = y
        highest = y
        for part, offset in placed:
            lowest = min(lowest, part.draw(x + offset, y))
            highest = max(highest, y + part.height + 1.0)

        # A tie strip above the devices keeps every diffusion within the
        # 20 um of rules LU.a and LU.b; it joins the end tap in Metal1.
        kind, net = self.tie()
        if kind:
            strip = pcell(kind, w=f"{width:.2f}u", l="1u")
            strip_y = max(highest + 0.3, y + 4.0)
            place(strip, x, strip_y)
            tap_x = x + placed[0][1]
            rect("Metal1", tap_x + 0.3, y + 1.5, tap_x + 0.7, strip_y + 0.5)
            highest = strip_y + 1.8
        if self.tap:
            rect("NWell", x - NW_c1, lowest - 0.7, x + width + NW_c1, highest)
        return lowest


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def unit(count, drain, gate="pbias", source="vdd_bias"):
    """PMOS mirror device of count unit fingers of 0.5 x 1 um."""
    return Mos("pmos", 0.5 * count, 1, count, drain, gate, source)


def dummy():
    return Mos("pmos", 1, 1, 2, "VDD", "VDD", "VDD")


def pair(drain, gate):
    """One half of an input device of the comparator."""
    return Mos("pmos", 0.5, 0.3, 1, drain, gate, "tail")


# Enable, NMOS bias and PMOS header
bias = [
    Group([Mos("nmos", 0.3, 0.13, 1, "enb", "EN", "VSS"),
           Mos("nmos", 1, 0.13, 1, "IBIAS", "EN", "nbias"),
           Mos("nmos", 12, 1, 12, "nbias", "nbias", "VSS"),
           Mos("nmos", 0.3, 0.13, 1, "nbias", "enb", "VSS"),
           Mos("nmos", 1, 1, 1, "pbias", "nbias", "VSS"),
           Mos("nmos", 2, 1, 2, "ready", "nbias", "VSS"),
           Mos("nmos", 0.5, 0.13, 1, "IREADY", "EN", "ready"),
           Mos("nmos", 0.3, 0.13, 1, "pbias", "enb", "VSS")]),
    Group([Mos("pmos", 0.6, 0.13, 1, "enb", "EN", "VDD"),
           Mos("pmos", 3, 0.13, 1, "vdd_bias", "enb", "VDD")], tap="VDD"),
]

# The reference mirror, its diode, the fixed part and the five bits share one
# row of unit fingers between dummies, the diode between reference and ramp.
mirror = [
    Group([dummy(),
           unit(16, "vref"),
           unit(12, "pbias"),
           unit(26, "ramp"),
           unit(16, "bit4"),
           unit(8, "bit3"),
           unit(4, "bit2"),
           unit(2, "bit1"),
           unit(1, "bit0"),
           dummy()], tap="VDD"),
]

# The trim switches sit at the bit end of the mirror row, MS0 nearest, because
# each bit's node joins the ramp while its switch is on: a long bit0 wire
# added more capacitance than current and made every odd code slower.
switches = [
    Group([Mos("nmos", 0.3, 0.13, 1, f"bit{bit}", f"TRIM{bit}", "ramp") for bit in range(5)]
          + [Mos("nmos", 2, 0.13, 1, "ramp", "reset", "VSS")]),
    Group([Capacitor(4, "vref", "VSS"), Capacitor(10, "ramp", "VSS")]),
    Group([Resistor(0.5, 28.2, 15, "vref", "VSS")]),
]

# Comparator
comparator = [
    Group([Mos("pmos", 24, 0.5, 24, "tail", "pbias", "vdd_bias"),
           Mos("pmos", 20, 0.5, 20, "stage2", "pbias", "vdd_bias")], tap="VDD"),
    Group([pair("mirror", "ramp"),
           pair("stage1", "vref"),
           pair("stage1", "vref"),
           pair("mirror", "ramp")], tap="tail"),
    Group([Mos("nmos", 1, 0.5, 1, "mirror", "mirror", "VSS"),
           Mos("nmos", 1, 0.5, 1, "stage1", "mirror", "VSS"),
           Mos("nmos", 1, 0.25, 1, "stage2", "stage1", "VSS"),
           Mos("nmos", 0.3, 0.13, 1, "stage2", "enb", "VSS")]),
]

# Schmitt trigger and buffers
schmitt = [
    Group([Mos("nmos", 0.3, 0.13, 1, "schmitt_n", "stage2", "VSS"),
           Mos("nmos", 0.3, 0.13, 1, "square", "stage2", "schmitt_n"),
           Mos("nmos", 0.3, 0.13, 1, "VDD", "square", "schmitt_n"),
           Mos("nmos", 0.3, 0.13, 1, "square_b", "square", "VSS"),
           Mos("nmos", 0.6, 0.13, 1, "reset", "square_b", "VSS"),
           Mos("nmos", 0.5, 0.13, 1, "CLK", "reset", "VSS")]),
    Group([Mos("pmos", 0.4, 0.13, 1, "schmitt_p", "stage2", "VDD"),
           Mos("pmos", 0.4, 0.13, 1, "square", "stage2", "schmitt_p"),
           Mos("pmos", 0.3, 0.13, 1, "VSS", "square", "schmitt_p"),
           Mos("pmos", 0.6, 0.13, 1, "square_b", "square", "VDD"),
           Mos("pmos", 1.2, 0.13, 1, "reset", "square_b", "VDD"),
           Mos("pmos", 1, 0.13, 1, "CLK", "reset", "VDD")], tap="VDD"),
]


# ------------------------------------------------------------------------------
# Device row
# ------------------------------------------------------------------------------
groups = bias + mirror + switches + comparator + schmitt
x = 0.0
lowest = 0.0
for group in groups:
    lowest = min(lowest, group.draw(x, 0.0))
    x += group.width() + GAP_GROUP


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Nets that share a row of the channel lie in separate stretches of the row,
# which the script checks. The comparator, trigger and bit nets take the rows
# next to the device row, so their stubs stay short and couple little: their
# load sets most of the delay from the ramp reaching VREF to the reset, and
# the bits' load joins the ramp. The ramp and the reference come next,
# between quiet tracks.
WIDE_NETS = ["VDD", "VSS"]
ROWS = ["stage1 bit0 nbias", "mirror bit1 ready", "tail bit2 IREADY", "stage2 bit3 IBIAS",
        "schmitt_p bit4 EN", "schmitt_n", "square", "square_b", "reset", "CLK",
        "VSS", "ramp", "vdd_bias", "vref", "pbias", "VDD", "enb",
        "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]

spans = {}
landings = [(net, x) for net, x, *_ in stubs] + [(net, x) for net, _, x, *_ in straps]
for net, x in landings:
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))
placed = [net for row in ROWS for net in row.split()]
for net in spans:
    if net not in placed:
        raise SystemExit(f"net {net} has no track")

y = lowest - 2.0
for row in ROWS:
    members = [net for net in row.split() if net in spans]
    ordered = sorted(members, key=lambda net: spans[net][0])
    for left, right in zip(ordered, ordered[1:]):
        if spans[left][1] + 2.0 + TRACK_GAP > spans[right][0] - 2.0:
            raise SystemExit(f"{left} and {right} overlap in their row")
    width = max(TRACK_WIDE if net in WIDE_NETS else TRACK for net in members)
    for net in members:
        tracks[net] = [width, y - width / 2, []]
    y -= width + TRACK_GAP


# ------------------------------------------------------------------------------
# Stubs, straps and tracks
# ------------------------------------------------------------------------------
for net, x, y_from, width, height in stubs:
    width_track, y_track, xs = tracks[net]
    land = min(width_track, 2.0)
    rect("Metal3", x - width / 2, y_track - land / 2 - 0.1, x + width / 2, y_from + height / 2)
    cut("Via2", x, y_from, width, height)
    cut("Via3", x, y_track, width, land)
    xs.extend([x - width / 2, x + width / 2])
    vertical.append(("Metal3", net, pya.DBox(x - width / 2, y_track, x + width / 2, y_from)))

for net, layer, x, y_from, width in straps:
    width_track, y_track, xs = tracks[net]
    low = min(y_from, y_track - width_track / 2)
    high = max(y_from, y_track + width_track / 2)
    half_width = width / 2
    rect(layer, x - half_width, low, x + half_width, high)
    vertical.append((layer, net, pya.DBox(x - half_width, low, x + half_width, high)))
    land = (x - half_width, y_track - width_track / 2, x + half_width, y_track + width_track / 2)
    if layer == "TopMetal1":
        # The landing grows so that TopMetal1 encloses its TopVia1 by TV1.d.
        pad = (land[0], land[1] - TV1_d - TV1_a / 2, land[2], land[3] + TV1_d + TV1_a / 2)
        rect(layer, *pad)
        rect("Metal5", *pad)
        via_array("TopVia1", *pad, TV1_a, TV1_b, TV1_d)
        vertical.append(("Metal5", net, pya.DBox(*pad)))
    via_array("Via4", *land, Vn_a, Vn_b1, Vn_c1)
    xs.extend([x - half_width, x + half_width])

for net, (width, y, xs) in tracks.items():
    rect("Metal4", min(xs) - 1.0, y - width / 2, max(xs) + 1.0, y + width / 2)


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
PORTS = ["VDD", "VSS", "EN", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4",
         "CLK", "IREADY"]
PROBES = ["ramp", "vref", "reset"]
for net in PORTS + PROBES:
    width, y, xs = tracks[net]
    x = min(xs) - 0.6
    height = min(width, 1.0)
    if net in PORTS:
        rect("Metal4.pin", x - 0.4, y - height / 2, x + 0.4, y + height / 2)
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

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox()}")
