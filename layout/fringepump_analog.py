# ------------------------------------------------------------------------------
# fringepump_analog.py: drawn blocks, reservoir and wiring of the analog top
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/fringepump_analog.py (KLAYOUT_PATH set to the
# kit's klayout folder) after the blocks' GDS exist in build/gds. The GDS goes
# to $LAYOUT_GDS or build/gds/fringepump_analog.gds.

import json
import os
import sys
import pya

OUT = os.environ.get("LAYOUT_GDS", "build/gds/fringepump_analog.gds")
BLOCK_DIR = os.path.dirname(OUT) or "."

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("fringepump_analog")

LAYERS = {
    "Metal2":        (10, 0),
    "Via2":          (29, 0),
    "Metal3":        (30, 0),
    "Via3":          (49, 0),
    "Metal4":        (50, 0),
    "Metal4.pin":    (50, 2),
    "Via4":          (66, 0),
    "Metal5":        (67, 0),
    "TopVia1":       (125, 0),
    "TopMetal1":     (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopVia2":       (133, 0),
    "TopMetal2":     (134, 0),
    "TopMetal2.pin": (134, 2),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout drops the message and the status of SystemExit, so a failed check
# prints its reason and leaves through os._exit.
def fail(message):
    print(f"fringepump_analog.py: {message}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


# ------------------------------------------------------------------------------
# Rules of the kit
# ------------------------------------------------------------------------------
TECH = os.path.join(os.environ["KLAYOUT_PATH"], "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
with open(TECH) as handle:
    RULES = json.load(handle)["techParams"]

Vn_a  = RULES["Vn_a"]      # Via2 to Via4 size
Vn_b1 = RULES["Vn_b1"]     # Via2 to Via4 space in an array
Vn_c1 = RULES["Vn_c1"]     # metal enclosure of Via2 to Via4
Mn_b  = RULES["Mn_b"]      # Metal2 to Metal5 space
Mn_f  = RULES["Mn_f"]      # Metal2 to Metal5 space beside wide metal
TV1_a = RULES["TV1_a"]     # TopVia1 size
TV1_b = RULES["TV1_b"]     # TopVia1 space
TV1_c = RULES["TV1_c"]     # Metal5 enclosure of TopVia1
TV1_d = RULES["TV1_d"]     # TopMetal1 enclosure of TopVia1
TM1_b = RULES["TM1_b"]     # TopMetal1 space
TV2_a = RULES["TV2_a"]     # TopVia2 size
TV2_b = RULES["TV2_b"]     # TopVia2 space
TV2_c = RULES["TV2_c"]     # TopMetal1 enclosure of TopVia2
TV2_d = RULES["TV2_d"]     # TopMetal2 enclosure of TopVia2
TM2_b = RULES["TM2_b"]     # TopMetal2 space
Mim_g = RULES["Mim_g"]     # largest MIM area of one device, um2

METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {   # via above each metal: name, size, space, lower and upper enclosure
    "Metal2":    ("Via2", Vn_a, Vn_b1, Vn_c1, Vn_c1),
    "Metal3":    ("Via3", Vn_a, Vn_b1, Vn_c1, Vn_c1),
    "Metal4":    ("Via4", Vn_a, Vn_b1, Vn_c1, Vn_c1),
    "Metal5":    ("TopVia1", TV1_a, TV1_b, TV1_c, TV1_d),
    "TopMetal1": ("TopVia2", TV2_a, TV2_b, TV2_c, TV2_d),
}
SPACE = {"Metal4": Mn_f, "Metal5": Mn_f, "TopMetal1": TM1_b, "TopMetal2": TM2_b}

# ------------------------------------------------------------------------------
# Floorplan values
# ------------------------------------------------------------------------------
GAP        = 10.0     # between neighbouring blocks
CHANNEL    = 25.0     # routing channel between the lower row and the core
CLEAR      = 6.0      # blocks to the inner ring
RING       = 8.0      # width of each ring
RING_GAP   = 3.0      # VDD ring to VSS ring
STRAP      = 4.0      # supply strap width
PAD        = 3.0      # via-stack pad
WIRE       = 0.5      # signal wire on Metal4 and Metal5
TRACK      = 1.5      # channel track pitch
VOUT_WIDTH = 10.0     # TopMetal1 from the core to the reservoir and the detector
UNIT       = 74.0     # reservoir cap_cmim side
PITCH      = UNIT + 1.2
UNITS      = 11
if UNIT * UNIT > Mim_g:
    fail("a reservoir unit is over rule MIM.g")

shapes = {}   # layer: [(net, box)] of the wiring drawn here, for the overlap check


def rect(layer, net, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LAYER[layer]).insert(box)
    shapes.setdefault(layer, []).append((net, box))
    return box


def via_array(via, box, size, space):
    pitch = size + space
    columns = int((box.width() + space) / pitch + 1e-6)
    rows = int((box.height() + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        fail(f"no room for {via} in {box}")
    x0 = box.center().x - (columns * pitch - space) / 2
    y0 = box.center().y - (rows * pitch - space) / 2
    for column in range(columns):
        for row in range(rows):
            x = round(x0 + column * pitch, 3)
            y = round(y0 + row * pitch, 3)
            top.shapes(LAYER[via]).insert(pya.DBox(x, y, x + size, y + size))


def connect(lower, lower_box, upper_box):
    """Vias between a box of one metal and a box of the metal above."""
    via, size, space, low, high = VIAS[lower]
    inner = lower_box.enlarged(-low, -low) & upper_box.enlarged(-high, -high)
    via_array(via, inner, size, space)


def stack(net, x, y, lower_box, lower, upper, width=PAD, height=PAD):
    """Pads from the metal above lower to upper at (x, y), with their vias.
    lower_box is the block's own shape that the stack lands on."""
    below = lower_box
    for layer in METALS[METALS.index(lower) + 1:METALS.index(upper) + 1]:
        pad = rect(layer, net, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        connect(METALS[METALS.index(layer) - 1], below, pad)
        below = pad
    return below


def path(layer, net, points, width=WIRE):
    """Orthogonal wire through the points, square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            fail(f"{net}: diagonal segment")
        rect(layer, net, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(layer, net, x, y, size=0.8):
    x, y = round(x, 2), round(y, 2)
    top.shapes(LAYER[layer + ".pin"]).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.shapes(LAYER[layer + ".pin"]).insert(pya.DText(net, x, y))


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
class Block:
    """A drawn block copied from its GDS, with its pin shapes found by label."""

    def __init__(self, name):
        source = pya.Layout()
        source.read(os.path.join(BLOCK_DIR, f"{name}.gds"))
        source_top = source.top_cell()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source_top)
        self.box = self.cell.dbbox()
        self.pins = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 2:
                continue
            metal = pya.Region(source_top.begin_shapes_rec(source.layer(info.layer, 0))).merged()
            for shape in source_top.shapes(index).each():
                if not shape.is_text():
                    continue
                point = shape.text_pos
                under = metal.interacting(pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                if under.count() != 1:
                    fail(f"{name}: pin {shape.text_string} lies on {under.count()} shapes")
                self.pins[shape.text_string] = (info.layer, under.bbox().to_dtype(source.dbu))
        self.obstacles = {}
        for layer in ("Metal5", "TopMetal1", "TopMetal2"):
            number = LAYERS[layer]
            region = pya.Region(source_top.begin_shapes_rec(source.layer(*number)))
            self.obstacles[layer] = region.merged()
        self.origin = None

    def place(self, left, bottom):
        """Places the block with its bounding box's lower left corner at (left, bottom)."""
        self.origin = pya.DVector(left - self.box.left, bottom - self.box.bottom)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.origin)))
        self.left, self.bottom = left, bottom
        self.right = left + self.box.width()
        self.top = bottom + self.box.height()

    def x(self, local):
        return local + self.origin.x

    def y(self, local):
        return local + self.origin.y

    def pin(self, name):
        """The pin's own track in the top's coordinates."""
        if name not in self.pins:
            fail(f"{self.cell.name}: no pin {name}")
        _, box = self.pins[name]
        return box.moved(self.origin)

    def pin_layer(self, name):
        return {10: "Metal2", 50: "Metal4"}[self.pins[name][0]]


core   = Block("pump_core")
osc    = Block("oscillator")
div    = Block("divider")
phase  = Block("phase_generator")
ready  = Block("ready_detector")
select = Block("trim_select")
BLOCKS = [core, osc, div, phase, ready, select]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The reservoir fills two columns at the left. The clock chain sits in the
# lower row with the phase generator nearest the core's switches, the core
# above the channel, and the detector and code select in a column at the right.
RESERVOIR_ROWS = 6
reservoir_width = 2 * PITCH
osc.place(reservoir_width + GAP, 0.0)
div.place(osc.right + GAP, 0.0)
phase.place(div.right + GAP, 0.0)
row_top = max(osc.top, div.top, phase.top)
core.place(reservoir_width + GAP, row_top + CHANNEL)
ready.place(core.right + GAP, core.bottom)
select.place(core.right + GAP, ready.top + GAP)
channel_top = core.bottom

inner = pya.DBox(0.0, 0.0, max(b.right for b in BLOCKS), max(b.top for b in BLOCKS))
inner = inner + pya.DBox(0.0, 0.0, reservoir_width, RESERVOIR_ROWS * PITCH)


# ------------------------------------------------------------------------------
# Reservoir
# ------------------------------------------------------------------------------
# Eleven units in two columns, top plates on VOUT and bottom plates on VSS.
# Neighbouring units share their Metal5 edge, and TopMetal1 bridges 20 um wide
# join the top plates across the gaps. The slot at the lower right stays empty.
unit_cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"})
if unit_cell is None:
    fail("cmim PCell not created")
slots = [(column, row) for row in range(RESERVOIR_ROWS) for column in range(2)]
slots.remove((1, 0))
slots = slots[:UNITS]
for column, row in slots:
    x = 0.6 + column * PITCH
    y = 0.6 + row * PITCH
    top.insert(pya.DCellInstArray(unit_cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    if column == 0 and (1, row) in slots:
        rect("TopMetal1", "VOUT", x + UNIT - 1.0, y + 27.0, x + PITCH + 1.0, y + 47.0)
    if (column, row + 1) in slots:
        rect("TopMetal1", "VOUT", x + 27.0, y + UNIT - 1.0, x + 47.0, y + PITCH + 1.0)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
# VDD is the inner ring on TopMetal1 and VSS the outer ring on TopMetal2, so a
# VSS strap passes over the VDD ring and a VDD strap climbs to TopMetal2 just
# inside it.
def ring(layer, net, offset):
    outer = inner.enlarged(offset + RING, offset + RING)
    hole = inner.enlarged(offset, offset)
    rect(layer, net, outer.left, outer.bottom, outer.right, hole.bottom)
    rect(layer, net, outer.left, hole.top, outer.right, outer.top)
    rect(layer, net, outer.left, hole.bottom, hole.left, hole.top)
    rect(layer, net, hole.right, hole.bottom, outer.right, hole.top)
    return outer, hole


vdd_outer, vdd_hole = ring("TopMetal1", "VDD", CLEAR)
vss_outer, vss_hole = ring("TopMetal2", "VSS", CLEAR + RING + RING_GAP)
label("TopMetal1", "VDD", vdd_outer.left + RING / 2, inner.center().y)
label("TopMetal2", "VSS", vss_outer.left + RING / 2, inner.center().y)

# Reservoir bottom plates: Metal5 under the VDD ring to stacks under the VSS ring
for row in range(RESERVOIR_ROWS):
    y = row * PITCH + PITCH / 2
    rect("Metal5", "VSS", vss_outer.left + 1.0, y - 10.0, 1.0, y + 10.0)
    pad = rect("TopMetal1", "VSS", vss_outer.left + 1.0, y - 10.0, vss_hole.left - 1.0, y + 10.0)
    connect("Metal5", pad, pad)
    connect("TopMetal1", pad, pad)


# ------------------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------------------
# Each block gets one strap a supply from the nearest side of the rings,
# except the core, which gets two at each end of its supply tracks. A strap
# lands on the block's own supply track through a stack of vias.
def strap(net, block, pin, x, y, side):
    track = block.pin(pin)
    lower = block.pin_layer(pin)
    if lower == "Metal2":
        # A logic row's rail is extended past the block's edge to its stack.
        rect("Metal2", net, min(x - PAD / 2, track.left), track.bottom, max(x + PAD / 2, track.right), track.top)
        track = pya.DBox(x - PAD / 2, track.bottom, x + PAD / 2, track.top)
    stack(net, x, y, track, lower, "TopMetal2")
    half = STRAP / 2
    if net == "VDD":
        reach = {"bottom": vdd_outer.bottom, "top": vdd_outer.top, "right": vdd_outer.right}[side]
        end = {"bottom": vdd_hole.bottom, "top": vdd_hole.top, "right": vdd_hole.right}[side]
    else:
        reach = {"bottom": vss_outer.bottom, "top": vss_outer.top, "right": vss_outer.right}[side]
    if side in ("bottom", "top"):
        rect("TopMetal2", net, x - half, y, x + half, reach)
    else:
        rect("TopMetal2", net, x, y - half, reach, y + half)
    if net == "VDD":
        # TopVia2 where the strap crosses the VDD ring
        if side in ("bottom", "top"):
            ring_box = pya.DBox(x - half, min(reach, end), x + half, max(reach, end))
        else:
            ring_box = pya.DBox(min(reach, end), y - half, max(reach, end), y + half)
        connect("TopMetal1", ring_box, ring_box)


def track_y(block, pin):
    return block.pin(pin).center().y


strap("VSS", core, "VSS", core.x(-270.0), track_y(core, "VSS"), "top")
strap("VDD", core, "VDD", core.x(-236.5), track_y(core, "VDD"), "top")
strap("VSS", core, "VSS", core.x(270.0), track_y(core, "VSS"), "top")
strap("VDD", core, "VDD", core.x(236.5), track_y(core, "VDD"), "top")
strap("VSS", osc, "VSS", osc.x(100.0), track_y(osc, "VSS"), "bottom")
strap("VDD", osc, "VDD", osc.x(120.0), track_y(osc, "VDD"), "bottom")
strap("VDD", div, "VDD", div.left - 4.0, track_y(div, "VDD"), "bottom")
strap("VSS", div, "VSS", div.right + 4.0, track_y(div, "VSS"), "bottom")
strap("VSS", phase, "VSS", phase.right + 3.0, track_y(phase, "VSS"), "bottom")
strap("VDD", phase, "VDD", phase.right + 10.5, track_y(phase, "VDD"), "bottom")
strap("VDD", ready, "VDD", ready.x(20.0), track_y(ready, "VDD"), "bottom")
strap("VSS", ready, "VSS", ready.x(140.0), track_y(ready, "VSS"), "right")
strap("VDD", select, "VDD", select.x(16.0), track_y(select, "VDD"), "top")
strap("VSS", select, "VSS", select.x(40.0), track_y(select, "VSS"), "right")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# VOUT leaves the core's output track at both ends on TopMetal1, to the
# reservoir's top plates at the left and down to the detector's pin at the
# right. TopMetal1 crosses the core's Metal5 plate straps without touching.
def vout_drop(x1, x2):
    track = core.pin("VOUT")
    metal5 = rect("Metal5", "VOUT", x1, track.bottom - 0.5, x2, track.top + 0.5)
    connect("Metal4", track, metal5)
    return metal5


vout_y = track_y(core, "VOUT")
left_drop = vout_drop(core.x(-184.0), core.x(-160.0))
left_bus = rect("TopMetal1", "VOUT", PITCH + 10.0, vout_y - VOUT_WIDTH / 2, core.x(-160.0), vout_y + VOUT_WIDTH / 2)
connect("Metal5", left_drop, left_bus)
label("TopMetal1", "VOUT", core.x(-200.0), vout_y)

right_drop = vout_drop(core.x(160.0), core.x(184.0))
detector_pin = ready.pin("VOUT")
column_x = detector_pin.center().x
right_bus = rect("TopMetal1", "VOUT", core.x(160.0), vout_y - VOUT_WIDTH / 2, column_x + 2.0, vout_y + VOUT_WIDTH / 2)
connect("Metal5", right_drop, right_bus)
detector_drop = rect("Metal5", "VOUT", detector_pin.left - 0.3, detector_pin.bottom - 0.3,
                     detector_pin.right + 0.3, detector_pin.top + 0.3)
connect("Metal4", detector_pin, detector_drop)
detector_bus = rect("TopMetal1", "VOUT", column_x - 2.0, detector_drop.bottom, column_x + 2.0, vout_y)
connect("Metal5", detector_drop, detector_bus)


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------
# Metal4 runs along the channel, one track a net, and Metal5 runs across it
# and over the blocks down to their pin tracks.
def drop(net, block, pin, x):
    """A Via4 onto a block's pin track at x, with its Metal5 landing."""
    track = block.pin(pin)
    if not track.left + 0.2 <= x <= track.right - 0.2:
        fail(f"{net}: {x:.2f} is off the {pin} track of {block.cell.name}")
    y = track.center().y
    land = rect("Metal5", net, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    connect("Metal4", track, land)
    return y


channel_tracks = {}


def channel(net):
    if net not in channel_tracks:
        channel_tracks[net] = channel_top - 2.0 - TRACK * len(channel_tracks)
    return channel_tracks[net]


def run(net, points):
    """Metal5 through the points, ending on the net's channel track."""
    path("Metal5", net, points)
    x, y = points[-1]
    land = rect("Metal4", net, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    connect("Metal4", land, land)


def spine(net):
    xs = [box.center().x for name, box in shapes["Metal4"] if name == net]
    y = channel(net)
    path("Metal4", net, [(min(xs), y), (max(xs), y)])


# Phases: core switches above, phase generator outputs below
for net, core_x, phase_x in (("P1", -240.5, 83.0), ("S1", -212.0, 98.0),
                             ("P2", 240.5, 136.0), ("S2", 212.0, 146.6)):
    x = core.x(core_x)
    run(net, [(x, drop(net, core, net, x)), (x, channel(net))])
    x = phase.x(phase_x)
    run(net, [(x, drop(net, phase, net, x)), (x, channel(net))])

# Enable: the core's track reaches the channel left of the booster capacitors
x = core.x(-58.0)
y = drop("EN", core, "EN", x)
run("EN", [(x, y), (core.x(-80.0), y), (core.x(-80.0), channel("EN"))])
for block, local in ((osc, 20.0), (div, 30.0), (phase, 0.7)):
    x = block.x(local)
    run("EN", [(x, drop("EN", block, "EN", x)), (x, channel("EN"))])
x = ready.x(134.0)
run("EN", [(x, drop("EN", ready, "EN", x)), (x, channel("EN"))])

# Ready current from the oscillator's reference to the detector
x = osc.x(47.9)
run("IREADY", [(x, drop("IREADY", osc, "IREADY", x)), (x, channel("IREADY"))])
x = ready.x(128.0)
run("IREADY", [(x, drop("IREADY", ready, "IREADY", x)), (x, channel("IREADY"))])

# Trim code: down through the code select and the detector, where their
# Metal5 leaves a free column, then along the channel to the oscillator
for net, column in (("TRIM0", 95.8), ("TRIM2", 98.3), ("TRIM1", 103.8), ("TRIM3", 107.8), ("TRIM4", 120.8)):
    pin = select.pin(net)
    x = select.x(column)
    if pin.left + 0.2 <= x <= pin.right - 0.2:
        run(net, [(x, drop(net, select, net, x)), (x, channel(net))])
    else:
        start = pin.right - 1.0
        y = drop(net, select, net, start)
        run(net, [(start, y), (x, y), (x, channel(net))])
    pin = osc.pin(net)
    x = pin.center().x
    run(net, [(x, drop(net, osc, net, x)), (x, channel(net))])

for net in ["P1", "S1", "P2", "S2", "EN", "IREADY", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]:
    spine(net)
label("Metal4", "EN", osc.x(20.0) + 5.0, channel("EN"), size=0.5)

# Clock: the oscillator's output track to the divider, across the gap
x = osc.pin("CLK").right - 1.0
y = drop("CLK", osc, "CLK", x)
x2 = div.x(5.25)
path("Metal5", "CLK", [(x, y), (x2, y), (x2, drop("CLK", div, "CLK", x2))])

# Divider outputs to the phase generator, across the gap
x = div.pin("Q").center().x
y = drop("Q", div, "Q", x)
x2 = phase.x(9.0)
y_over = y + 7.5
path("Metal5", "Q", [(x, y), (x, y_over), (x2, y_over), (x2, drop("Q", phase, "Q", x2))])
x = div.pin("QB").center().x
y = drop("QB", div, "QB", x)
x2 = phase.x(3.0)
path("Metal5", "QB", [(x, y), (x2, y), (x2, drop("QB", phase, "QB", x2))])


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Ports that belong to one block are labelled on that block's pin track.
for block, names in ((osc, ["IBIAS", "CLK"]),
                     (ready, ["READY"]),
                     (select, ["TEST", "VTEST", "FUSE0", "FUSE1", "FUSE2", "FUSE3", "FUSE4",
                               "SEARCH0", "SEARCH1", "SEARCH2", "SEARCH3", "SEARCH4"]),
                     (core, ["PWELL1", "PWELL2", "NWELL1", "NWELL2"])):
    for name in names:
        box = block.pin(name)
        label("Metal4", name, box.center().x, box.center().y, size=0.4)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
# Wires of different nets drawn here keep their space from each other and from
# the blocks' own upper metal, which no wire here is meant to touch.
def check():
    problems = []
    for layer, items in shapes.items():
        space = SPACE.get(layer, Mn_b)
        for index, (net, box) in enumerate(items):
            grown = box.enlarged(space - 0.001, space - 0.001)
            for other, other_box in items[index + 1:]:
                if other != net and grown.overlaps(other_box):
                    problems.append(f"{layer}: {net} {box} against {other} {other_box}")
            if layer in ("Metal5", "TopMetal1", "TopMetal2"):
                for block in BLOCKS:
                    obstacle = block.obstacles[layer].moved(pya.Vector(
                        round(block.origin.x / layout.dbu), round(block.origin.y / layout.dbu)))
                    probe = pya.Region(pya.DBox(grown).to_itype(layout.dbu))
                    if not (probe & obstacle).is_empty():
                        problems.append(f"{layer}: {net} {box} near {block.cell.name}")
    return problems


problems = check()
if problems:
    fail("wiring clashes:\n  " + "\n  ".join(problems[:20]))

names = [cell.name for cell in layout.each_cell()]
if len(names) != len(set(names)):
    fail("two cells share a name")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
area = top.dbbox().width() * top.dbbox().height()
print(f"floorplan: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {area / 1e6:.4f} mm2")
for block in BLOCKS:
    print(f"  {block.cell.name}: ({block.left:.2f}, {block.bottom:.2f}) to ({block.right:.2f}, {block.top:.2f})")
print(f"reservoir: {len(slots)} units of {UNIT:g} x {UNIT:g} um")
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}")
