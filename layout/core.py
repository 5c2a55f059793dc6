import os
import re
import struct
import sys
import zlib

import pya

NETLIST = "build/xschem/core.spice"
GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

if "SG13_dev" not in pya.Library.library_names():
    sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

# ARRAY PLAN
# Columns of four units, P and N interleaved so that both centroids sit on the array's
# centre and the mirror about the vertical axis swaps P and N.
COLUMNS = "PNNPNPPN"
ROWS = 4
SIDES = ("p", "n")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "TopVia1": (125, 0),
}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "TopMetal2": (134, 25)}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "TopMetal2": (134, 2)}


# SIZES FROM THE SCHEMATIC
def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def read_netlist(path):
    devices = {}
    ports = None
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".subckt", "**.subckt") and words[1] == "core":
            ports = words[2:]
        elif words[0].startswith("X"):
            params = {key: value(text) for key, text in (word.split("=") for word in words if "=" in word)}
            model = [word for word in words[1:] if "=" not in word][-1]
            devices[words[0][1:]] = {"model": model, **params}
    return ports, devices


# The N side is drawn as the mirror of the P side, so the two must agree in the schematic.
PORTS, DEVICES = read_netlist(NETLIST)
SIZES = ("w", "l", "ng")
for name in ("MNswitch", "MPswitch", "MNbottom"):
    if any(DEVICES[name + "_p"][key] != DEVICES[name + "_n"][key] for key in SIZES):
        raise RuntimeError(f"{name}_p and {name}_n differ in size")
UNIT = DEVICES["Cunit_p0"]
for side in SIDES:
    units = [DEVICES[name] for name in DEVICES if name.startswith("Cunit_" + side)]
    if len(units) != COLUMNS.count(side.upper()) * ROWS:
        raise RuntimeError(f"{len(units)} units on side {side}, the array plan has {COLUMNS.count(side.upper()) * ROWS}")
    if any((unit["w"], unit["l"]) != (UNIT["w"], UNIT["l"]) for unit in units):
        raise RuntimeError(f"units of side {side} differ in size")

# LAYOUT
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
cell_cache = {}
labels = set()


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cell_cache:
        cell_cache[key] = layout.create_cell(name, "SG13_dev", params)
    return cell_cache[key]


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer_index[name]))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()), key=lambda box: box.left)


class Side:
    """Draws in P-side coordinates; the N side is the same drawing mirrored about the axis."""

    def __init__(self, trans, suffix):
        self.trans = trans
        self.suffix = suffix

    def net(self, name):
        return name.replace("{s}", self.suffix)

    def box(self, layer, x1, y1, x2, y2):
        top.shapes(layer_index[layer]).insert(pya.DBox(x1, y1, x2, y2).transformed(self.trans))

    def place(self, cell, x, y):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DTrans(x, y)))

    def label(self, layer, name, x, y):
        point = self.trans * pya.DPoint(x, y)
        text = pya.DText(self.net(name), point.x, point.y)
        text.size = 0.5
        labels.add(self.net(name))
        top.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(text)
        top.shapes(layout.layer(*PIN_LAYERS[layer])).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1).transformed(self.trans))

    def via(self, bottom, top_layer, x, y, columns=2, rows=2):
        stack = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows,
                      vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
        self.place(stack, x, y)


both = Side(pya.DTrans(), "")


