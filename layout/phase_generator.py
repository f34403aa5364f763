# ------------------------------------------------------------------------------
# phase_generator.py: drawn phase generator from the kit's PCells
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/phase_generator.py (KLAYOUT_PATH set to the
# kit's klayout folder). The GDS goes to $LAYOUT_GDS or build/gds/phase_generator.gds.

import json
import os
import sys
import pya

OUT = os.environ.get("LAYOUT_GDS", "build/gds/phase_generator.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("phase_generator")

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
    "NWell":       (31, 0),
    "Activ":       (1, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout drops the message and the status of SystemExit, so a failed check
# prints its reason and leaves through os._exit.
def fail(message):
    print(f"phase_generator.py: {message}", file=sys.stderr)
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
TRACK_END   = 0.3           # track beyond its outermost landing
PIN         = 0.8           # port pin at the block's edge
CHANNEL_GAP = 2.0           # lowest bar of a row to the nearest track
if SLOT - STUB < Mn_b or TRACK_SPACE < Mn_b or COLUMN_GAP < Mn_b:
    fail("a spacing value is under rule Mn_b")
if TRACK_END < STUB / 2 + Vn_c1:
    fail("a track end does not enclose its via")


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

    def __init__(self, name, kind, w, drain, gate, source, length=0.13):
        self.name = name
        self.drain, self.gate, self.source = drain, gate, source
        self.cell = pcell(kind, w=f"{w}u", l=f"{length}u", ng=1)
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
# Each column holds one PMOS above one NMOS. Sizes are those of
# xschem/phase_generator.sch.
GUARD = 1.3


def phase(n, clock, other):
    """The thirteen columns of one phase, NOR to window driver."""
    x, late, nor_a, nor_b = f"x{n}", f"x{n}_late", f"nor{n}_a", f"nor{n}_b"
    delay_a, delay_b, y = f"delay{n}_a", f"delay{n}_b", f"y{n}"
    or_mid, plate_b, window_b, and_mid = f"or{n}_mid", f"plate{n}_b", f"window{n}_b", f"and{n}_mid"
    return [
        (Mos(f"MP{n}a", "pmos", 1.2, nor_a, clock, "VDD"),
         Mos(f"MN{n}a", "nmos", 0.3, x, clock, "VSS")),
        (Mos(f"MP{n}b", "pmos", 1.2, nor_b, other, nor_a),
         Mos(f"MN{n}b", "nmos", 0.3, x, other, "VSS")),
        (Mos(f"MP{n}c", "pmos", 1.2, x, "armb", nor_b),
         Mos(f"MN{n}c", "nmos", 0.3, x, "armb", "VSS")),
        (Mos(f"MP{n}d", "pmos", 0.3, delay_a, x, "VDD", GUARD),
         Mos(f"MN{n}d", "nmos", 0.15, delay_a, x, "VSS", GUARD)),
        (Mos(f"MP{n}e", "pmos", 0.3, late, delay_a, "VDD", GUARD),
         Mos(f"MN{n}e", "nmos", 0.15, late, delay_a, "VSS", GUARD)),
        (Mos(f"MP{n}f", "pmos", 0.3, delay_b, late, "VDD", GUARD),
         Mos(f"MN{n}f", "nmos", 0.15, delay_b, late, "VSS", GUARD)),
        (Mos(f"MP{n}g", "pmos", 0.3, y, delay_b, "VDD", GUARD),
         Mos(f"MN{n}g", "nmos", 0.15, y, delay_b, "VSS", GUARD)),
        (Mos(f"MP{n}h", "pmos", 0.8, or_mid, x, "VDD"),
         Mos(f"MN{n}h", "nmos", 0.3, plate_b, x, "VSS")),
        (Mos(f"MP{n}i", "pmos", 0.8, plate_b, late, or_mid),
         Mos(f"MN{n}i", "nmos", 0.3, plate_b, late, "VSS")),
        (Mos(f"MP{n}j", "pmos", 2, f"P{n}", plate_b, "VDD"),
         Mos(f"MN{n}j", "nmos", 1, f"P{n}", plate_b, "VSS")),
        (Mos(f"MP{n}k", "pmos", 0.4, window_b, x, "VDD"),
         Mos(f"MN{n}k", "nmos", 0.6, window_b, x, and_mid)),
        (Mos(f"MP{n}l", "pmos", 0.4, window_b, late, "VDD"),
         Mos(f"MN{n}l", "nmos", 0.6, and_mid, late, "VSS")),
        (Mos(f"MP{n}m", "pmos", 2, f"S{n}", window_b, "VDD"),
         Mos(f"MN{n}m", "nmos", 1, f"S{n}", window_b, "VSS")),
    ]


# enable inverter and arming latch, then phase 1 and phase 2
COLUMNS = [
    (Mos("MP0",  "pmos", 0.6, "enb", "EN", "VDD"),
     Mos("MN0",  "nmos", 0.3, "enb", "EN", "VSS")),
    (Mos("MPA5", "pmos", 0.8, "clear_mid", "enb", "VDD"),
     Mos("MNA5", "nmos", 0.3, "arm", "enb", "VSS")),
    (Mos("MPA6", "pmos", 0.8, "arm", "armb", "clear_mid"),
     Mos("MNA6", "nmos", 0.3, "arm", "armb", "VSS")),
    (Mos("MPA4", "pmos", 0.8, "armb", "arm", "set_mid"),
     Mos("MNA4", "nmos", 0.3, "armb", "arm", "VSS")),
    (Mos("MPA3", "pmos", 0.8, "set_mid", "q_buf", "VDD"),
     Mos("MNA3", "nmos", 0.3, "armb", "q_buf", "VSS")),
    (Mos("MPA2", "pmos", 0.6, "q_buf", "q_buf_b", "VDD"),
     Mos("MNA2", "nmos", 0.3, "q_buf", "q_buf_b", "VSS")),
    (Mos("MPA1", "pmos", 0.6, "q_buf_b", "Q", "VDD"),
     Mos("MNA1", "nmos", 0.3, "q_buf_b", "Q", "VSS")),
] + phase(1, "QB", "y2") + phase(2, "Q", "y1")

# Channel rows from the PMOS row down. Nets in separate stretches of the row
# share a channel row, which is checked below. The inputs run to the left edge
# and the outputs to the right edge, where the neighbouring blocks reach them.
CHANNEL = [
    ["EN", "nor1_a", "nor2_a", "P2"],
    ["arm", "nor1_b", "nor2_b", "S2"],
    ["set_mid", "delay1_a", "P1"],
    ["q_buf", "delay1_b", "S1"],
    ["enb", "x1", "x2"],
    ["armb"],
    ["Q"],
    ["y2"],
    ["y1"],
    ["QB", "or1_mid", "or2_mid"],
    ["clear_mid", "x1_late", "x2_late"],
    ["q_buf_b", "plate1_b", "delay2_a"],
    ["window1_b", "delay2_b", "window2_b"],
    ["and1_mid", "plate2_b", "and2_mid"],
]
INPUTS = ["EN", "Q", "QB"]
OUTPUTS = ["P1", "P2", "S1", "S2"]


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
channel_top = nmos_top + CHANNEL_GAP + len(CHANNEL) * (TRACK + TRACK_SPACE) - TRACK_SPACE
pmos_base = channel_top + CHANNEL_GAP + 1.9
_, pmos_low = draw_row(PMOS, "VDD", "ntap1", pmos_base, False, 0)
if abs(pmos_low - (pmos_base - 1.9)) > 1e-6:
    fail("PMOS bars are not where the channel expects them")


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
landings = {}
for net, x, _ in stubs:
    landings.setdefault(net, []).append(x)

track_y = {}
segments = {}
y = channel_top - TRACK / 2
for row in CHANNEL:
    spans = []
    for net in row:
        if net in track_y:
            fail(f"net {net} has two channel rows")
        xs = landings.get(net, [])
        if len(xs) + (net in INPUTS + OUTPUTS) < 2:
            fail(f"net {net} has one landing only")
        x1 = 0.0 if net in INPUTS else min(xs) - TRACK_END
        x2 = width if net in OUTPUTS else max(xs) + TRACK_END
        spans.append((x1, x2, net))
        track_y[net] = y
        segments[net] = (x1, x2)
    spans.sort()
    for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
        if start - end < Mn_b:
            fail(f"nets {first} and {second} meet in their channel row")
    y -= TRACK + TRACK_SPACE
for net in landings:
    if net not in track_y:
        fail(f"net {net} has no channel row")

for net, x, y_bar in stubs:
    y_track = track_y[net]
    rect("Metal3", x - STUB / 2, min(y_bar, y_track) - 0.2, x + STUB / 2, max(y_bar, y_track) + 0.2)
    cut("Via3", x, y_track, STUB, TRACK)

for net, (x1, x2) in segments.items():
    y = track_y[net]
    rect("Metal4", x1, y - TRACK / 2, x2, y + TRACK / 2)


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
for net in INPUTS + OUTPUTS:
    y = track_y[net]
    x = PIN / 2 if net in INPUTS else width - PIN / 2
    rect("Metal4.pin", x - PIN / 2, y - TRACK / 2, x + PIN / 2, y + TRACK / 2)
    top.shapes(LAYER["Metal4.pin"]).insert(pya.DText(net, x, y))

box = top.dbbox()
print(f"columns: {len(COLUMNS)}, {COLUMN_WIDTH:.2f} um wide at a {COLUMN_WIDTH + COLUMN_GAP:.2f} um pitch")
print(f"NMOS row base 0.0 um, channel {nmos_top + CHANNEL_GAP:.2f} to {channel_top:.2f} um, "
      f"PMOS row base {pmos_base:.2f} um")
print(f"size {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height() / 1e6:.5f} mm2")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {box}")
