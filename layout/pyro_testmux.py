"""Draws pyro_testmux, the test-mode switches, their mode inverters and the input floor clamp in one row, and writes its GDS."""

from fingers import (IMPLANT_ENCLOSURE, NWELL_ENCLOSURE, TAP_HALF, Cell, Gate, Group, extent, fingers,
                     group_height, group_width, island, row_places, snap, tap_offset)
from sky130 import command_line

# DEVICES, one finger each
SWITCH = 1, 1
PARK = 1, 4
INVERTER = 0.42, 0.5
CLAMP = 16, 4


def gate(net, size):
    return Gate(net, *size)


# BUS LEVELS, nearest the diffusions first
BELOW = [("tin", "test", "normal"), ("testing",), ("sens",), ("ain",), ("vdd",)]
ABOVE = [("normal",), ("testing",), ("test",), ("nbias",)]

# ROW, left to right
# The test gate and the sensor gate stand on either side of a p-tap column and the clamp, so that the
# substrate between the test pin's diffusions and the sensor's is held at vss.
GROUPS = [
    Group("tin_p", [island("tin", gate("normal", SWITCH), "ain")], well="vdd", below=BELOW, above=ABOVE, tag="left"),
    Group("tin_n", [island("vss", gate("normal", SWITCH), "tin", gate("testing", SWITCH), "ain")], below=BELOW, above=ABOVE),
    Group("clamp", [island("ain", gate("nbias", CLAMP), "vdd")], below=BELOW, above=["nbias"]),
    Group("sens_n", [island("ain", gate("normal", SWITCH), "sens", gate("testing", PARK), "vss"),
                     island("vss", gate("nbias", PARK), "test"),
                     island("testing", gate("normal", INVERTER), "vss", gate("test", INVERTER), "normal")],
          below=BELOW, above=ABOVE),
    Group("sens_p", [island("sens", gate("testing", SWITCH), "ain"),
                     island("testing", gate("normal", INVERTER), "vdd", gate("test", INVERTER), "normal")],
          well="vdd", below=BELOW, above=ABOVE, tag="right"),
]
NAMES = {  # (group, gate index) -> schematic device
    ("tin_p", 0): "tin_p", ("tin_n", 0): "tin_park", ("tin_n", 1): "tin_n", ("clamp", 0): "clamp",
    ("sens_n", 0): "sens_n", ("sens_n", 1): "sens_park", ("sens_n", 2): "pulldown", ("sens_n", 3): "inv2_n",
    ("sens_n", 4): "inv1_n", ("sens_p", 0): "sens_p", ("sens_p", 1): "inv2_p", ("sens_p", 2): "inv1_p",
}

# GEOMETRY (um)
ROW_Y = 3.6
LEFT = 1.4
SAME_BODY_SPACE = 0.64     # groups on one body, implants 0.39 apart
WELL_SPACE = 0.57          # an n-well's edge and the n+ diffusion or p+ tap beside it
COLUMN_SPACE = 0.4         # n+ diffusion to the p-tap column, implants 0.15 apart
TRUNK_MARGIN = 0.6         # a group's edge to a vdd trunk beside it


def gap(left, right):
    if left.name == "tin_n":
        return 2 * COLUMN_SPACE + 2 * TAP_HALF
    if left.well == right.well:
        return SAME_BODY_SPACE
    return NWELL_ENCLOSURE + WELL_SPACE


def placement():
    """Each group with the x of its first diffusion."""
    return row_places(GROUPS, LEFT, gap)


def strips(name):
    """The diffusion strips of a group as (net, x of the centre), left to right."""
    group, x = next(item for item in placement() if item[0].name == name)
    return [(net, centre) for net, centre, *_ in fingers(group, x)[1]]


def strip(name, net, which=0):
    return [centre for other, centre in strips(name) if other == net][which]


