# LOGBIR core layout

import os
import re
import sys
from collections import namedtuple

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "spice", "logbir_core.spice")
UNIT_FOLDER = os.path.join(ROOT, "build", "layout", "units")
OUTPUT = os.path.join(ROOT, "build", "gds", "logbir_core.gds")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_pr", "gds", "sky130_fd_pr.gds")
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# Units of the schematic
Unit = namedtuple("Unit", "flavour width length count pattern")
SOURCE = Unit("pfet_01v8", 4, 8, 22, r"xsource\d+")
M3 = Unit("nfet_01v8_lvt", 6.67, 16, 10, r"xm3[a-z]")
M4 = Unit("nfet_01v8_lvt", 8.75, 16, 9, r"xm4[a-z]")
TRIM = Unit("nfet_01v8_lvt", 2.37, 16, 31, r"xm4trim\d[a-z]?")
TAIL_INPUT = Unit("nfet_01v8", 2, 8, 4, r"xtail34[a-z]")
TAIL_OUTPUT = Unit("nfet_01v8", 2, 8, 12, r"xtail12[a-l]")
TAIL_WIDE = Unit("nfet_01v8", 2.58, 8, 2, r"xtail12[mn]")
TAIL_RANGE = Unit("nfet_01v8", 2.58, 8, 1, r"xtail12range")
TAIL_SWITCH = Unit("nfet_01v8", 1, 0.5, 1, r"xtailswitch")
MIRROR_DIODE = Unit("pfet_01v8_lvt", 1.5, 20, 4, r"xmirror[0-3]")
MIRROR_OUTPUT = Unit("pfet_01v8_lvt", 1.5, 20, 12, r"xmirror(?:[4-9]|1[0-5])")
MIRROR_WIDE = Unit("pfet_01v8_lvt", 2.04, 20, 2, r"xmirror1[67]")
MIRROR_RANGE = Unit("pfet_01v8_lvt", 2.04, 20, 1, r"xmirror18")
SWITCH_P = Unit("pfet_01v8_lvt", 1, 0.35, 1, r"xmirrorswitchp")
SWITCH_N = Unit("nfet_01v8_lvt", 1, 0.15, 1, r"xmirrorswitchn")
M1 = Unit("nfet_05v0_nvt", 2, 16, 2, r"xm1[a-z]")
M2 = Unit("nfet_05v0_nvt", 2, 16, 12, r"xm2[a-z]")
DRIVER_P = Unit("pfet_01v8_lvt", 0.42, 0.35, 5, r"xtrimgatep\d")
DRIVER_N = Unit("nfet_01v8", 0.42, 0.5, 5, r"xtrimgaten\d")
DIODE = Unit("pnp_05v5_W3p40L3p40", 3.4, 3.4, 2, r"xd[12]")
UNITS = [SOURCE, M3, M4, TRIM, TAIL_INPUT, TAIL_OUTPUT, TAIL_WIDE, TAIL_RANGE, TAIL_SWITCH,
         MIRROR_DIODE, MIRROR_OUTPUT, MIRROR_WIDE, MIRROR_RANGE, SWITCH_P, SWITCH_N, M1, M2,
         DRIVER_P, DRIVER_N, DIODE]
TRIM_BITS = 5

# Placement patterns
# Each letter is one unit and d a shorted dummy. Every array is point symmetric about its centre,
# except that a group of odd count puts its odd unit next to the centre.
# Input pair: a M3, b M4, digits the M4 trim bits, all in one isolated p-well on cs34
PAIR_ROWS = [
    "d434a42b434d",
    "d4ab3a2ba34d",
    "dab41b014bad",
    "d43ab2a3ba4d",
    "d434b24a434d",
]
# Diodes: A D1, B D2
DIODE_ROWS = ["dABd"]
# Diode sources: s D1's, T D2's
SOURCE_ROWS = ["dsssssTsssssd", "dsssssTsssssd"]
# Output pair: A M1, B M2
OUTPUT_ROWS = ["dBBBABBBd", "dBBBABBBd"]
# Tails: i input, o output, w output wide unit, r output range unit
# A dummy faces the range unit through the centre
TAIL_ROWS = ["dooiowroiood", "dooiodwoiood"]
# G mirror: a diode, o output, w output wide unit, R range unit, S range switch
# A dummy faces the range unit through the centre
MIRROR_ROWS = ["dooaood", "doaRwod", "dowdaod", "dooaoodS"]
# Trim gate drivers and range switches: digits the trim bits, n mirror switch, t tail switch
DRIVER_P_ROWS = ["01234"]
DRIVER_N_ROWS = ["01234nt"]

