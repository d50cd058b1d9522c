"""Draws pyro_ota, the channel's two-stage OTA, and writes its GDS."""

import collections

import gdstk

from sky130 import MIM_VIA_ENCLOSURE, NWELL_ENCLOSURE, VIA1, VIA2, VIA3, command_line
from fingers import Cell as RowCell
from fingers import (BUS_FIRST, BUS_HALF, BUS_PITCH, BUS_SPACE, GATE_CONTACT, LI_HALF, TAP_HALF, body, group_width,
                     island, row_places, snap, row_fingers as fingers)

Gate = collections.namedtuple("Gate", "net w l down", defaults=[False])  # down: contacted below the diffusion
Island = collections.namedtuple("Island", "nets gates")
Group = collections.namedtuple("Group", "name well lvt islands")  # well None: in the substrate, body on vss

# DEVICES, one finger a device
SOURCE = Gate("pbias", 2, 4)
INP = Gate("inp", 10, 8)
INN = Gate("inn", 10, 8)
PAIR_DUMMY = Gate("tail", 10, 8, down=True)
CREF = Gate("vss", 8, 4, down=True)
MIRROR = Gate("mirror", 2, 16)
SINK = Gate("stage1", 8, 4)
CLAMP = Gate("cgate", 2, 8)


# PLACEMENT, one row left to right
# The pair is an ABBA quad about its two tail strips, so both halves of each side share one centroid, with
# a dummy at each end tied to the tail well. The 2/4 units on pbias share one island in the vdd well.
GROUPS = [
    Group("sources", "vdd", False, [island("tail", SOURCE, "vdd", SOURCE, "out", SOURCE, "vdd", SOURCE, "feed1",
                                           SOURCE, "feed2", SOURCE, "feed3", SOURCE, "cgate")]),
    Group("pair", "tail", True, [island("tail", PAIR_DUMMY, "tail"),
                                 island("stage1", INP, "tail", INN, "mirror", INN, "tail", INP, "stage1"),
                                 island("tail", PAIR_DUMMY, "tail")]),
    Group("cref", "cref", True, [island("vss", CREF, "cref")]),
    Group("mirror", None, False, [island("mirror", MIRROR, "vss", MIRROR, "stage1")]),
    Group("sink", None, False, [island("out", SINK, "vss")]),
    Group("clamp", None, False, [island("vdd", CLAMP, "out", CLAMP, "vdd", CLAMP, "out"),
                                 island("cgate", CLAMP, "cref")]),
]
DEVICE_NAMES = {
    "sources": ["tail", "source1", "source2", "feed1", "feed2", "feed3", "feed4"],
    "pair": ["dummy", "inp1", "inn1", "inn2", "inp2", "dummy"],
    "cref": ["cref"],
    "mirror": ["diode", "load"],
    "sink": ["sink"],
    "clamp": ["clamp1", "clamp2", "clamp3", "cdiode"],
}

# Bus levels below and above the row, nearest first. A level may hold several nets on spans of their own.
BELOW = [("tail", "vss"), ("out",), ("vdd",), ("cref",)]
ABOVE = [("pbias", "inp"), ("inn",), ("mirror",), ("stage1",), ("cgate",)]
LOCAL = ["feed1", "feed2", "feed3"]
PORTS = ["vdd", "vss", "inp", "inn", "out", "pbias"]

# GEOMETRY (um)
TRUNK_HALF = 0.15

# ZERO RESISTOR
# Eight p+ poly strips of 0.35 um, each one device, joined end to end in li at alternate ends. The 66/13
# marker is drawn exactly 250 um long, because Magic takes the body between the contact heads and adds back
# the 0.08 um by which the marker reaches into each head.
RPM = (86, 20)
POLY_RESISTOR = (66, 13)
STRIPS = 8
STRIP_LENGTH = 250.0
STRIP_WIDTH = 0.35
STRIP_PITCH = 1.0
HEAD = 2.1                 # poly beyond the marker at each end
HEAD_CONTACT = (0.02, 2.0)  # licon of 0.19 x 2.0 um, from the marker's end
SLOT = 0.19
RPM_BEYOND = (2.3, 0.46)   # along and across the strips
PSDM_BEYOND = (2.21, 0.11)
NPC_BEYOND = (2.195, 0.095)
RESISTOR_BOTTOM = 0.9      # centre of the lowest strip
BAND_GAP = 1.0             # resistor implant to the tap strips' wells