def device_map():
    """Every gate as (device, group, gate, x of its centre), left to right."""
    found = []
    for group, x in placement():
        for index, (item, _, gate, left, right) in enumerate(fingers(group, x)[0]):
            found.append((NAMES[(group.name, index)], group, gate, snap((left + right) / 2)))
    return found


def build(name="pyro_testmux"):
    cell = Cell(name)
    placed = placement()
    for group, x in placed:
        cell.group(group, x, ROW_Y)

    # p-tap column between the test side and the clamp, joined to the tap band below both
    tap_y = snap(ROW_Y - tap_offset(GROUPS[0]))
    tin_n, x_tin = placed[1]
    clamp, x_clamp = placed[2]
    column_x = snap(x_tin + group_width(tin_n) + COLUMN_SPACE + TAP_HALF)
    cell.tap_column(column_x, tap_y - TAP_HALF, ROW_Y + group_height(clamp), "vss", tap_y)
    cell.box("tap", x_tin, tap_y - TAP_HALF, x_clamp, tap_y + TAP_HALF)
    cell.box("psdm", x_tin, tap_y - TAP_HALF - IMPLANT_ENCLOSURE, x_clamp, tap_y + TAP_HALF + IMPLANT_ENCLOSURE)
    cell.box("li", x_tin, tap_y - 0.125, x_clamp, tap_y + 0.125)

    # TRUNKS
    sens_p, x_right = placed[-1]
    _, bottom, _, _ = extent(GROUPS[0], placed[0][1], ROW_Y)
    _, _, _, top = extent(clamp, x_clamp, ROW_Y)
    height = snap(top + 0.3)
    level = {}
    for y, net, tag in cell.buses:
        level.setdefault(net, []).append(y)
    low = {net: min(ys) for net, ys in level.items()}
    high = {net: max(ys) for net, ys in level.items()}
    below_y = [snap(ROW_Y - 0.45 - 0.5 * index) for index in range(len(BELOW))]
    above_y = [snap(ROW_Y + 1 + 0.325 + 0.5 * index) for index in range(len(ABOVE))]
    vdd_left = snap(LEFT - TRUNK_MARGIN)
    vdd_right = snap(x_right + group_width(sens_p) + TRUNK_MARGIN)
    nbias_x = snap(x_clamp + group_width(clamp) + SAME_BODY_SPACE / 2)
    trunks = [
        ("vdd", vdd_left, 0.0, below_y[4] + 0.2, ("left", "")),
        ("vdd", vdd_right, tap_y - 0.2, below_y[4] + 0.2, ("right", "")),
        ("vss", column_x, 0.0, tap_y + 0.2),
        ("tin", strip("tin_n", "tin"), 0.0, below_y[0] + 0.2),
        ("ain", strip("tin_n", "ain"), 0.0, below_y[3] + 0.2),
        ("sens", strip("sens_n", "sens"), 0.0, below_y[2] + 0.2),
        ("test", strip("sens_n", "test"), 0.0, above_y[2] + 0.2),
        ("testing", strip("sens_n", "testing"), below_y[1] - 0.2, above_y[1] + 0.2),
        ("normal", strip("sens_n", "normal"), below_y[0] - 0.2, above_y[0] + 0.2),
        ("nbias", nbias_x, above_y[3] - 0.2, height),
    ]
    xs = sorted(trunk[1] for trunk in trunks)
    if min(b - a for a, b in zip(xs, xs[1:])) < 0.44:
        raise ValueError("two trunks are closer than met2 allows")
    cell.wire(trunks)
    for net, x, *_ in trunks:
        if net in ("vdd", "vss", "tin", "ain", "sens", "test") and x != vdd_right:
            cell.draw.label("met2", net, x, 0.3)
    cell.draw.label("met2", "nbias", nbias_x, height - 0.3)
    return cell.draw.cell


def finger_map():
    return " ".join(f"{device}({gate.w}/{gate.l})" for device, _, gate, _ in device_map())


def main():
    command_line(__doc__, build, finger_map, "print the row's devices and the cell's size, and draw nothing")


if __name__ == "__main__":
    main()
