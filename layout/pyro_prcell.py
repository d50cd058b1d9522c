"""Draws pyro_prcell, one cell of the pseudo-resistor chain, and writes its GDS."""

import collections

import gdstk

from sky130 import NPC_CONTACT, NWELL_ENCLOSURE, NWELL_SPACE, VIA1, VIA2, VIA3, command_line
from fingers import Cell as RowCell
from fingers import (BUS_FIRST, BUS_HALF, BUS_PITCH, BUS_SPACE, GATE_CONTACT, LI_HALF, OVER_WIDTH, TAP_HALF, body,
                     group_width, island, levels, row_places, snap, row_fingers as fingers)

Gate = collections.namedtuple("Gate", "net w l down", defaults=[False])  # down: contacted below the diffusion
Island = collections.namedtuple("Island", "nets gates")
Group = collections.namedtuple("Group", "name well lvt islands")  # well None: in the substrate, body on vss
Row = collections.namedtuple("Row", "groups below above over local beside_hold", defaults=[(), (), False])

# DEVICES, one finger a gate
PATH = Gate("g", 4, 6)
PATH_DUMMY = Gate("s", 4, 6, down=True)
DIODE2 = Gate("g", 4, 6)
DIODE2_DUMMY = Gate("m", 4, 6, down=True)
CASCODE = Gate("g", 4, 6)
FOLLOWER = Gate("s", 9.6, 20)
DIODE1 = Gate("m", 10, 20)
LIFT = Gate("n", 2, 20)
LIFT_SOURCE = Gate("pbias", 2, 16)
DROP1 = Gate("w", 10, 8)
DROP2 = Gate("g", 10, 8)
GATE_SINK = Gate("nbias", 2, 16)
SOURCE = Gate("pbias", 2, 4)
SINK = Gate("nbias", 4, 4)


def folded_stack(bottom, top, gate, steps=6):
    """A series stack of two devices a step, folded about its top node so that each half holds one of each pair."""
    nodes = [bottom] + [f"{top}{step}" for step in range(1, steps)] + [top]
    nets = nodes + nodes[-2::-1]
    return Island(nets, [gate] * (len(nets) - 1))


# PLACEMENT, bottom row first
# The met1 bus levels below and above a row are listed nearest first, and a level may hold several nets on
# spans of their own. Diode1 and the follower form a cross-coupled quad over two rows of one well, every
# device with its source on the left. The hold capacitor stands beside the rows marked beside_hold, because
# no well, diffusion, poly, li or met1 edge may lie under it (capm.10).
ROWS = [
    Row([Group("gate_sink", None, False, [island("g", GATE_SINK, "vss")]),
         Group("sink", None, False, [folded_stack("vss", "n", SINK)])],
        below=[("g", "n")], above=["nbias"], over=["n5", "n4", "n3", "n2", "n1"]),
    Row([Group("diode2", "m", True, [island("m", DIODE2_DUMMY, "m", DIODE2, "n", DIODE2, "m", DIODE2, "n", DIODE2, "m",
                                            DIODE2, "n", DIODE2, "m", DIODE2_DUMMY, "m")])],
        below=["n"], above=["g"]),
    Row([Group("path", "s", True, [island("s", PATH_DUMMY, "s"),
                                    island("a", PATH, "s", PATH, "b", PATH, "s", PATH, "a", PATH, "s", PATH, "b"),
                                    island("s", PATH_DUMMY, "s")])],
        below=["a"], above=["g", "b"]),
    Row([Group("drop1", "x", True, [island("x", DROP1, "w", DROP1, "x")]),
         Group("drop2", "w", True, [island("w", DROP2, "g", DROP2, "w")]),
         Group("cascode", "k", True, [island("k", CASCODE, "vss", CASCODE, "k", CASCODE, "vss", CASCODE, "k", CASCODE,
                                             "vss", CASCODE, "k")])],
        below=[("w", "g", "vss")], above=[("w", "g")]),
    Row([Group("lift", "x", True, [island("x", LIFT, "lift", LIFT, "vss")])],
        below=["vss"], above=["n"], local=["lift"], beside_hold=True),
    Row([Group("quad_low", "y", True, [island("y", FOLLOWER, "follower_mid"), island("y", DIODE1, "diode1_mid")])],
        below=[("follower_mid", "diode1_mid")], above=["s", "m"], beside_hold=True),
    Row([Group("quad_high", "y", True, [island("diode1_mid", DIODE1, "m"), island("follower_mid", FOLLOWER, "k")])],
        below=[("m", "follower_mid", "k"), "diode1_mid"], above=[("m", "s")], beside_hold=True),
    Row([Group("lift_source", "vdd", False, [island("x", LIFT_SOURCE, "vdd")]),
         Group("source", "vdd", False, [folded_stack("vdd", "y", SOURCE)])],
        below=[("x", "y")], above=["pbias"], over=["y5", "y4", "y3", "y2", "y1"]),
]

