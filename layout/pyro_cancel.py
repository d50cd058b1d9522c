"""Draws pyro_cancel, the replica's 1:1 cancel mirror with its gate held on vdd by three MIM plates, and writes its GDS."""

from sky130 import MIM_SPACE, VIA2, VIA3, command_line
from fingers import BUS_HALF, SD, Cell, Gate, Group, group_width, extent, island, snap

# MIRROR ROW
# The diode and the output share their source strip, so both channels run the same way, and a shorted
# dummy at each end gives the outer edges of the pair the same neighbourhood.
PAIR = Gate("rout", 4, 16)
DUMMY = Gate("vdd", 4, 16)
MIRROR = Group("mirror", [island("vdd", DUMMY, "vdd"), island("rout", PAIR, "vdd", PAIR, "sum"), island("vdd", DUMMY, "vdd")],
               well="vdd", below=[("rout", "sum")], above=["rout", "vdd"])

# HOLD PLATES, side by side over the row
PLATES = 3
PLATE = 31.5
PLATE_ENCLOSURE = 0.2      # met3 beyond capm
TOP_PLATE_INSET = 0.195    # met4 inside capm
VIA3_PITCH = 1.2
STRAP_OVERLAP = 1.5        # the met4 strap in the gap reaches this far over each plate
# The rout island lies 1.4 um below capm, because Magic keeps other met3 1.34 um from a plate.
ISLAND_TO_CAP = 1.4
ISLAND_HALF = 0.4

# TRUNKS (x, um)
VDD_X = 0.5
PLATE_X = 2.0
ROUT_X = snap(PLATE_X + PLATE + MIM_SPACE / 2)   # under the gap between the plates
SUM_X = 52.0
RAIL_HALF = 0.2
ROW_Y = 1.5


def mirror_x():
    """The mirror's first diffusion, placed so that the pair's shared source lies under the rout trunk."""
    dummy, pair, _ = MIRROR.islands
    source = sum(gate.l for gate in dummy.gates) + 2 * SD + 0.27 + SD + PAIR.l + SD / 2
    return snap(ROUT_X - source)


def plates(y0):
    boxes = []
    for index in range(PLATES):
        x0 = PLATE_X + index * (PLATE + MIM_SPACE)
        boxes.append((x0, y0, x0 + PLATE, y0 + PLATE))
    return [tuple(map(snap, box)) for box in boxes]


def draw_plates(cell, y0):
    """The plates on one met3 bottom sheet joined to the vdd trunk, their top plates strapped in the gaps to rout."""
    boxes = plates(y0)
    for x0, y_0, x1, y1 in boxes:
        cell.box("capm", x0, y_0, x1, y1)
        cell.box("met4", x0 + TOP_PLATE_INSET, y_0 + TOP_PLATE_INSET, x1 - TOP_PLATE_INSET, y1 - TOP_PLATE_INSET)
        count = int((PLATE - 0.6) / VIA3_PITCH) + 1
        first = (PLATE - (count - 1) * VIA3_PITCH) / 2
        for row in range(count):
            for column in range(count):
                cell.square("via3", x0 + first + column * VIA3_PITCH, y_0 + first + row * VIA3_PITCH, VIA3)
    right = boxes[-1][2]

    # bottom plate, carried left over the vdd trunk
    cell.box("met3", VDD_X - RAIL_HALF - 0.1, y0 - PLATE_ENCLOSURE, right + PLATE_ENCLOSURE, y0 + PLATE + PLATE_ENCLOSURE)
    vdd_y = snap(y0 + 1.0)
    cell.square("via2", VDD_X, vdd_y, VIA2)

    # top plates, one wide met4 strap over the gap down to a met3 island on the rout trunk
    island_y = snap(y0 - ISLAND_TO_CAP - ISLAND_HALF)
    half = MIM_SPACE / 2 + STRAP_OVERLAP
    cell.box("met4", ROUT_X - half, island_y - ISLAND_HALF, ROUT_X + half, y0 + PLATE - TOP_PLATE_INSET)
    cell.box("met3", ROUT_X - ISLAND_HALF, island_y - ISLAND_HALF, ROUT_X + ISLAND_HALF, island_y + ISLAND_HALF)
    cell.square("via3", ROUT_X, island_y, VIA3)
    cell.square("via2", ROUT_X, island_y, VIA2)

    # the further top plates, bridged in met4 over each later gap
    for left, right_plate in zip(boxes[1:], boxes[2:]):
        gap = snap((left[2] + right_plate[0]) / 2)
        cell.box("met4", gap - half, y0 + TOP_PLATE_INSET, gap + half, y0 + PLATE - TOP_PLATE_INSET)
    return vdd_y, island_y


def build(name="pyro_cancel"):
    cell = Cell(name)
    x = mirror_x()
    cell.group(MIRROR, x, ROW_Y)
    _, _, row_right, row_top = extent(MIRROR, x, ROW_Y)
    plate_y = snap(row_top + 0.5 + 2 * ISLAND_HALF + ISLAND_TO_CAP)
    vdd_y, island_y = draw_plates(cell, plate_y)
    height = snap(plate_y + PLATE + PLATE_ENCLOSURE + 0.3)
    sum_y = max(y for y, net, _ in cell.buses if net == "sum")
    cell.wire([("vdd", VDD_X, 0.0, height), ("rout", ROUT_X, 0.0, island_y + 0.2), ("sum", SUM_X, 0.0, sum_y + 0.2)])
    for net, x in (("vdd", VDD_X), ("rout", ROUT_X), ("sum", SUM_X)):
        cell.draw.label("met2", net, x, 0.3)
    return cell.draw.cell


def placement():
    x = mirror_x()
    words = []
    for item in MIRROR.islands:
        words.append(" ".join(f"{gate.net}:{a}-{b}" for gate, a, b in zip(item.gates, item.nets, item.nets[1:])))
        x += group_width(Group("", [item]))
    return "  |  ".join(words)


def main():
    command_line(__doc__, build, placement, "print the mirror row's fingers and the cell's size, and draw nothing")


if __name__ == "__main__":
    main()