# TRANSISTORS
class Mos:
    """A PCell transistor with its gate strap on top, source strap below and drain on a Metal2 sheet."""

    def __init__(self, name):
        device = DEVICES[name]
        self.kind = "pmos" if "pmos" in device["model"] else "nmos"
        self.cell = pcell(self.kind, w=device["w"], l=device["l"], ng=int(device["ng"]))
        self.finger = device["w"] * 1e6 / int(device["ng"])
        if abs(self.finger * 100 - round(self.finger * 100)) > 1e-6:
            raise RuntimeError(f"{name}: finger width {self.finger} um is off the 10 nm grid")
        self.strips = shapes_of(self.cell, "Metal1")
        self.fingers = shapes_of(self.cell, "GatPoly")
        self.width = self.strips[-1].right + 0.07
        self.gate_y = self.finger + 0.38  # centre of the gate strap

    def draw(self, side, x, y):
        """Lower left corner of the active area at (x, y)."""
        w = self.finger
        first, last = self.fingers[0], self.fingers[-1]
        side.place(self.cell, x, y)

        # gate strap
        side.box("GatPoly", x + first.left - 0.1, y + w + 0.18, x + last.right + 0.1, y + w + 0.58)
        for finger in self.fingers:
            centre = x + finger.center().x
            side.box("Cont", centre - 0.08, y + w + 0.30, centre + 0.08, y + w + 0.46)
        side.box("Metal1", x + first.center().x - 0.13, y + w + 0.25, x + last.center().x + 0.13, y + w + 0.51)
        if self.kind == "pmos":
            side.box("pSD", x + first.left - 0.3, y + w, x + last.right + 0.3, y + w + 0.7)

        # source strap
        sources = self.strips[0::2]
        for strip in sources:
            side.box("Metal1", x + strip.left, y - 0.4, x + strip.right, y + 0.1)
        side.box("Metal1", x + sources[0].left, y - 0.7, x + sources[-1].right, y - 0.4)

        # drain sheet
        drains = self.strips[1::2]
        via_rows = int((w - 0.1 + 0.22) / 0.41)
        for strip in drains:
            side.via("Metal1", "Metal2", x + strip.center().x, y + w / 2, columns=1, rows=via_rows)
        half = (via_rows * 0.41 - 0.22 + 0.1) / 2
        self.sheet = (x + drains[0].center().x - 0.1, y + w / 2 - half, x + drains[-1].center().x + 0.1, y + w / 2 + half)
        side.box("Metal2", *self.sheet)
        self.gate = (x + first.center().x - 0.13, x + last.center().x + 0.13, y + w + 0.38)
        self.x = x


switch = Mos("MNswitch_p")
parallel = Mos("MPswitch_p")
bottom_switch = Mos("MNbottom_p")

# ARRAY
unit = pcell("cmim", w=UNIT["w"], l=UNIT["l"])
unit_w, unit_l = UNIT["w"] * 1e6, UNIT["l"] * 1e6
pitch_x = round(unit_w + 1.6, 2)  # TopMetal1 plates 1.7 apart, Metal5 plates 0.4 apart
pitch_y = round(unit_l + 1.6, 2)
columns = len(COLUMNS) + 2
rows = ROWS + 2

# Where a P column meets an N column the plates are moved 1.4 um further apart, because
# the side-wall capacitance of the plates couples the two sides in antiphase. The gaps
# are mirror-symmetric and equal, so the centroids still coincide.
SIDE_GAP = 1.4
owners = "D" + COLUMNS + "D"
column_x = [0.0]
for left, right_owner in zip(owners, owners[1:]):
    extra = SIDE_GAP if {left, right_owner} == {"P", "N"} else 0.0
    column_x.append(round(column_x[-1] + pitch_x + extra, 3))
axis = (column_x[-1] + unit_w) / 2
mirror = pya.DTrans(pya.DTrans.M90, pya.DVector(2 * axis, 0))
sides = {"p": Side(pya.DTrans(), "p"), "n": Side(mirror, "n")}


def centre(column, row):
    return column_x[column] + unit_w / 2, row * pitch_y + unit_l / 2


for column in range(columns):
    for row in range(rows):
        both.place(unit, column_x[column], row * pitch_y)

# dummy ring, both plates on vss
right = column_x[-1] + unit_w
height = (rows - 1) * pitch_y + unit_l
for layer, grow in (("Metal5", 0.6), ("TopMetal1", -0.05)):
    both.box(layer, -grow, -grow, right + grow, unit_l + grow)
    both.box(layer, -grow, height - unit_l - grow, right + grow, height + grow)
    both.box(layer, -grow, -grow, unit_w + grow, height + grow)
    both.box(layer, right - unit_w - grow, -grow, right + grow, height + grow)