# Vertical met2, one x a net, all left of the hold capacitor. The chain nodes a and b share a column, so that
# the cells of the chain join by abutment.
TRUNK_X = {"vdd": 2.0, "pbias": 3.0, "nbias": 4.0, "x": 15.0, "m": 20.9, "follower_mid": 22.0, "w": 20.0,
           "y": 25.0, "g": 30.0, "s": 31.0, "a": 36.5, "b": 36.5, "k": 38.5, "diode1_mid": 39.4, "n": 40.3,
           "vss": 41.6}
RAILS = ["vdd", "vss", "pbias", "nbias"]
PORTS = ["vdd", "vss", "a", "b", "pbias", "nbias"]
RAIL_HALF = 0.2
TRUNK_HALF = 0.15
# pbias must follow vdd through a supply step, so every fF from it to a net that does not is kept small. Its
# rail runs on met3 over a wider vdd rail, and only a short met2 island at x = 3.0 drops it to its bus, which
# took its coupling to nbias from 4.1 fF to 0.58 fF. Its 10.6 fF to the substrate stayed, and the bias
# block's plates to vdd carry the rest of the repair.
VDD_RAIL_HALF = 0.4
PBIAS_RAIL_HALF = 0.15
PBIAS_WELL_OVERHANG = 0.2  # vdd well beyond the pbias bus of the source row, so that its bus faces vdd

# GEOMETRY (um)
LEFT = 0.9                 # diffusion of the first group of every row
BOTTOM = 0.3               # lowest implant of the first row
EDGE = 0.64                # half the well space, so that stacked cells keep it

# HOLD CAPACITOR, right of the quad and the lift
HOLD_SIDE = 31.5
HOLD_CLEARANCE = 0.5       # capm to the nearest well or conductor below met2
PLATE_ENCLOSURE = 0.2      # met3 beyond capm
TOP_PLATE_INSET = 0.195    # met4 inside capm
VIA3_PITCH = 1.2
# Both plates are strapped left of capm. Magic keeps other met3 1.34 um from capm, and the vss via2 is
# kept as far. The kit's KLayout deck reads a met3 or met4 strap of 3 um or less as too close to the plate
# it joins, so the bottom plate's met3 runs on to the vss rail and the top plate's strap is wider.
VIA2_TO_CAP = 1.4
ISLAND_SPACE_TO_CAP = 1.4
ISLAND_HALF = 0.4
WIDE_METAL = 3.2
WIDE_SPACE = 0.4           # met3 next to a plate wider than 3 um


def row_height(row):
    return max(gate.w for group in row.groups for item in group.islands for gate in item.gates)


def row_bottom(row, y0):
    """The lowest shape of a row, the edge of its tap strip's well or implant."""
    return y0 - BUS_FIRST - BUS_PITCH * len(levels(row.below)) - TAP_HALF - NWELL_ENCLOSURE


def row_top(row, y0):
    """The highest shape of a row, its top bus or the poly and npc round its top gate contacts."""
    return y0 + row_height(row) + GATE_CONTACT + BUS_PITCH * (len(levels(row.above)) - 1) + NPC_CONTACT / 2


def row_right(row, groups):
    """The right edge of a row's last well or implant."""
    group, x = groups[-1]
    return x + group_width(group) + NWELL_ENCLOSURE