# MILLER CAPACITOR, left of both bands
MIM_SIDE = 24.0
MIM_X = 0.2
MIM_Y = 0.7
PLATE_ENCLOSURE = 0.2
# met4 reaches only 1.5 um over the plate's edge, where via3 contacts it, because Magic counts met4 over
# met3 as wiring from zero to out even where capm screens it.
OVERLAP = 1.5
VIA3_SPACE = 0.2
MET4_VIA3_ENCLOSURE = 0.065
VIA2_TO_CAP = 1.4          # out's via2 on the bottom plate, as far from capm as Magic keeps other met3
WIDE_METAL = 3.2           # top plate strap, wider than the kit deck's 3 um strap test
WIDE_SPACE = 0.4
ISLAND_HALF = 0.4
ZERO_ISLAND_Y = 4.0

# TRUNKS, vertical met2 at one x a net, the ports running on to the top edge
OUT_X = MIM_X + MIM_SIDE + VIA2_TO_CAP
PLATE_RIGHT = OUT_X + 0.3
ZERO_X = PLATE_RIGHT + WIDE_SPACE + ISLAND_HALF
STAGE1_X = 28.98           # over the top strip's left contact
LEFT = 30.2                # first diffusion of the row
MARKER_X = 30.0            # left end of every strip's marker


def row_height():
    return max(gate.w for group in GROUPS for item in group.islands for gate in item.gates)


def strip_y(index):
    """Centre of strip index (0 is stage1's, at the top of the band)."""
    return RESISTOR_BOTTOM + (STRIPS - 1 - index) * STRIP_PITCH


def row_y():
    """Bottom edge of the row's diffusions."""
    band_top = strip_y(0) + STRIP_WIDTH / 2 + RPM_BEYOND[1]
    return snap(band_top + BAND_GAP + NWELL_ENCLOSURE + TAP_HALF + BUS_FIRST + BUS_PITCH * len(BELOW))


def placement():
    """Every group as (group, x of its first diffusion)."""
    return row_places(GROUPS, LEFT)


def level_y():
    y0 = row_y()
    below = {net: snap(y0 - BUS_FIRST - BUS_PITCH * level) for level, nets in enumerate(BELOW) for net in nets}
    contact_y = y0 + row_height() + GATE_CONTACT
    above = {net: snap(contact_y + BUS_PITCH * level) for level, nets in enumerate(ABOVE) for net in nets}
    tap_y = snap(y0 - BUS_FIRST - BUS_PITCH * len(BELOW))
    return below, above, tap_y


def trunk_x():
    """x of each net's trunk, on the tap strip of its body or near the devices that it joins."""
    groups = dict((group.name, x) for group, x in placement())
    pair_gates = fingers(GROUPS[1], groups["pair"])[0]
    inp_x = snap((pair_gates[1][3] + pair_gates[1][4]) / 2 + 1.0)
    inn_x = snap((pair_gates[2][3] + pair_gates[2][4]) / 2 - 1.0)
    return {
        "out": OUT_X, "zero": ZERO_X, "stage1": STAGE1_X,
        "vdd": snap(groups["sources"] + 1.0), "pbias": snap(groups["sources"] + 2.0),
        "tail": snap(groups["pair"] + 1.0), "inp": inp_x, "inn": inn_x,
        "cref": snap(groups["cref"] + group_width(GROUPS[2]) - 1.0),
        "vss": snap(groups["mirror"] + 1.0),
    }


class Cell(RowCell):
    """The drawing and the bus connections gathered while the row is drawn."""

    def __init__(self, name):
        super().__init__(name)
        self.wells = []                             # (net, x0, y0, x1, y1)

    def marker(self, layer, x0, y0, x1, y1):
        """A layer that only the resistor needs, given as (layer, datatype)."""
        self.draw.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *layer))


def draw_row(cell):
    y0 = row_y()
    below, above, tap_y = level_y()
    height = row_height()
    contact_y = y0 + height + GATE_CONTACT

    for group, x in placement():
        gates, diffusions = fingers(group, x)
        x0, x1 = x, snap(x + group_width(group))
        group_height = max(gate.w for item in group.islands for gate in item.gates)
        own_contact_y = y0 + group_height + GATE_CONTACT
        p_type = group.well is not None

        # diffusion, implants, wells
        cell.diffusions(gates, x0, x1, y0, group_height, p_type, group.lvt)
        if p_type:
            cell.box("nwell", x0 - NWELL_ENCLOSURE, tap_y - TAP_HALF - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE,
                     y0 + group_height + NWELL_ENCLOSURE)

        # tap strip, its li and its met1
        cell.tap_strip(x0, x1, tap_y, p_type)
        cell.tap_bus(body(group), x0, x1, tap_y)
        cell.tap_licons(x0, x1, tap_y)

        # diffusion contacts and their way to the buses
        for net, centre, diffusion_height in diffusions:
            top = cell.diffusion_licons(centre, y0, diffusion_height)
            if net == body(group):
                cell.box("li", centre - LI_HALF, tap_y, centre + LI_HALF, top)
            elif net in LOCAL:
                cell.box("li", centre - LI_HALF, y0, centre + LI_HALF, top)
            else:
                cell.to_bus(net, centre, y0, top, below.get, above.get, group.name)

        # gates and their contacts
        cell.gate_contacts(gates, body(group), y0, snap(own_contact_y), tap_y, below.get, above.get, group.name)
    return contact_y