# Process grid and spacings in nm
GRID = 5
GAP = 400
PITCH = 600
TRACK = 300
STUB = 260
CLEAR = 500
SPINE_PITCH = 1000
SPINE_WIDTH = 500
# Deep n-well of the input pair: its n-well ring reaches this far outside and inside its edge
WELL_OUTSIDE = 600
WELL_INSIDE = 1500
WELL_INDENT = 3500
WELL_MARGIN = 2500
WELL_SPACE = 5000
TAP_PITCH = 5000

# Layers
NWELL = (64, 20)
DNWELL = (64, 18)
TAP = (65, 44)
NSDM = (93, 44)
LICON = (66, 44)
HVI = (75, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)

PORTS = ["vdd", "vss", "vref", "x", "d4", "pbias", "nbias", "cool_buffered", "cool_inverted",
         "trim4_buffered", "trim3_buffered", "trim2_buffered", "trim1_buffered", "trim0_buffered"]
INNER = ["vd1", "vd2", "cs34", "cs12", "gate0", "gate1", "gate2", "gate3", "gate4",
         "mirror_range", "tail_range"]
LABELLED = PORTS + ["vd1", "vd2", "cs34", "cs12"]


def say(text):
    print("logbir_core: " + text, flush=True)


def fail(text):
    sys.exit("logbir_core: " + text)


def snap(value):
    return int(round(value / GRID)) * GRID


# Netlist check
def read_netlist():
    devices = {}
    for line in open(NETLIST):
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        model = next(f for f in fields if f.startswith("sky130_fd_pr__"))
        parameters = dict(f.split("=") for f in fields if "=" in f)
        devices[fields[0]] = (model[len("sky130_fd_pr__"):], parameters)
    return devices


def check_netlist():
    devices = read_netlist()
    claimed = set()
    for unit in UNITS:
        names = [n for n in devices if re.fullmatch(unit.pattern, n)]
        if len(names) != unit.count:
            fail("%d instances match %s in the netlist, the layout has %d; update the unit constants"
                 % (len(names), unit.pattern, unit.count))
        for name in names:
            flavour, parameters = devices[name]
            if flavour != unit.flavour:
                fail("%s is %s in the netlist, the layout draws %s" % (name, flavour, unit.flavour))
            if flavour.startswith("pnp"):
                continue
            width, length = float(parameters["w"]), float(parameters["l"])
            if abs(width - unit.width) > 1e-6 or abs(length - unit.length) > 1e-6:
                fail("%s is W %g L %g in the netlist, the layout draws W %g L %g"
                     % (name, width, length, unit.width, unit.length))
        claimed.update(names)
    for bit in range(TRIM_BITS):
        count = len([n for n in devices if re.fullmatch(r"xm4trim%d[a-z]?" % bit, n)])
        if count != 2 ** bit:
            fail("trim bit %d has %d units in the netlist, the layout draws %d" % (bit, count, 2 ** bit))
    unknown = sorted(set(devices) - claimed)
    if unknown:
        fail("the layout draws no unit for " + ", ".join(unknown))
    say("unit constants agree with %s (%d devices)" % (os.path.relpath(NETLIST, ROOT), len(devices)))


# Magic unit script
def cell_name(unit):
    return "logbir_%s_w%s_l%s" % (unit.flavour, ("%g" % unit.width).replace(".", "p"),
                                  ("%g" % unit.length).replace(".", "p"))


def mos_units():
    seen = {}
    for unit in UNITS:
        if not unit.flavour.startswith("pnp"):
            seen.setdefault(cell_name(unit), unit)
    return seen


def write_unit_script():
    os.makedirs(UNIT_FOLDER, exist_ok=True)
    lines = []
    for name, unit in sorted(mos_units().items()):
        lines += [
            "set p [sky130::sky130_fd_pr__%s_defaults]" % unit.flavour,
            "dict set p w %g" % unit.width,
            "dict set p l %g" % unit.length,
            "dict set p nf 1",
            "dict set p guard 1",
            "dict set p botc 0",
            "load %s" % name,
            "box 0 0 0 0",
            "sky130::sky130_fd_pr__%s_draw $p" % unit.flavour,
            "gds write %s.gds" % name,
        ]
    lines.append("quit -noprompt")
    path = os.path.join(UNIT_FOLDER, "units.tcl")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    say("wrote %s for %d units" % (os.path.relpath(path, ROOT), len(mos_units())))