def placement():
    """Rows as (row, y of the diffusions' bottom edge, [(group, x of its first diffusion)])."""
    placed = []
    under = BUS_FIRST + TAP_HALF + NWELL_ENCLOSURE  # below the last bus level, down to the well's edge
    for row in ROWS:
        below = len(levels(row.below))
        if not placed:
            y = BOTTOM + under + BUS_PITCH * below
        else:
            previous, previous_y, _ = placed[-1]
            y = previous_y + row_height(previous) + NWELL_ENCLOSURE + NWELL_SPACE + under + BUS_PITCH * below

            # room for the hold capacitor above the rows beside it
            if previous.beside_hold and not row.beside_hold:
                first = next(index for index, (other, *_) in enumerate(placed) if other.beside_hold)
                floor = row_top(*placed[first - 1][:2]) + HOLD_CLEARANCE
                y = max(y, floor + HOLD_SIDE + HOLD_CLEARANCE + (y - row_bottom(row, y)))
        placed.append((row, snap(y), row_places(row.groups, LEFT)))
    return placed


class Cell(RowCell):
    """The drawing and the bus connections gathered while the rows are drawn."""

    def __init__(self, name):
        super().__init__(name)
        self.wells = []                             # (net, x0, y0, x1, y1)


def draw_row(cell, row, y0, groups):
    """One row of groups, its buses and tap strips. Neighbouring groups on one body share a tap strip."""
    below = levels(row.below)
    above = levels(row.above)
    below_y = [y0 - BUS_FIRST - BUS_PITCH * level for level in range(len(below))]
    tap_y = y0 - BUS_FIRST - BUS_PITCH * len(below)
    height = row_height(row)
    contact_y = y0 + height + GATE_CONTACT
    above_y = [contact_y + BUS_PITCH * level for level in range(len(above))]
    over_pitch = min(0.6, (height - 0.5) / max(len(row.over) - 1, 1))
    over_y = {net: y0 + 0.25 + over_pitch * level for level, net in enumerate(row.over)}

    def level_of(net, table, ys):
        for level, nets in enumerate(table):
            if net in nets:
                return ys[level]
        return None

    def bus_below(net):
        return level_of(net, below, below_y)

    def bus_above(net):
        return level_of(net, above, above_y)

    for group, x in groups:
        gates, diffusions = fingers(group, x)
        x0, x1 = x, snap(x + group_width(group))
        group_height = max(gate.w for item in group.islands for gate in item.gates)
        own_contact_y = y0 + group_height + GATE_CONTACT  # a group lower than its row reaches the buses in li
        p_type = group.well is not None

        # diffusion, implants, wells
        cell.diffusions(gates, x0, x1, y0, group_height, p_type, group.lvt)
        if p_type:
            well_top = y0 + group_height + NWELL_ENCLOSURE
            well_left = x0 - NWELL_ENCLOSURE
            if group.well == "vdd" and (bus := level_of("pbias", above, above_y)) is not None:
                well_top = bus + BUS_HALF + PBIAS_WELL_OVERHANG
                well_left = min(well_left, TRUNK_X["pbias"] - 0.2 - PBIAS_WELL_OVERHANG)
            cell.wells.append((group.well, snap(well_left), snap(tap_y - TAP_HALF - NWELL_ENCLOSURE),
                               snap(x1 + NWELL_ENCLOSURE), snap(well_top)))

        # tap strip, its li and its met1 bus
        cell.tap_strip(x0, x1, tap_y, p_type)
        cell.tap_bus(body(group), x0, x1, tap_y)
        cell.tap_licons(x0, x1, tap_y)

        # diffusion contacts and their way to the buses
        for net, centre, diffusion_height in diffusions:
            top = cell.diffusion_licons(centre, y0, diffusion_height)
            if net == body(group):
                cell.box("li", centre - LI_HALF, tap_y, centre + LI_HALF, top)
            elif net in row.local:
                cell.box("li", centre - LI_HALF, y0, centre + LI_HALF, top)
            elif net in over_y:
                cell.box("li", centre - LI_HALF, y0, centre + LI_HALF, top)
                cell.mcon(centre, over_y[net])
                cell.buses[("over", over_y[net], net)].append(centre)
            else:
                cell.to_bus(net, centre, y0, top, bus_below, bus_above, group.name)

        # gates and their contacts
        cell.gate_contacts(gates, body(group), y0, own_contact_y, tap_y, bus_below, bus_above, group.name)