def draw_buses(cell, trunks):
    spans = collections.defaultdict(list)
    for (y, net), xs in cell.buses.items():
        if net in trunks:
            xs = xs + [trunks[net]]
        cell.box("met1", min(xs) - 0.2, y - BUS_HALF, max(xs) + 0.2, y + BUS_HALF)
        spans[y].append((min(xs) - 0.2, max(xs) + 0.2, net))
    for y, level in spans.items():
        level.sort()
        for (_, right, net), (left, _, other) in zip(level, level[1:]):
            if left - right < BUS_SPACE - 1e-6:
                raise ValueError(f"the {net} and {other} buses meet at y = {y:.3f}")


def draw_resistor(cell):
    """The zero resistor's strips, stage1 at the top strip's left end and zero at the bottom strip's."""
    left, right = MARKER_X, MARKER_X + STRIP_LENGTH
    top, bottom = strip_y(0) + STRIP_WIDTH / 2, strip_y(STRIPS - 1) - STRIP_WIDTH / 2
    cell.marker(RPM, left - RPM_BEYOND[0], bottom - RPM_BEYOND[1], right + RPM_BEYOND[0], top + RPM_BEYOND[1])
    cell.box("psdm", left - PSDM_BEYOND[0], bottom - PSDM_BEYOND[1], right + PSDM_BEYOND[0], top + PSDM_BEYOND[1])
    cell.box("npc", left - NPC_BEYOND[0], bottom - NPC_BEYOND[1], right + NPC_BEYOND[0], top + NPC_BEYOND[1])

    heads = {}
    for index in range(STRIPS):
        y = strip_y(index)
        y0, y1 = y - STRIP_WIDTH / 2, y + STRIP_WIDTH / 2
        cell.box("poly", left - HEAD, y0, right + HEAD, y1)
        cell.marker(POLY_RESISTOR, left, y0, right, y1)
        for side, (start, end) in (("left", (left - HEAD_CONTACT[0] - HEAD_CONTACT[1], left - HEAD_CONTACT[0])),
                                   ("right", (right + HEAD_CONTACT[0], right + HEAD_CONTACT[0] + HEAD_CONTACT[1]))):
            cell.box("licon", start, y - SLOT / 2, end, y + SLOT / 2)
            cell.box("li", start - 0.08, y0, end + 0.08, y1)
            heads[(index, side)] = ((start + end) / 2, y)

    # links at alternate ends, the first on the right
    for index in range(STRIPS - 1):
        side = "right" if index % 2 == 0 else "left"
        (x, upper), (_, lower) = heads[(index, side)], heads[(index + 1, side)]
        cell.box("li", x - 0.9, lower, x + 0.9, upper)
    return heads[(0, "left")], heads[(STRIPS - 1, "left")]


def via1_pad(cell, x, y):
    cell.square("via1", x, y, VIA1)
    cell.box("met1", x - 0.2, y - BUS_HALF, x + 0.2, y + BUS_HALF)


def draw_terminals(cell, stage1_head, zero_head, trunks, above):
    """stage1's trunk drops onto the top strip's head, and zero's met1 runs left from the bottom strip's head."""
    x, y = stage1_head
    cell.mcon(x, y)
    cell.box("met1", min(x, trunks["stage1"]) - 0.2, y - BUS_HALF, max(x, trunks["stage1"]) + 0.2, y + BUS_HALF)
    cell.square("via1", trunks["stage1"], y, VIA1)
    cell.square("via1", trunks["stage1"], above["stage1"], VIA1)
    cell.box("met2", trunks["stage1"] - TRUNK_HALF, y - 0.2, trunks["stage1"] + TRUNK_HALF, above["stage1"] + 0.2)

    x, y = zero_head
    cell.mcon(x, y)
    cell.box("met1", trunks["zero"] - 0.2, y - BUS_HALF, x + 0.2, y + BUS_HALF)
    cell.square("via1", trunks["zero"], y, VIA1)
    cell.box("met2", trunks["zero"] - TRUNK_HALF, y - 0.2, trunks["zero"] + TRUNK_HALF, ZERO_ISLAND_Y + 0.4)