ring_gaps = [((column_x[column] + unit_w + column_x[column + 1]) / 2, y)
             for column in range(columns - 1) for y in (unit_l / 2, height - unit_l / 2)]
ring_gaps += [(x, row * pitch_y + unit_l + (pitch_y - unit_l) / 2)
              for row in range(rows - 1) for x in (unit_w / 2, right - unit_w / 2)]
for x, y in ring_gaps:
    both.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

# active columns: top plates on TopMetal1, bottom plates on Metal5
for index, owner in enumerate(COLUMNS):
    column = index + 1
    x0, y0, y1 = column_x[column], pitch_y, ROWS * pitch_y + unit_l
    both.box("TopMetal1", x0 + 0.05, y0 + 0.05, x0 + unit_w - 0.05, y1 - 0.05)
    both.box("Metal5", x0 - 0.6, y0 - 0.6, x0 + unit_w + 0.6, y1 + 0.6)

# plate buses: sample on TopMetal2, common on Metal4, one row each
for owner, row in (("P", 2), ("N", 3)):
    xs = [centre(index + 1, row)[0] for index, mark in enumerate(COLUMNS) if mark == owner]
    y = centre(0, row)[1]
    both.box("TopMetal2", xs[0] - 1, y - 1, xs[-1] + 1, y + 1)
    both.box("Metal4", xs[0] - 0.5, y - 0.5, xs[-1] + 0.5, y + 0.5)
    for x in xs:
        both.via("TopMetal1", "TopMetal2", x, y)
        both.via("Metal4", "Metal5", x, y)

