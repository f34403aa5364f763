# ------------------------------------------------------------------------------
# trim_select.py: drawn trim select and VTEST header
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/trim_select.py (KLAYOUT_PATH set to the kit's
# klayout folder). The GDS goes to $LAYOUT_GDS or build/gds/trim_select.gds.

import json
import os
import sys
import pya

OUT = os.environ.get("LAYOUT_GDS", "build/gds/trim_select.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("trim_select")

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
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Activ":       (1, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout drops the message and the status of SystemExit, so a failed check
# prints its reason and leaves through os._exit.
def fail(message):
    print(f"trim_select.py: {message}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


# ------------------------------------------------------------------------------
# Design rules of the kit
# ------------------------------------------------------------------------------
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
NW_c1  = RULES["NW_c1"]     # NWell enclosure of pActiv, thick-oxide value

# ------------------------------------------------------------------------------
# Placement values
# ------------------------------------------------------------------------------
GAP_DEVICE   = 1.5
GAP_GROUP    = 3.0
STUB         = 0.29                  # Metal3 stub, one via wide with its enclosure
STUB_WIDE    = 2.0
STUB_SPACE   = 0.6
TRACK        = 0.4
TRACK_WIDE   = 2.0
TRACK_SPACE  = 0.5
LINK_SPACE   = 0.6
if TRACK_SPACE < Mn_b:
    fail(f"track space {TRACK_SPACE} um is under rule Mn_b")

# supplies and the decoupled rail
WIDE_NETS = ["VDD", "VSS", "VTEST"]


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


def stub_width(net, wide):
    return STUB_WIDE if wide and net in WIDE_NETS else STUB


stubs   = []   # (channel, net, x, y of the via, width, height of the via box)
CHANNEL = 0    # channel that the row drawn now reaches


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
KINDS = {
    "lv_nmos": ("nmos",   False, False),
    "lv_pmos": ("pmos",   False, True),
    "hv_pmos": ("pmosHV", True,  True),
}


class Mos:
    """A PCell with a gate bar above and drain and source bars of Metal2 below."""

    def __init__(self, name, kind, w, l, ng, drain, gate, source, bar=0.4, wide=False):
        self.name = name
        self.w, self.l, self.ng = w, l, ng
        self.drain, self.gate, self.source = drain, gate, source
        self.bar = bar
        cell_name, self.hv, self.pmos = KINDS[kind]
        self.cell = pcell(cell_name, w=f"{w}u", l=f"{l}u", ng=ng)
        activ = region(self.cell, "Activ").bbox()
        scale = layout.dbu
        self.strips = sorted([p.bbox() for p in region(self.cell, "Metal1").each()],
                             key=lambda b: b.left)
        self.fingers = sorted([p.bbox() for p in region(self.cell, "GatPoly").each()],
                              key=lambda b: b.left)
        if len(self.strips) != ng + 1 or len(self.fingers) != ng:
            fail(f"{name}: {len(self.fingers)} fingers and {len(self.strips)} strips for ng={ng}")
        self.x0 = activ.left * scale
        self.x1 = activ.right * scale
        self.top = max(b.top for b in self.strips) * scale
        self.wide = wide
        self.widths = [stub_width(gate, wide), stub_width(drain, wide), stub_width(source, wide)]
        need = sum(self.widths) + 4 * STUB_SPACE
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

        # The gate of a decoupling device carries the whole charge of the
        # carry edge, so its bar gets a Via1 over every finger.
        if self.wide and self.gate in WIDE_NETS:
            for finger in self.fingers:
                centre = x + (finger.left + finger.right) * scale / 2
                middle = bar0 + bar_height / 2
                rect("Via1", centre - V1_a / 2, middle - V1_a / 2, centre + V1_a / 2,
                     middle + V1_a / 2)

        # drain bar above the source bar
        a_top = y - 0.6
        a_bottom = a_top - self.bar
        b_top = a_bottom - 0.5
        b_bottom = b_top - self.bar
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
        gate_x = left + STUB_SPACE + self.widths[0] / 2
        drain_x = gate_x + self.widths[0] / 2 + STUB_SPACE + self.widths[1] / 2
        source_x = drain_x + self.widths[1] / 2 + STUB_SPACE + self.widths[2] / 2
        middle = bar0 + bar_height / 2
        if not (self.wide and self.gate in WIDE_NETS):
            rect("Via1", gate_x - V1_a / 2, middle - V1_a / 2, gate_x + V1_a / 2,
                 middle + V1_a / 2)
        stubs.append((CHANNEL, self.gate, gate_x, middle, self.widths[0], bar_height - 0.06))
        stubs.append((CHANNEL, self.drain, drain_x, (a_top + a_bottom) / 2, self.widths[1],
                      self.bar))
        stubs.append((CHANNEL, self.source, source_x, (b_top + b_bottom) / 2, self.widths[2],
                      self.bar))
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

    def __init__(self, members, well=False):
        self.members = members
        self.well = well
        self.kind = "ntap1" if well else "ptap1"
        self.net = "VDD" if well else "VSS"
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
# Netlist
# ------------------------------------------------------------------------------
# One wide thick-oxide header of 24 fingers, with bars of 1 um for the carry
# current.
HEADER = Group([
    Mos("MH", "hv_pmos", 120, 0.45, 24, "VTEST", "test_b", "VDD", bar=1.0, wide=True),
], well=True)

# VTEST decoupling, thin-oxide NMOS with gate on VTEST
DECOUPLING = [
    Group([
        Mos("MC1", "lv_nmos", 128, 4, 8, "VSS", "VTEST", "VSS", wide=True),
        Mos("MC2", "lv_nmos", 128, 4, 8, "VSS", "VTEST", "VSS", wide=True),
    ]),
    Group([
        Mos("MC3", "lv_nmos", 128, 4, 8, "VSS", "VTEST", "VSS", wide=True),
        Mos("MC4", "lv_nmos", 128, 4, 8, "VSS", "VTEST", "VSS", wide=True),
    ]),
]


def select_bit(bit):
    """One bit's NAND-NAND multiplexer: TEST ? SEARCH : FUSE."""
    search, fuse, trim = f"SEARCH{bit}", f"FUSE{bit}", f"TRIM{bit}"
    search_b, search_mid = f"search{bit}_b", f"search{bit}_mid"
    fuse_b, fuse_mid, out_mid = f"fuse{bit}_b", f"fuse{bit}_mid", f"out{bit}_mid"
    pmos = [
        Mos(f"MP{bit}a", "lv_pmos", 0.4, 0.13, 1, search_b, "TEST", "VDD"),
        Mos(f"MP{bit}b", "lv_pmos", 0.4, 0.13, 1, search_b, search, "VDD"),
        Mos(f"MP{bit}c", "lv_pmos", 0.4, 0.13, 1, fuse_b, "test_b", "VDD"),
        Mos(f"MP{bit}d", "lv_pmos", 0.4, 0.13, 1, fuse_b, fuse, "VDD"),
        Mos(f"MP{bit}e", "lv_pmos", 0.4, 0.13, 1, trim, search_b, "VDD"),
        Mos(f"MP{bit}f", "lv_pmos", 0.4, 0.13, 1, trim, fuse_b, "VDD"),
    ]
    nmos = [
        Mos(f"MN{bit}a", "lv_nmos", 0.3, 0.13, 1, search_b, search, search_mid),
        Mos(f"MN{bit}b", "lv_nmos", 0.3, 0.13, 1, search_mid, "TEST", "VSS"),
        Mos(f"MN{bit}c", "lv_nmos", 0.3, 0.13, 1, fuse_b, fuse, fuse_mid),
        Mos(f"MN{bit}d", "lv_nmos", 0.3, 0.13, 1, fuse_mid, "test_b", "VSS"),
        Mos(f"MN{bit}e", "lv_nmos", 0.3, 0.13, 1, trim, search_b, out_mid),
        Mos(f"MN{bit}f", "lv_nmos", 0.3, 0.13, 1, out_mid, fuse_b, "VSS"),
    ]
    return pmos, nmos


BITS = [select_bit(bit) for bit in range(5)]

# The test inverter joins bit 4's row.
INVERTER_P = Mos("MP5", "lv_pmos", 0.8, 0.13, 1, "test_b", "TEST", "VDD")
INVERTER_N = Mos("MN5", "lv_nmos", 0.4, 0.13, 1, "test_b", "TEST", "VSS")


def bit_groups(bit):
    pmos, nmos = BITS[bit]
    if bit == 4:
        pmos, nmos = [INVERTER_P] + pmos, [INVERTER_N] + nmos
    return [(f"bit {bit} PMOS", Group(pmos, well=True)), (f"bit {bit} NMOS", Group(nmos))]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The header and half the decoupling take the lowest row, the other half
# shares the next row with bit 4 and the test inverter, and bits 0 to 3 take
# the rows above, two bits a row. Each row sits above a channel of Metal4
# tracks of its own, and nets that reach more than one channel are joined by
# vertical Metal5 links in a strip at the left.
ROWS = [
    [("header", HEADER), ("decoupling MC1, MC2", DECOUPLING[0])],
    [("decoupling MC3, MC4", DECOUPLING[1])] + bit_groups(4),
    bit_groups(0) + bit_groups(1),
    bit_groups(2) + bit_groups(3),
]
PORTS = ["VDD", "VSS", "TEST", "VTEST"] + [f"{name}{bit}" for name in ("FUSE", "SEARCH", "TRIM")
                                           for bit in range(5)]
ORDER = ["VTEST", "VSS", "VDD", "TEST", "test_b"]


def row_nets(row):
    found = []
    for _, group in row:
        found += group.nets()
    return found


def sorted_nets(found):
    unique = list(dict.fromkeys(found))
    return sorted(unique, key=lambda net: (ORDER.index(net) if net in ORDER else len(ORDER),
                                           unique.index(net)))


def channel(found, y_top):
    """Tracks of one channel from y_top down: net to [width, y, landings]."""
    tracks = {}
    y = y_top
    for net in sorted_nets(found):
        width = TRACK_WIDE if net in WIDE_NETS else TRACK
        tracks[net] = [width, y - width / 2, []]
        y -= width + TRACK_SPACE
    return tracks


def channel_height(found):
    tracks = channel(found, 0.0)
    return -min(y - width / 2 for width, y, _ in tracks.values())


channel_nets = [row_nets(row) for row in ROWS]
links = [net for net in sorted_nets(sum(channel_nets, []))
         if sum(net in found for found in channel_nets) > 1]

link_x = {}
x = 0.0
for net in links:
    width = TRACK_WIDE if net in WIDE_NETS else TRACK
    link_x[net] = (x + width / 2, width)
    x += width + LINK_SPACE
spans = [("links", 0.0, x - LINK_SPACE, 0.0)]
rows_x = x + GAP_GROUP

tracks = []
row_top = 0.0
for index, row in enumerate(ROWS):
    CHANNEL = index
    height = channel_height(channel_nets[index])
    y = 0.0 if index == 0 else row_top + 1.0 + height + 2.0 + 1.9
    x = rows_x
    low = high = y
    for name, group in row:
        low = min(low, group.draw(x, y))
        high = max(high, group.top)
        spans.append((name, x, x + group.width, y))
        x += group.width + GAP_GROUP + NW_c1
    tracks.append(channel(channel_nets[index], low - 2.0))
    row_top = high


# ------------------------------------------------------------------------------
# Stubs, tracks and links
# ------------------------------------------------------------------------------
for index, net, x, y_from, width, height in stubs:
    width_track, y_track, xs = tracks[index][net]
    land = min(width_track, 2.0)
    rect("Metal3", x - width / 2, y_track - land / 2 - 0.1, x + width / 2, y_from + height / 2)
    cut("Via2", x, y_from, width, height)
    cut("Via3", x, y_track, width, land)
    xs.extend([x - width / 2, x + width / 2])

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
# Each port on its track in the lowest channel that holds it, at the track's
# right end, clear of the links.
for net in PORTS:
    width, y, xs = next(found[net] for found in tracks if net in found)
    x = max(xs) + 0.4
    height = min(width, 1.0)
    rect("Metal4.pin", x - 0.4, y - height / 2, x + 0.4, y + height / 2)
    top.shapes(LAYER["Metal4.pin"]).insert(pya.DText(net, x, y))

for name, start, stop, base in spans:
    print(f"{name}: x {start:.1f} to {stop:.1f} um, row base {base:.1f} um")
for index, found in enumerate(tracks):
    bottom = min(y - width / 2 for width, y, _ in found.values())
    top_edge = max(y + width / 2 for width, y, _ in found.values())
    print(f"channel {index}: {len(found)} tracks, y {bottom:.1f} to {top_edge:.1f} um")
print(f"links: {len(links)}")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox()}")