def via3_field(cell, x0, y0, x1, y1):
    """via3 cuts filling a rectangle, centred in it."""
    pitch = VIA3 + VIA3_SPACE
    columns = int((x1 - x0 + VIA3_SPACE) / pitch + 1e-9)
    rows = int((y1 - y0 + VIA3_SPACE) / pitch + 1e-9)
    left = x0 + (x1 - x0 - columns * pitch + VIA3_SPACE) / 2
    bottom = y0 + (y1 - y0 - rows * pitch + VIA3_SPACE) / 2
    for row in range(rows):
        for column in range(columns):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            cell.box("via3", x, y, x + VIA3, y + VIA3)


def draw_miller(cell, trunks, out_y):
    """The Miller capacitor, its bottom plate carried on to out's trunk, its top plate strapped in met4 to zero."""
    x0, y0 = MIM_X, MIM_Y
    x1, y1 = x0 + MIM_SIDE, y0 + MIM_SIDE
    cell.box("capm", x0, y0, x1, y1)
    cell.box("met3", x0 - PLATE_ENCLOSURE, y0 - PLATE_ENCLOSURE, PLATE_RIGHT, y1 + PLATE_ENCLOSURE)

    # bottom plate on out
    cell.square("via2", trunks["out"], out_y, VIA2)

    # top plate on zero, through a met3 island clear of the bottom plate
    zero = trunks["zero"]
    y = ZERO_ISLAND_Y
    strap = (x1 - OVERLAP, y - WIDE_METAL / 2, zero + ISLAND_HALF, y + WIDE_METAL / 2)
    cell.box("met4", *strap)
    via3_field(cell, strap[0] + MET4_VIA3_ENCLOSURE, strap[1] + MET4_VIA3_ENCLOSURE, x1 - MIM_VIA_ENCLOSURE,
               strap[3] - MET4_VIA3_ENCLOSURE)
    cell.box("met3", zero - ISLAND_HALF, y - ISLAND_HALF, zero + ISLAND_HALF, y + ISLAND_HALF)
    cell.square("via3", zero, y, VIA3)
    cell.square("via2", zero, y, VIA2)
    cell.box("met2", zero - 0.2, y - 0.2, zero + 0.2, y + 0.2)
    return y1 + PLATE_ENCLOSURE


def draw_trunks(cell, trunks, height):
    """Each net's met2 trunk with a via1 on each of its buses and tap strips, and the ports up to the top edge."""
    vias = collections.defaultdict(list)
    for y, net in cell.buses:
        if net in trunks:
            vias[net].append(y)
    for net, y, x0, x1 in cell.taps:
        if net in trunks:
            if not x0 + 0.2 <= trunks[net] <= x1 - 0.2:
                raise ValueError(f"the {net} trunk misses a tap strip of its net")
            vias[net].append(y)
    for net, ys in vias.items():
        if net == "stage1":
            continue
        x = trunks[net]
        high = height if net in PORTS else max(ys) + 0.2
        cell.box("met2", x - TRUNK_HALF, min(ys) - 0.2, x + TRUNK_HALF, high)
        for y in ys:
            cell.square("via1", x, y, VIA1)
        if net in PORTS:
            cell.draw.label("met2", net, x, snap(height - 0.3))


def build(name="pyro_ota"):
    cell = Cell(name)
    trunks = trunk_x()
    below, above, _ = level_y()
    draw_row(cell)
    stage1_head, zero_head = draw_resistor(cell)
    draw_terminals(cell, stage1_head, zero_head, trunks, above)
    plate_top = draw_miller(cell, trunks, snap(MIM_Y + MIM_SIDE - 4.0))
    height = snap(max(plate_top, max(above.values()) + BUS_HALF + 0.4))
    draw_buses(cell, trunks)
    draw_trunks(cell, trunks, height)
    return cell.draw.cell


def device_name(group, index):
    """The schematic device that a group's finger belongs to, or 'dummy'."""
    return DEVICE_NAMES[group.name][index]


def finger_map():
    words = []
    for group, x in placement():
        for index, (item, _, gate, left, right) in enumerate(fingers(group, x)[0]):
            words.append(f"{device_name(group, index)}@{(left + right) / 2:.2f}")
    return " ".join(words)


def main():
    command_line(__doc__, build, finger_map, "print every finger's device and x, and the cell's size, and draw nothing")


if __name__ == "__main__":
    main()
