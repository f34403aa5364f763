# ------------------------------------------------------------------------------
# divider.py: drawn toggle divider from the kit's PCells
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/divider.py (KLAYOUT_PATH set to the kit's
# klayout folder). The GDS goes to $LAYOUT_GDS or build/gds/divider.gds.

import json
import os
import sys
import pya

OUT = os.environ.get("LAYOUT_GDS", "build/gds/divider.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("divider")

LAYERS = {
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
    "Metal4.text": (50, 25),
    "NWell":       (31, 0),
    "Activ":       (1, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout drops the message and the status of SystemExit, so a failed check
# prints its reason and leaves through os._exit.
def fail(message):
    print(f"divider.py: {message}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


# ------------------------------------------------------------------------------
# Rules of the kit
# ------------------------------------------------------------------------------
TECH = os.path.join(os.environ["KLAYOUT_PATH"], "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
with open(TECH) as handle:
    RULES = json.load(handle)["techParams"]

Cnt_a  = RULES["Cnt_a"]     # contact size
M1_b   = RULES["M1_b"]      # Metal1 space
V1_a   = RULES["V1_a"]      # Via1 size
V1_b   = RULES["V1_b"]      # Via1 space
V1_b1  = RULES["V1_b1"]     # Via1 space in an array
Vn_a   = RULES["Vn_a"]      # Via2 to Via4 size
Vn_b1  = RULES["Vn_b1"]     # Via2 to Via4 space in an array
Vn_c1  = RULES["Vn_c1"]     # metal enclosure of a via on two sides
Mn_b   = RULES["Mn_b"]      # Metal2 to Metal5 space
NW_c1  = RULES["NW_c1"]     # NWell enclosure of P+ Activ in thick oxide

# ------------------------------------------------------------------------------
# Placement values
# ------------------------------------------------------------------------------
STUB        = 0.29          # Metal3 stub, one via wide with its enclosure
SLOT        = 0.6           # stub pitch in a column, PMOS and NMOS alternating
SLOT_MARGIN = 0.45          # column edge to the first stub's centre
COLUMN_GAP  = 0.6
RAIL_Y      = 4.0           # tie strip above the device base, in a row's own frame
RAIL_HEIGHT = 1.0
TRACK       = 0.4
TRACK_SPACE = 0.5
CHANNEL_GAP = 2.0           # lowest bar of a row to the nearest track
if SLOT - STUB < Mn_b or TRACK_SPACE < Mn_b or COLUMN_GAP < Mn_b:
    fail("a spacing value is under rule Mn_b")


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
# The NMOS row is drawn in a frame mirrored about its base, so its bars face up
# into the channel and its tie strip lies below it.
frame = pya.DTrans()


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LAYER[layer]).insert(frame * box)


def place(cell, x, y):
    trans = frame * pya.DTrans(pya.DVector(float(x), float(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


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
        fail(f"PCell {name} not created with {params}")
    return cell


def region(cell, layer):
    return pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged()


stubs = []   # (net, x, y of the bar in the top frame)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
class Mos:
    """A PCell with a gate bar above it and drain and source bars of Metal2
    below it, each bar only as long as its via and its stub need. A source
    on the row's supply goes up to the tie strip through a Metal3 strap, and
    every other terminal down to the channel through a stub."""

    def __init__(self, name, kind, w, drain, gate, source):
        self.name = name
        self.drain, self.gate, self.source = drain, gate, source
        self.cell = pcell(kind, w=f"{w}u", l="0.13u", ng=1)
        activ = region(self.cell, "Activ").bbox()
        scale = layout.dbu
        self.strips = sorted([p.bbox() for p in region(self.cell, "Metal1").each()],
                             key=lambda b: b.left)
        self.finger = region(self.cell, "GatPoly").bbox()
        if len(self.strips) != 2:
            fail(f"{name}: expected two contact strips")
        self.width = (activ.right - activ.left) * scale
        self.top = max(b.top for b in self.strips) * scale

    def draw(self, x, y, slots, supply):
        scale = layout.dbu
        place(self.cell, x, y)

        # gate bar
        bar0 = y + self.top + 0.30
        fx1, fx2 = x + self.finger.left * scale, x + self.finger.right * scale
        centre = (fx1 + fx2) / 2
        rect("GatPoly", fx1, y + self.finger.top * scale - 0.01, fx2, bar0 + 0.36)
        rect("GatPoly", centre - 0.16, bar0, centre + 0.16, bar0 + 0.36)
        rect("Cont", centre - Cnt_a / 2, bar0 + 0.10, centre + Cnt_a / 2, bar0 + 0.10 + Cnt_a)
        gate_x, drain_x, source_x = slots
        rect("Metal1", min(centre, gate_x) - 0.15, bar0 + 0.05, max(centre, gate_x) + 0.15, bar0 + 0.31)
        rect("Metal2", gate_x - 0.25, bar0 + 0.03, gate_x + 0.25, bar0 + 0.33)
        if bar0 + 0.36 + M1_b > y + RAIL_Y:
            fail(f"{self.name}: gate bar reaches the tie strip")

        # drain bar above the source bar
        a_top = y - 0.6
        a_bottom = a_top - 0.4
        b_top = a_bottom - 0.5
        b_bottom = b_top - 0.4
        for index, strip in enumerate(self.strips):
            sx1, sx2 = x + strip.left * scale, x + strip.right * scale
            middle = (sx1 + sx2) / 2
            low, high = (a_bottom, a_top) if index else (b_bottom, b_top)
            end = drain_x if index else source_x
            rect("Metal2", min(middle, end) - 0.25, low, max(middle, end) + 0.25, high)
            rect("Metal1", sx1, low - 0.05, sx2, y + 0.1)
            rect("Metal1", middle - 0.105, low - 0.05, middle + 0.105, high + 0.05)
            via_array("Via1", middle - 0.105, low, middle + 0.105, high, V1_a, V1_b, 0.0)

        # stubs and the supply strap
        rect("Via1", gate_x - V1_a / 2, bar0 + 0.085, gate_x + V1_a / 2, bar0 + 0.085 + V1_a)
        ends = [(self.gate, gate_x, bar0 + 0.18), (self.drain, drain_x, (a_top + a_bottom) / 2)]
        source_y = (b_top + b_bottom) / 2
        if self.source == supply:
            rail = y + RAIL_Y + RAIL_HEIGHT / 2
            rect("Metal3", source_x - STUB / 2, source_y - 0.2, source_x + STUB / 2, rail + 0.2)
            cut("Via2", source_x, source_y, STUB, 0.4)
            cut("Via2", source_x, rail, STUB, 0.4)
        else:
            ends.append((self.source, source_x, source_y))
        for net, stub_x, stub_y in ends:
            cut("Via2", stub_x, stub_y, STUB, 0.4 if net != self.gate else 0.30)
            stubs.append((net, stub_x, (frame * pya.DPoint(stub_x, stub_y)).y))
        return b_bottom


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Each column holds one PMOS above one NMOS, in the order of the signal path.
# Widths are those of xschem/divider.sch.
COLUMNS = [
    (Mos("MP1",  "pmos", 0.6, "rst", "EN", "VDD"),
     Mos("MN1",  "nmos", 0.3, "rst", "EN", "VSS")),
    (Mos("MP2",  "pmos", 0.6, "clkb", "CLK", "VDD"),
     Mos("MN2",  "nmos", 0.3, "clkb", "CLK", "VSS")),
    (Mos("MP3",  "pmos", 1.2, "clki", "clkb", "VDD"),
     Mos("MN3",  "nmos", 0.6, "clki", "clkb", "VSS")),
    (Mos("MP4",  "pmos", 0.6, "master", "clki", "qi"),
     Mos("MN4",  "nmos", 0.3, "qi", "clkb", "master")),
    (Mos("MP5",  "pmos", 1.2, "nor_mid", "master", "VDD"),
     Mos("MN5",  "nmos", 0.3, "master_b", "master", "VSS")),
    (Mos("MP6",  "pmos", 1.2, "master_b", "rst", "nor_mid"),
     Mos("MN6",  "nmos", 0.3, "master_b", "rst", "VSS")),
    (Mos("MP7",  "pmos", 0.3, "master_fb", "master_b", "VDD"),
     Mos("MN7",  "nmos", 0.15, "master_fb", "master_b", "VSS")),
    (Mos("MP8",  "pmos", 0.3, "master", "clkb", "master_fb"),
     Mos("MN8",  "nmos", 0.15, "master_fb", "clki", "master")),
    (Mos("MP9",  "pmos", 0.6, "slave", "clkb", "master_b"),
     Mos("MN9",  "nmos", 0.3, "master_b", "clki", "slave")),
    (Mos("MP10", "pmos", 0.6, "qbi", "slave", "VDD"),
     Mos("MN10", "nmos", 0.6, "qbi", "slave", "nand_mid")),
    (Mos("MP11", "pmos", 0.6, "qbi", "EN", "VDD"),
     Mos("MN11", "nmos", 0.6, "nand_mid", "EN", "VSS")),
    (Mos("MP12", "pmos", 0.6, "qi", "qbi", "VDD"),
     Mos("MN12", "nmos", 0.3, "qi", "qbi", "VSS")),
    (Mos("MP13", "pmos", 0.3, "slave", "clki", "qi"),
     Mos("MN13", "nmos", 0.15, "qi", "clkb", "slave")),
    (Mos("MP14", "pmos", 1.0, "Q", "qbi", "VDD"),
     Mos("MN14", "nmos", 0.5, "Q", "qbi", "VSS")),
    (Mos("MP15", "pmos", 1.0, "QB", "qi", "VDD"),
     Mos("MN15", "nmos", 0.5, "QB", "qi", "VSS")),
]

# Tracks of the channel from the PMOS row down, roughly in the order of the
# signal path. Bars that span the whole column and wider track spacing were
# tried and gave more wiring capacitance, not less.
TRACKS = ["EN", "rst", "clkb", "nor_mid", "clki", "master_fb", "master", "master_b",
          "slave", "nand_mid", "qbi", "qi", "QB", "Q", "CLK"]
PORTS = ["EN", "CLK", "Q", "QB"]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def draw_row(devices, supply, tie, base, mirrored, offset):
    """One row of devices at base, its tie strip and rail, and the far edge of
    its bars. The row's stubs take every other slot, from slot offset."""
    global frame
    frame = pya.DTrans(pya.DTrans.M0, pya.DVector(0, 2 * base)) if mirrored else pya.DTrans()
    lowest = base
    x = 0.0
    for device in devices:
        left, right = x, x + COLUMN_WIDTH
        slots = [left + SLOT_MARGIN + (2 * k + offset) * SLOT for k in range(3)]
        origin = (left + right) / 2 - device.width / 2
        lowest = min(lowest, device.draw(origin, base, slots, supply))
        x = right + COLUMN_GAP
    width = x - COLUMN_GAP

    strip = pcell(tie, w=f"{width:.2f}u", l=f"{RAIL_HEIGHT}u")
    place(strip, 0.0, base + RAIL_Y)
    rect("Metal2", 0.0, base + RAIL_Y + 0.1, width, base + RAIL_Y + RAIL_HEIGHT - 0.1)
    via_array("Via1", 0.2, base + RAIL_Y + 0.1, width - 0.2, base + RAIL_Y + RAIL_HEIGHT - 0.1,
              V1_a, V1_b1, 0.2)
    rect("Metal2.pin", 0.0, base + RAIL_Y + 0.1, 1.0, base + RAIL_Y + RAIL_HEIGHT - 0.1)
    label = frame * pya.DPoint(0.5, base + RAIL_Y + RAIL_HEIGHT / 2)
    top.shapes(LAYER["Metal2.pin"]).insert(pya.DText(supply, label.x, label.y))
    if tie == "ntap1":
        rect("NWell", -NW_c1, lowest - 0.7, width + NW_c1, base + RAIL_Y + RAIL_HEIGHT + 0.3)
    frame = pya.DTrans()
    return width, (2 * base - lowest) if mirrored else lowest


PMOS = [column[0] for column in COLUMNS]
NMOS = [column[1] for column in COLUMNS]
COLUMN_WIDTH = SLOT_MARGIN * 2 + 5 * SLOT
if max(device.width for device in PMOS + NMOS) + 0.6 > COLUMN_WIDTH:
    fail("a device is wider than its column")

# The NMOS row's base is at 0, its bars face up in its mirrored frame. The
# channel lies above them, then the PMOS row.
width, nmos_top = draw_row(NMOS, "VSS", "ptap1", 0.0, True, 1)
channel_top = nmos_top + CHANNEL_GAP + len(TRACKS) * (TRACK + TRACK_SPACE) - TRACK_SPACE
pmos_base = channel_top + CHANNEL_GAP + 1.9
_, pmos_low = draw_row(PMOS, "VDD", "ntap1", pmos_base, False, 0)
if abs(pmos_low - (pmos_base - 1.9)) > 1e-6:
    fail("PMOS bars are not where the channel expects them")


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
tracks = {}
y = channel_top - TRACK / 2
for net in TRACKS:
    tracks[net] = [y, []]
    y -= TRACK + TRACK_SPACE
for net, _, _ in stubs:
    if net not in tracks:
        fail(f"net {net} has no track")

for net, x, y_bar in stubs:
    y_track, xs = tracks[net]
    rect("Metal3", x - STUB / 2, min(y_bar, y_track) - 0.2, x + STUB / 2, max(y_bar, y_track) + 0.2)
    cut("Via3", x, y_track, STUB, TRACK)
    xs.append(x)

for net, (y, xs) in tracks.items():
    if len(xs) < 2:
        fail(f"net {net} has one landing only")
    rect("Metal4", min(xs) - 1.0, y - TRACK / 2, max(xs) + 1.0, y + TRACK / 2)


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
for net in PORTS:
    y, xs = tracks[net]
    x = min(xs) - 0.6
    rect("Metal4.pin", x - 0.4, y - TRACK / 2, x + 0.4, y + TRACK / 2)
    top.shapes(LAYER["Metal4.pin"]).insert(pya.DText(net, x, y))

box = top.dbbox()
print(f"columns: {len(COLUMNS)}, {COLUMN_WIDTH:.2f} um wide at a {COLUMN_WIDTH + COLUMN_GAP:.2f} um pitch")
print(f"NMOS row base 0.0 um, channel {nmos_top + CHANNEL_GAP:.2f} to {channel_top:.2f} um, "
      f"PMOS row base {pmos_base:.2f} um")
print(f"size {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height() / 1e6:.5f} mm2")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {box}")