def draw_buses(cell):
    spans = collections.defaultdict(list)
    for key, xs in cell.buses.items():
        if key[0] == "over":
            _, y, net = key
            cell.box("met1", min(xs) - 0.2, y - OVER_WIDTH / 2, max(xs) + 0.2, y + OVER_WIDTH / 2)
            continue
        y, net = key
        if net in TRUNK_X:
            xs = xs + [TRUNK_X[net]]
        cell.box("met1", min(xs) - 0.2, y - BUS_HALF, max(xs) + 0.2, y + BUS_HALF)
        spans[y].append((min(xs) - 0.2, max(xs) + 0.2, net))

    # nets that share a level
    for y, level in spans.items():
        level.sort()
        for (_, right, net), (left, _, other) in zip(level, level[1:]):
            if left - right < BUS_SPACE - 1e-6:
                raise ValueError(f"the {net} and {other} buses meet at y = {y:.3f}")


def draw_trunks(cell, height, hold):
    vias = collections.defaultdict(list)
    for key in cell.buses:
        if key[0] != "over":
            vias[key[1]].append(key[0])
    for net, y, x0, x1 in cell.taps:
        if not x0 + 0.2 <= TRUNK_X[net] <= x1 - 0.2:
            raise ValueError(f"the {net} trunk misses a tap strip of its net")
        vias[net].append(y)
    ends = {net: list(ys) for net, ys in vias.items()}
    for net, y in hold.items():
        ends[net].append(y)

    # The path row's a bus lies below its b bus, so a runs down to the bottom edge and b up to the top.
    ends["a"].append(0.0)
    ends["b"].append(height)
    for net in RAILS:
        ends[net] += [0.0, height]

    for net, ys in ends.items():
        x = TRUNK_X[net]
        half = {"vdd": VDD_RAIL_HALF}.get(net, RAIL_HALF if net in RAILS else TRUNK_HALF)
        if net == "pbias":
            ys = vias[net]
        low = min(ys) if min(ys) == 0.0 else min(ys) - 0.2
        high = max(ys) if max(ys) == height else max(ys) + 0.2
        cell.box("met2", x - half, low, x + half, high)
        for y in vias[net]:
            cell.square("via1", x, y, VIA1)
        if net == "pbias":
            draw_pbias_rail(cell, height, vias[net])
        elif net in PORTS:
            cell.draw.label("met2", net, x, snap(height - 0.3 if net == "b" else 0.3))


def draw_pbias_rail(cell, height, ys):
    """pbias's met3 rail over the vdd rail, joined to its met2 island by a via2 and a met3 jog at each bus."""
    rail = TRUNK_X["vdd"]
    island = TRUNK_X["pbias"]
    cell.box("met3", rail - PBIAS_RAIL_HALF, 0.0, rail + PBIAS_RAIL_HALF, height)
    for y in ys:
        cell.square("via2", island, y, VIA2)
        cell.box("met3", rail - PBIAS_RAIL_HALF, y - PBIAS_RAIL_HALF, island + 0.2, y + PBIAS_RAIL_HALF)
        cell.box("met3", island - 0.2, y - 0.2, island + 0.2, y + 0.2)  # 0.1 round the via2
    cell.draw.label("met3", "pbias", rail, 0.3)


def hold_place(placed):
    """The hold capacitor's capm as (x0, y0), right of the rows beside it and centred on their height."""
    band = [index for index, (row, *_) in enumerate(placed) if row.beside_hold]
    floor = row_top(*placed[band[0] - 1][:2]) + HOLD_CLEARANCE
    ceiling = row_bottom(*placed[band[-1] + 1][:2]) - HOLD_CLEARANCE
    if ceiling - floor < HOLD_SIDE - 0.01:
        raise ValueError("the hold capacitor does not fit beside its rows")
    right = max(row_right(row, groups) for row, _, groups in (placed[index] for index in band))
    x0 = max(right + HOLD_CLEARANCE, TRUNK_X["vss"] + VIA2_TO_CAP,
             TRUNK_X["n"] + ISLAND_HALF + ISLAND_SPACE_TO_CAP)
    return snap(x0), snap((floor + ceiling - HOLD_SIDE) / 2)