# SWITCHES
# Each side is drawn below the array in P-side coordinates and mirrored for N. The two
# PMOS switches share one n-well on the axis with its tap between them.
vcm_y = -1.7                  # Metal3 bus
bottom_y = vcm_y - 1.2        # Metal3 bus
stack_y = bottom_y - 2.3      # sample drop reaches Metal2
device_y = bottom_y - 2.0 - max(switch.finger, parallel.finger, bottom_switch.finger)
sample_column = COLUMNS.index("P", len(COLUMNS) // 2 - 1) + 1
common_column = COLUMNS.index("P") + 1
sample_x, drop_y = centre(sample_column, 1)
common_x = centre(common_column, 1)[0]

# A narrower ntap1 fails the kit's deck (Pin.e at 0.6 um, NBL.a at 0.5 um).
tap_width = 1.0
tap = pcell("ntap1", w=tap_width * 1e-6, l=parallel.finger * 1e-6)
tap_x = axis - tap_width / 2
parallel_x = tap_x - 1.0 - parallel.width
well_x = parallel_x - 0.5
switch_x = well_x - 1.0 - switch.width
bottom_switch_x = common_x - bottom_switch.width / 2

both.place(tap, tap_x, device_y)
both.box("NWell", well_x, device_y - 0.5, 2 * axis - well_x, device_y + parallel.finger + 0.8)
both.label("Metal1", "well", axis, device_y + parallel.finger / 2)

# track_b strap across both PMOS gates
both.box("Metal1", parallel_x + parallel.fingers[0].center().x - 0.13, device_y + parallel.gate_y - 0.13,
         2 * axis - parallel_x - parallel.fingers[0].center().x + 0.13, device_y + parallel.gate_y + 0.13)
both.label("Metal1", "track_b", axis, device_y + parallel.gate_y)

# shared buses
vcm_x = bottom_switch_x - 0.9
both.box("Metal3", vcm_x - 0.3, vcm_y - 0.3, 2 * axis - vcm_x + 0.3, vcm_y + 0.3)
both.box("Metal3", vcm_x - 0.3, bottom_y - 0.3, 2 * axis - vcm_x + 0.3, bottom_y + 0.3)
both.label("Metal3", "vcm", axis, vcm_y)
both.label("Metal3", "bottom", axis, bottom_y)

tie = pcell("ptap1", w=0.8e-6, l=bottom_switch.finger * 1e-6)
for side in sides.values():
    switch.draw(side, switch_x, device_y)
    parallel.draw(side, parallel_x, device_y)
    bottom_switch.draw(side, bottom_switch_x, device_y)

    # input: main and parallel sources in one Metal1 strap
    side.box("Metal1", switch_x, device_y - 0.7, parallel_x + parallel.strips[-1].right, device_y - 0.4)
    side.label("Metal1", "in_{s}", switch_x + switch.width / 2, device_y - 0.55)
    side.label("Metal1", "gate_{s}", (switch.gate[0] + switch.gate[1]) / 2, switch.gate[2])

    # sample plate: TopMetal2 drop from the central column, Metal2 to both drains
    side.via("TopMetal1", "TopMetal2", sample_x, drop_y)
    side.box("TopMetal2", sample_x - 1, stack_y - 1, sample_x + 1, drop_y + 1)
    side.via("Metal2", "TopMetal2", sample_x, stack_y)
    sheet = switch.sheet
    side.box("Metal2", sheet[2] - 0.3, sheet[1], sample_x + 0.35, stack_y)
    drain = parallel.x + parallel.strips[1].center().x
    side.box("Metal2", sheet[2] - 0.3, parallel.sheet[1], drain + 0.1, parallel.sheet[3])
    side.label("TopMetal2", "sample_{s}", sample_x, -0.5 * pitch_y)

    # common plate: Metal4 drop from the outer column onto the bottom switch drain
    landing_y = (bottom_switch.sheet[1] + bottom_switch.sheet[3]) / 2
    side.via("Metal4", "Metal5", common_x, drop_y)
    side.box("Metal4", common_x - 0.5, landing_y, common_x + 0.5, drop_y)
    side.via("Metal2", "Metal4", common_x, landing_y)
    side.label("Metal4", "common_{s}", common_x, -0.5 * pitch_y)

    # bottom gate up to its bus
    gate_x = bottom_switch.gate[1] - 0.5
    side.via("Metal1", "Metal3", gate_x, bottom_switch.gate[2] + 0.33)
    side.box("Metal3", gate_x - 0.3, bottom_switch.gate[2], gate_x + 0.3, bottom_y)

    # vcm: source strap out to the left, Metal2 up to its bus
    side.box("Metal1", vcm_x - 0.35, device_y - 0.7, bottom_switch_x + 0.3, device_y - 0.4)
    side.via("Metal1", "Metal2", vcm_x, device_y - 0.55, columns=2, rows=1)
    side.box("Metal2", vcm_x - 0.3, device_y - 0.55, vcm_x + 0.3, vcm_y)
    side.via("Metal2", "Metal3", vcm_x, vcm_y, columns=2, rows=1)

    # substrate ties beside each NMOS, up to the dummy ring
    for tie_x in (bottom_switch_x - 3.2, switch_x - 1.8):
        side.place(tie, tie_x, device_y)
        side.box("Metal1", tie_x + 0.25, device_y + 0.3, tie_x + 0.55, -0.3)
        side.via("Metal1", "Metal5", tie_x + 0.4, -0.3)
    side.label("Metal1", "vss", bottom_switch_x - 2.8, device_y + bottom_switch.finger / 2)

# vdd has no device in the core; its pin is a Metal3 stub for the level above
both.box("Metal3", axis - 1.0, vcm_y + 0.8, axis + 1.0, vcm_y + 1.2)
both.label("Metal3", "vdd", axis, vcm_y + 1.0)

if labels != set(PORTS):
    raise RuntimeError(f"labels {sorted(labels ^ set(PORTS))} differ from the ports of core")

# OUTPUT
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 700)

# The PNG is committed, so it carries a note of what made it.
note = b"Comment\0Generated by layout/core.py from " + NETLIST.encode()
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
with open(PNG, "rb") as image:
    data = image.read()
with open(PNG, "wb") as image:
    image.write(data[:33] + chunk + data[33:])