# Drawing helpers
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("logbir_core")
        self.spines = {}

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, left, bottom, right, top, cell=None):
        for value in (left, bottom, right, top):
            if value % GRID:
                fail("off-grid vertex %d on layer %s" % (value, pair))
        (cell or self.top).shapes(self.layer(pair)).insert(db.Box(left, bottom, right, top))

    def centred(self, pair, x, y, width, height, cell=None):
        self.box(pair, x - width // 2, y - height // 2, x + width // 2, y + height // 2, cell)

    def via1(self, x, y):
        self.centred(MET1, x, y, 260, 320)
        self.centred(VIA1, x, y, 150, 150)
        self.centred(MET2, x, y, 320, 260)

    def via2(self, x, y):
        self.centred(MET2, x, y, 400, 400)
        self.centred(VIA2, x, y, 200, 200)
        self.centred(MET3, x, y, 400, 400)

    def mcon(self, x, y):
        self.centred(LI, x, y, 330, 330)
        self.centred(MCON, x, y, 170, 170)
        self.centred(MET1, x, y, 330, 330)


# Unit geometry
Part = namedtuple("Part", "cell box reference down up ring")


def read_cell(drawing, path, name):
    scratch = db.Layout()
    scratch.read(path)
    source = scratch.cell(name)
    if source is None:
        fail("%s holds no cell %s" % (path, name))
    target = drawing.layout.create_cell(name)
    target.copy_tree(source)
    return target


def shapes(drawing, cell, pair):
    return [s.box for s in cell.shapes(drawing.layer(pair)).each() if s.is_box()]


def mos_part(drawing, cell):
    metal = sorted(shapes(drawing, cell, MET1), key=lambda b: b.top)
    strips = sorted(metal[:-1], key=lambda b: b.left)
    gates = metal[-1:]
    if len(strips) != 2 or len(gates) != 1:
        fail("%s has %d contact strips and %d gate strips, expected 2 and 1"
             % (cell.name, len(strips), len(gates)))
    ring = min(shapes(drawing, cell, LI), key=lambda b: b.bottom)
    gate = gates[0]
    down = [(strips[0].center().x, strips[0].bottom, 0), (strips[1].center().x, strips[1].bottom, 2)]
    up = [(gate.center().x, gate.top, 1)]
    return Part(cell, cell.bbox(), ring.bottom, down, up, (ring.left, ring.bottom, ring.right, ring.top))


def diode_part(drawing):
    cell = read_cell(drawing, KIT_LIBRARY, PNP_CELL)
    wrapper = drawing.layout.create_cell("logbir_diode")
    wrapper.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    # Contact the collector and base rings, which are li1 only
    side, outer, inner, middle, opening = 6700, 130, 1305, 3350, 1100
    metal = db.Region(db.Box(outer, outer, side - outer, side - outer))
    metal -= db.Region(db.Box(inner, inner, side - inner, side - inner))
    metal -= db.Region(db.Box(middle - opening // 2, 0, middle + opening // 2, inner))
    metal += db.Region(db.Box(middle - 250, 0, middle + 250, 1825))
    wrapper.shapes(drawing.layer(MET1)).insert(metal.merged())
    for ring in (380, 1125):
        for index in range(9):
            along = 1600 + index * 420
            for x, y in [(along, side - ring), (ring, along), (side - ring, along)]:
                drawing.centred(MCON, x, y, 170, 170, wrapper)
            if abs(along - middle) > opening // 2 + 200:
                drawing.centred(MCON, along, ring, 170, 170, wrapper)
    # Lead the emitter and the rings down
    down = [(middle, 0, "emitter"), (400, outer, "ring")]
    return Part(wrapper, wrapper.bbox(), 0, down, [], None)


# Rows
RowUnit = namedtuple("RowUnit", "part nets unit letter")


class Row:
    def __init__(self, units, ring_net=None, well=False, thick=False, isolated=False):
        self.units = units
        self.ring_net = ring_net
        self.well = well
        self.thick = thick
        self.isolated = isolated


def draw_row(drawing, row, base, left):
    down_nets = []
    up_nets = []
    for unit in row.units:
        for _, _, terminal in unit.part.down:
            net = unit.nets[terminal]
            if net not in down_nets:
                down_nets.append(net)
        for _, _, terminal in unit.part.up:
            net = unit.nets[terminal]
            if net not in up_nets:
                up_nets.append(net)
    down_nets.sort(key=spine_order)
    up_nets.sort(key=spine_order)

    # Place the bottom tracks
    down_tracks = {net: base + PITCH // 2 + index * PITCH for index, net in enumerate(down_nets)}
    channel_top = base + len(down_nets) * PITCH
    lowest = min(u.part.box.bottom - u.part.reference for u in row.units)
    reference = snap(channel_top + CLEAR - lowest)

    # Place the units
    x = left + 1500 if row.ring_net else left
    placed = []
    for unit in row.units:
        origin_x = x - unit.part.box.left
        drawing.top.insert(db.CellInstArray(unit.part.cell.cell_index(),
                                            db.Trans(origin_x, reference - unit.part.reference)))
        placed.append((unit, origin_x))
        x += unit.part.box.width() + GAP
    right = x - GAP
    highest = max(u.part.box.top - u.part.reference for u in row.units) + reference
    up_tracks = {net: snap(highest + CLEAR + PITCH // 2 + index * PITCH) for index, net in enumerate(up_nets)}
    top = highest + CLEAR + len(up_nets) * PITCH

    # Drop the contact leads onto their tracks
    ends = {}
    for unit, origin_x in placed:
        offset_y = reference - unit.part.reference
        for pin_x, pin_y, terminal in unit.part.down:
            net = unit.nets[terminal]
            track = down_tracks[net]
            drawing.box(MET1, origin_x + pin_x - STUB // 2, track - 160, origin_x + pin_x + STUB // 2,
                        offset_y + pin_y + 100)
            drawing.via1(origin_x + pin_x, track)
            ends[net] = max(ends.get(net, 0), origin_x + pin_x + 300)
        for pin_x, pin_y, terminal in unit.part.up:
            net = unit.nets[terminal]
            track = up_tracks[net]
            drawing.box(MET1, origin_x + pin_x - STUB // 2, offset_y + pin_y - 100,
                        origin_x + pin_x + STUB // 2, track + 160)
            drawing.via1(origin_x + pin_x, track)
            ends[net] = max(ends.get(net, 0), origin_x + pin_x + 300)

    # Run the tracks to their spines
    for tracks in (down_tracks, up_tracks):
        for net, y in tracks.items():
            spine = drawing.spines[net]
            drawing.box(MET2, spine - 200, y - TRACK // 2, ends[net], y + TRACK // 2)
            drawing.via2(spine, y)

    # Tie the guard rings
    if row.ring_net:
        ring_bottom = reference
        ring_top = reference + (row.units[0].part.ring[3] - row.units[0].part.ring[1])
        ring_y = (ring_bottom + ring_top) // 2
        drawing.box(LI, left + 1000 - 165, ring_bottom, right, ring_top)
        drawing.mcon(left + 1000, ring_y)
        drawing.via1(left + 1000, ring_y)
        spine = drawing.spines[row.ring_net]
        drawing.box(MET2, spine - 200, ring_y - TRACK // 2, right, ring_y + TRACK // 2)
        drawing.via2(spine, ring_y)
        # Strap the rings on met2 in every gap, since li1 alone is kilohms along a row
        for (unit, origin_x), (after, after_x) in zip(placed, placed[1:]):
            gap = snap((origin_x + unit.part.ring[2] + after_x + after.part.ring[0]) / 2)
            drawing.centred(MCON, gap, ring_y, 170, 170)
            drawing.centred(MET1, gap, ring_y, 320, 320)
            drawing.via1(gap, ring_y)

    # Cover the row's wells and thick oxide
    unit_bottom = min(u.part.box.bottom - u.part.reference for u in row.units) + reference
    first = placed[0][1] + row.units[0].part.box.left
    if row.well:
        drawing.box(NWELL, first, unit_bottom, right, highest)
    if row.thick:
        drawing.box(HVI, first, unit_bottom, right, highest)
    return top, right


def draw_isolation(drawing, left, bottom, right, top):
    say("deep n-well %.3f um by %.3f um, its ring on vdd" % ((right - left) / 1000, (top - bottom) / 1000))
    drawing.box(DNWELL, left, bottom, right, top)

    # Draw the n-well ring over the deep n-well's edge
    ring = db.Region(db.Box(left - WELL_OUTSIDE, bottom - WELL_OUTSIDE, right + WELL_OUTSIDE, top + WELL_OUTSIDE))
    ring -= db.Region(db.Box(left + WELL_INSIDE, bottom + WELL_INSIDE, right - WELL_INSIDE, top - WELL_INSIDE))
    drawing.top.shapes(drawing.layer(NWELL)).insert(ring)

    # Tap the ring along its bottom and top and tie it to vdd
    first = left + 1000
    count = (right - 1000 - first) // TAP_PITCH + 1
    spine = drawing.spines["vdd"]
    for y in (bottom + 450, top - 450):
        for index in range(count):
            x = first + index * TAP_PITCH
            drawing.centred(TAP, x, y, 430, 430)
            drawing.centred(NSDM, x, y, 700, 700)
            drawing.centred(LICON, x, y, 170, 170)
            drawing.mcon(x, y)
        drawing.box(MET1, first - 165, y - 165, first + (count - 1) * TAP_PITCH + 165, y + 165)
        drawing.via1(first, y)
        drawing.box(MET2, spine - 200, y - TRACK // 2, first + 160, y + TRACK // 2)
        drawing.via2(spine, y)
    return right + WELL_OUTSIDE


def spine_order(net):
    return SPINES.index(net)


SPINES = ["vss", "vdd"] + [n for n in PORTS if n not in ("vss", "vdd")] + INNER


def check_patterns(rows):
    placed = [u for row in rows for u in row.units if u.unit]
    for unit in UNITS:
        count = len([u for u in placed if u.unit is unit])
        if count != unit.count:
            fail("the patterns place %d units matching %s, the constants say %d"
                 % (count, unit.pattern, unit.count))
    for bit in range(TRIM_BITS):
        count = len([u for u in placed if u.unit is TRIM and u.letter == str(bit)])
        if count != 2 ** bit:
            fail("the patterns place %d units of trim bit %d, it needs %d" % (count, bit, 2 ** bit))
    say("patterns place %d units and %d dummies"
        % (len(placed), sum(len(row.units) for row in rows) - len(placed)))


def draw():
    drawing = Drawing()
    parts = {}
    for name in mos_units():
        path = os.path.join(UNIT_FOLDER, name + ".gds")
        if not os.path.exists(path):
            fail("missing Magic unit %s; run make gds" % os.path.relpath(path, ROOT))
        parts[name] = mos_part(drawing, read_cell(drawing, path, name))
    say("read %d Magic units" % len(parts))

    def mos(unit, gate, drain, source):
        return RowUnit(parts[cell_name(unit)], {0: drain, 1: gate, 2: source}, unit, None)

    def dummy(unit, rail="vss"):
        return RowUnit(parts[cell_name(unit)], {0: rail, 1: rail, 2: rail}, None, None)

    def array(patterns, table, ring=None, well=False, thick=False, isolated=False):
        for pattern in patterns:
            units = [table[letter]._replace(letter=letter) for letter in pattern]
            rows.append(Row(units, ring, well, thick, isolated))

    rows = []
    diode = diode_part(drawing)
    array(DIODE_ROWS, {
        "A": RowUnit(diode, {"emitter": "vd1", "ring": "vss"}, DIODE, None),
        "B": RowUnit(diode, {"emitter": "vd2", "ring": "vss"}, DIODE, None),
        "d": RowUnit(diode, {"emitter": "vss", "ring": "vss"}, None, None)})
    array(SOURCE_ROWS, {
        "s": mos(SOURCE, "pbias", "vd1", "vdd"),
        "T": mos(SOURCE, "pbias", "vd2", "vdd"),
        "d": dummy(SOURCE, "vdd")}, "vdd", well=True)
    array(DRIVER_P_ROWS, {
        "0": mos(DRIVER_P, "trim0_buffered", "gate0", "vd2"),
        "1": mos(DRIVER_P, "trim1_buffered", "gate1", "vd2"),
        "2": mos(DRIVER_P, "trim2_buffered", "gate2", "vd2"),
        "3": mos(DRIVER_P, "trim3_buffered", "gate3", "vd2"),
        "4": mos(DRIVER_P, "trim4_buffered", "gate4", "vd2")}, "vd2", well=True)
    array(DRIVER_N_ROWS, {
        "0": mos(DRIVER_N, "trim0_buffered", "gate0", "vss"),
        "1": mos(DRIVER_N, "trim1_buffered", "gate1", "vss"),
        "2": mos(DRIVER_N, "trim2_buffered", "gate2", "vss"),
        "3": mos(DRIVER_N, "trim3_buffered", "gate3", "vss"),
        "4": mos(DRIVER_N, "trim4_buffered", "gate4", "vss"),
        "n": mos(SWITCH_N, "cool_inverted", "x", "mirror_range"),
        "t": mos(TAIL_SWITCH, "cool_inverted", "cs12", "tail_range")}, "vss")
    # Short the pair's dummies to cs34, since they share its isolated p-well
    pair = {
        "a": mos(M3, "vd1", "vdd", "cs34"),
        "b": mos(M4, "vd2", "d4", "cs34"),
        "0": mos(TRIM, "gate0", "d4", "cs34"),
        "1": mos(TRIM, "gate1", "d4", "cs34"),
        "2": mos(TRIM, "gate2", "d4", "cs34"),
        "3": mos(TRIM, "gate3", "d4", "cs34"),
        "4": mos(TRIM, "gate4", "d4", "cs34")}
    array(PAIR_ROWS, dict(pair, d=dummy(M3, "cs34")), "cs34", isolated=True)
    array(OUTPUT_ROWS, {
        "A": mos(M1, "vref", "vdd", "cs12"),
        "B": mos(M2, "vd2", "x", "cs12"),
        "d": dummy(M1)}, "vss", thick=True)
    array(TAIL_ROWS, {
        "i": mos(TAIL_INPUT, "nbias", "cs34", "vss"),
        "o": mos(TAIL_OUTPUT, "nbias", "cs12", "vss"),
        "w": mos(TAIL_WIDE, "nbias", "cs12", "vss"),
        "r": mos(TAIL_RANGE, "nbias", "tail_range", "vss"),
        "d": dummy(TAIL_OUTPUT)}, "vss")
    array(MIRROR_ROWS, {
        "a": mos(MIRROR_DIODE, "d4", "d4", "vdd"),
        "o": mos(MIRROR_OUTPUT, "d4", "x", "vdd"),
        "w": mos(MIRROR_WIDE, "d4", "x", "vdd"),
        "R": mos(MIRROR_RANGE, "d4", "mirror_range", "vdd"),
        "S": mos(SWITCH_P, "cool_buffered", "x", "mirror_range"),
        "d": dummy(MIRROR_OUTPUT, "vdd")}, "vdd", well=True)
    check_patterns(rows)

    # Lay out the spines
    left = 0
    for index, net in enumerate(SPINES):
        drawing.spines[net] = left + SPINE_PITCH // 2 + index * SPINE_PITCH
    array_left = len(SPINES) * SPINE_PITCH + 1000

    # Stack the rows
    y = 0
    widest = 0
    well_bottom = None
    well_right = 0
    for number, row in enumerate(rows):
        if row.isolated and well_bottom is None:
            well_bottom = y + WELL_SPACE
            y = well_bottom + WELL_MARGIN - 1000
        if not row.isolated and well_bottom is not None:
            well_top = y + WELL_INSIDE + CLEAR
            right = draw_isolation(drawing, array_left, well_bottom, well_right + WELL_MARGIN + WELL_INSIDE, well_top)
            widest = max(widest, right)
            y = well_top + WELL_OUTSIDE + WELL_SPACE
            well_bottom = None
        left = array_left + WELL_INDENT if row.isolated else array_left
        y, right = draw_row(drawing, row, y + 1000, left)
        widest = max(widest, right)
        if row.isolated:
            well_right = max(well_right, right)
        say("row %d: %d units, top at %.3f um" % (number + 1, len(row.units), y / 1000))
    if well_bottom is not None:
        fail("the isolated rows must not end the stack")
    height = y + 1000

    # Draw and label the spines
    for net, x in drawing.spines.items():
        drawing.box(MET3, x - SPINE_WIDTH // 2, 0, x + SPINE_WIDTH // 2, height)
        if net in LABELLED:
            drawing.top.shapes(drawing.layer(MET3_LABEL)).insert(db.Text(net, db.Trans(x, height // 2)))
    say("core is %.3f um by %.3f um" % (widest / 1000, height / 1000))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    say("wrote " + os.path.relpath(OUTPUT, ROOT))


def main():
    check_netlist()
    if sys.argv[1:] == ["units"]:
        write_unit_script()
    elif not sys.argv[1:]:
        draw()
    else:
        fail("usage: logbir_core.py [units]")


if __name__ == "__main__":
    main()