def draw_hold(cell, placed):
    """The hold capacitor with its bottom plate on the vss rail and its top plate on the n trunk."""
    x0, y0 = hold_place(placed)
    x1, y1 = snap(x0 + HOLD_SIDE), snap(y0 + HOLD_SIDE)
    rail = TRUNK_X["vss"]
    trunk = TRUNK_X["n"]
    plate_left = snap(rail - 0.3)
    if trunk + ISLAND_HALF + WIDE_SPACE > plate_left:
        raise ValueError("the n island is too close to the bottom plate")

    cell.box("capm", x0, y0, x1, y1)
    cell.box("met3", plate_left, y0 - PLATE_ENCLOSURE, x1 + PLATE_ENCLOSURE, y1 + PLATE_ENCLOSURE)
    cell.box("met4", x0 + TOP_PLATE_INSET, y0 + TOP_PLATE_INSET, x1 - TOP_PLATE_INSET, y1 - TOP_PLATE_INSET)
    count = int((HOLD_SIDE - 0.6) / VIA3_PITCH) + 1
    first = (HOLD_SIDE - (count - 1) * VIA3_PITCH) / 2
    for row in range(count):
        for column in range(count):
            cell.square("via3", snap(x0 + first + column * VIA3_PITCH), snap(y0 + first + row * VIA3_PITCH), VIA3)

    # bottom plate, its met3 carried on over the vss rail
    vss_y = snap(y0 + 1.0)
    cell.square("via2", rail, vss_y, VIA2)

    # top plate, a wide met4 strap out to a met3 island on the n trunk
    n_y = snap((y0 + y1) / 2)
    cell.box("met4", trunk - ISLAND_HALF, n_y - WIDE_METAL / 2, x0 + 1.0, n_y + WIDE_METAL / 2)
    cell.box("met3", trunk - ISLAND_HALF, n_y - ISLAND_HALF, trunk + ISLAND_HALF, n_y + ISLAND_HALF)
    cell.square("via3", trunk, n_y, VIA3)
    cell.square("via2", trunk, n_y, VIA2)
    return {"vss": vss_y, "n": n_y}


def draw_wells(cell):
    """Each group's well, joined to the well of the same net beside it or in the next row where they face."""
    for net, *corners in cell.wells:
        cell.box("nwell", *corners)
    for first in cell.wells:
        for second in cell.wells:
            if first[0] != second[0]:
                continue
            if 0 < second[2] - first[4] <= NWELL_SPACE + 0.01:
                left, right = max(first[1], second[1]), min(first[3], second[3])
                if right > left:
                    cell.box("nwell", left, first[4], right, second[2])
            if 0 < second[1] - first[3] <= NWELL_SPACE + 0.01:
                bottom, top = max(first[2], second[2]), min(first[4], second[4])
                if top > bottom:
                    cell.box("nwell", first[3], bottom, second[1], top)


def build(name="pyro_prcell"):
    cell = Cell(name)
    placed = placement()
    for row, y0, groups in placed:
        draw_row(cell, row, y0, groups)
    row, y0, _ = placed[-1]
    height = snap(y0 + row_height(row) + NWELL_ENCLOSURE + EDGE)
    draw_wells(cell)
    hold = draw_hold(cell, placed)
    draw_buses(cell)
    draw_trunks(cell, height, hold)
    return cell.draw.cell


def merged_wells(top):
    """The n-wells as drawn, each a polygon of its own."""
    shapes = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (64, 20)]
    return gdstk.boolean(shapes, [], "or", layer=64, datatype=20)


def finger_map():
    """Every row top first, each gate as its device's name."""
    lines = []
    for row, y0, groups in reversed(placement()):
        words = []
        for group, x in groups:
            words += [device_name(group, item, index) for item, index, *_ in fingers(group, x)[0]]
        lines.append(" ".join(words))
    return "\n".join(lines)


QUAD_DEVICES = {frozenset({"y", "follower_mid"}): "follower1", frozenset({"follower_mid", "k"}): "follower2",
                frozenset({"y", "diode1_mid"}): "diode1a", frozenset({"diode1_mid", "m"}): "diode1b"}


def device_name(group, item, index):
    """The schematic device that a finger belongs to, or 'dummy'."""
    gate = item.gates[index]
    nets = {item.nets[index], item.nets[index + 1]}
    if gate.down:
        return "dummy"
    if group.name == "path":
        return "path_a" if "a" in nets else "path_b"
    if group.name.startswith("quad"):
        return QUAD_DEVICES[frozenset(nets)]
    if group.name == "lift":
        return "lift1" if "x" in nets else "lift2"
    return group.name


def main():
    command_line(__doc__, build, finger_map, "print the fingers of every row and the cell's size, and draw nothing")


if __name__ == "__main__":
    main()
