"""Draws pyro_buffer, the output follower in its own n-well on out with its source units above it, and writes its GDS."""

from fingers import (NWELL_ENCLOSURE, TAP_HALF, Cell, Gate, Group, extent, group_height, group_width, island, snap,
                     tap_offset)
from sky130 import IMPLANT_ENCLOSURE, NWELL_SPACE, command_line

# FOLLOWER, four slices sharing their drains on vss, in a well on out
FOLLOWER = Gate("in", 40, 2)
FOLLOWERS = Group("follower", [island("vss", FOLLOWER, "out", FOLLOWER, "vss", FOLLOWER, "out", FOLLOWER, "vss")],
                  well="out", lvt=True, below=["vss"], above=["in"])

# SOURCE UNITS at pbias, in the vdd well above
SOURCE = Gate("pbias", 2, 4)
SOURCES = Group("source", [island("vdd", SOURCE, "out", SOURCE, "vdd", SOURCE, "out", SOURCE, "vdd")],
                well="vdd", below=["out"], above=["pbias"])

# The follower's diffusion is 40 um tall, so n-tap columns on out stand at both sides of it: a tap strip
# below alone would leave its upper half more than 15 um from a tap (LU.3).
COLUMN_OFFSET = 0.44       # diffusion edge to a column's centre, 0.27 um of diff to tap

# TRUNKS (x, um): vss, in and out leave at the bottom edge, vdd and pbias at the top edge
VSS_X = 0.5
IN_X = 1.2
GROUP_X = 2.1
OUT_X = 12.4
PBIAS_X = 19.6
VDD_X = 20.3
ROW_Y = 1.5


def rows():
    """Each group with the x and y of its first diffusion's bottom-left corner."""
    _, _, _, follower_top = extent(FOLLOWERS, GROUP_X, ROW_Y)
    well_top = ROW_Y + group_height(FOLLOWERS) + NWELL_ENCLOSURE
    source_y = snap(max(well_top + NWELL_SPACE + NWELL_ENCLOSURE + TAP_HALF, follower_top + 0.3) + tap_offset(SOURCES))
    return [(FOLLOWERS, GROUP_X, ROW_Y), (SOURCES, GROUP_X, source_y)]


def draw_columns(cell):
    tap_y = snap(ROW_Y - tap_offset(FOLLOWERS))
    top = ROW_Y + group_height(FOLLOWERS)
    right = GROUP_X + group_width(FOLLOWERS)
    for x in (GROUP_X - COLUMN_OFFSET, right + COLUMN_OFFSET):
        cell.tap_column(snap(x), tap_y - TAP_HALF, top, "out", tap_y, implant="nsdm")

    # the columns join the tap strip below, so that no sliver of implant lies between them
    left, right = GROUP_X - COLUMN_OFFSET, right + COLUMN_OFFSET
    cell.box("tap", left, tap_y - TAP_HALF, right, tap_y + TAP_HALF)
    cell.box("nsdm", left, tap_y - TAP_HALF - IMPLANT_ENCLOSURE, right, tap_y + TAP_HALF + IMPLANT_ENCLOSURE)
    cell.box("nwell", left - TAP_HALF - NWELL_ENCLOSURE, tap_y - TAP_HALF - NWELL_ENCLOSURE,
             right + TAP_HALF + NWELL_ENCLOSURE, top + NWELL_ENCLOSURE)


def build(name="pyro_buffer"):
    cell = Cell(name)
    placed = rows()
    for group, x, y in placed:
        cell.group(group, x, y)
    draw_columns(cell)
    _, _, _, top = extent(SOURCES, *placed[-1][1:])
    height = snap(top + 0.3)
    bus = {net: max(y for y, other, _ in cell.buses if other == net) for net in ("vss", "in", "out")}
    pbias_y = min(y for y, net, _ in cell.buses if net == "pbias")
    vdd_y = min(y for y, net, _ in cell.buses if net == "vdd")
    cell.wire([("vss", VSS_X, 0.0, bus["vss"] + 0.2), ("in", IN_X, 0.0, bus["in"] + 0.2), ("out", OUT_X, 0.0, bus["out"] + 0.2),
               ("pbias", PBIAS_X, pbias_y - 0.2, height), ("vdd", VDD_X, vdd_y - 0.2, height)])
    for net, x in (("vss", VSS_X), ("in", IN_X), ("out", OUT_X)):
        cell.draw.label("met2", net, x, 0.3)
    for net, x in (("pbias", PBIAS_X), ("vdd", VDD_X)):
        cell.draw.label("met2", net, x, height - 0.3)
    return cell.draw.cell


def placement():
    return "\n".join(f"{group.name} at ({x:.2f}, {y:.2f}): " + " ".join(item.nets[0] + "".join(f" [{gate.net}] {net}" for gate, net in zip(item.gates, item.nets[1:])) for item in group.islands)
                     for group, x, y in reversed(rows()))


def main():
    command_line(__doc__, build, placement, "print the groups and the cell's size, and draw nothing")


if __name__ == "__main__":
    main()
