"""Draws pyro_atten as one common-centroid array of equal units and writes its GDS."""

from sky130 import CONTACT, VIA1, Drawing, poly_contact, command_line

# ARRAY
# Six rows of 34 units inside a ring of dummies. Main and replica alternate as a checkerboard, which is
# symmetric under a half turn about the centre, so both legs have their centroid there. The output units
# of both legs form the cross-coupled quad at the centre.
ROWS = 6
COLUMNS = 34
OUTPUT_UNITS = {(2, 16): "main", (3, 17): "main", (2, 17): "replica", (3, 16): "replica"}
PITCH_X = 2.0
PITCH_Y = 20.8

# UNIT, in um from the lower left corner of its diffusion
WIDTH = 1.0                    # W of both devices
MIRROR_GATE = (0.30, 16.30)    # L = 16
CASCODE_GATE = (17.30, 19.30)  # L = 2, lvt
DIFF_TOP = 19.60
SOURCE_ROW = 0.145             # contact row centres
MIDDLE_ROW = 16.80
DRAIN_ROW = 19.445
CONTACT_X = (0.075, 0.415, 0.755)
GATE_CONTACT_X = 1.335         # centre of the poly contacts, in the gap right of the diffusion
POLY_RIGHT = 1.47
VCAS_ROW = 18.30
DUMMY_GATE_ROW = 8.30

# Middle row: the cascode gate is 1 um above the mirror gate, so the lvt implant clears the mirror device.
LVTN_MARGIN = 0.18

# ROW STRAPS, y of each net's met2 bus above the row's origin
BUS_Y = {
    "ain": 2.0, "rin": 2.8, "xin": 3.6, "xrin": 4.4,
    "aout": 5.2, "rout": 6.0, "xout": 6.8, "xrout": 7.6,
    "vcas": VCAS_ROW,
}
BUS_HALF = 0.2

# NETS OF EACH KIND OF UNIT: drain, middle node, mirror gate
NETS = {
    ("main", "input"): ("ain", "xin", "ain"),
    ("replica", "input"): ("rin", "xrin", "rin"),
    ("main", "output"): ("aout", "xout", "ain"),
    ("replica", "output"): ("rout", "xrout", "rin"),
}

# Port and inner-node trunks on met3, left of the guard ring
TRUNKS = ["vcas", "ain", "rin", "aout", "rout", "xin", "xrin", "xout", "xrout"]
PORTS = ["ain", "aout", "rin", "rout", "vcas"]
TRUNK_PITCH = 1.0
TRUNK_HALF = 0.2

# Substrate taps: one strip under every row and a ring round the array
TAP_STRIP = (-0.80, -0.35)
RING_WIDTH = 0.6


def unit_kind(row, column):
    """Leg and role of the unit at a place of the full array, dummies included."""
    if row in (0, ROWS + 1) or column in (0, COLUMNS + 1):
        return None
    place = (row - 1, column - 1)
    if place in OUTPUT_UNITS:
        return OUTPUT_UNITS[place], "output"
    leg = "main" if sum(place) % 2 == 0 else "replica"
    return leg, "input"


def diffusion_contacts(draw, x, y):
    for cx in CONTACT_X:
        draw.box("licon", x + cx, y - CONTACT / 2, x + cx + CONTACT, y + CONTACT / 2)
    draw.box("li", x, y - 0.165, x + WIDTH, y + 0.165)


def via_up(draw, x, y):
    """via1 from a met1 strip at (x, y)."""
    draw.square("via1", x, y, VIA1)


def draw_unit(draw, x, y, kind):
    """One unit: a mirror device under its cascode in one diffusion strip."""
    draw.box("diff", x, y, x + WIDTH, y + DIFF_TOP)
    draw.box("poly", x - 0.13, y + MIRROR_GATE[0], x + POLY_RIGHT, y + MIRROR_GATE[1])
    for row in (SOURCE_ROW, MIDDLE_ROW, DRAIN_ROW):
        diffusion_contacts(draw, x, y + row)
    gate_x = x + GATE_CONTACT_X
    left_x = x + 0.145

    # source row: the row's li and met1 strap joins every source to vss
    draw.square("mcon", x + 0.5, y + SOURCE_ROW, CONTACT)

    if kind is None:
        # Dummy: gates, middle node and drain all go to vss.
        draw.box("poly", x - 0.13, y + CASCODE_GATE[0], x + POLY_RIGHT, y + CASCODE_GATE[1])
        poly_contact(draw, gate_x, y + DUMMY_GATE_ROW)
        poly_contact(draw, gate_x, y + VCAS_ROW)
        draw.box("li", gate_x - 0.165, y + SOURCE_ROW - 0.165, gate_x + 0.165, y + VCAS_ROW + 0.165)
        for row in (MIDDLE_ROW, DRAIN_ROW):
            draw.square("mcon", left_x, y + row, CONTACT)
        draw.box("met1", x, y + SOURCE_ROW, x + 0.29, y + DRAIN_ROW + 0.145)
        return

    drain, middle, gate = NETS[kind]

    # drain strip on the left, down to its bus
    draw.square("mcon", left_x, y + DRAIN_ROW, CONTACT)
    bus = y + BUS_Y[drain]
    draw.box("met1", x, bus - 0.16, x + 0.29, y + DRAIN_ROW + 0.145)
    via_up(draw, left_x, bus)

    # middle node strip on the right
    right_x = x + 0.795
    draw.square("mcon", right_x, y + MIDDLE_ROW, CONTACT)
    bus = y + BUS_Y[middle]
    draw.box("met1", right_x - 0.145, bus - 0.16, right_x + 0.145, y + MIDDLE_ROW + 0.145)
    via_up(draw, right_x, bus)

    # mirror gate, contacted in the gap at the height of its bus
    bus = y + BUS_Y[gate]
    poly_contact(draw, gate_x, bus)
    via_up(draw, gate_x, bus)


def build(name="pyro_atten"):
    draw = Drawing(name)
    total_rows = ROWS + 2
    total_columns = COLUMNS + 2
    left = -0.13 - 0.37 - RING_WIDTH
    right = (total_columns - 1) * PITCH_X + POLY_RIGHT + 0.53 + RING_WIDTH
    top = (total_rows - 1) * PITCH_Y + DIFF_TOP - TAP_STRIP[0]

    for row in range(total_rows):
        row_y = row * PITCH_Y
        active = row not in (0, total_rows - 1)

        # implants and the row's substrate strip
        draw.box("nsdm", -0.125, row_y - 0.125, (total_columns - 1) * PITCH_X + WIDTH + 0.125,
                 row_y + DIFF_TOP + 0.125)
        draw.box("lvtn", -0.5, row_y + CASCODE_GATE[0] - LVTN_MARGIN,
                 (total_columns - 1) * PITCH_X + WIDTH + 0.5, row_y + CASCODE_GATE[1] + LVTN_MARGIN)
        tap_strip(draw, left, right, row_y + TAP_STRIP[0], row_y + TAP_STRIP[1])
        draw.box("li", left, row_y + TAP_STRIP[0] + 0.055, right, row_y + SOURCE_ROW + 0.165)
        draw.box("met1", left, row_y + TAP_STRIP[0] + 0.05, right, row_y + SOURCE_ROW + 0.145)

        for column in range(total_columns):
            kind = unit_kind(row, column)
            draw_unit(draw, column * PITCH_X, row_y, kind)

        if not active:
            continue

        # cascode gates of the row's active units: one poly strip, contacted at both ends
        first = PITCH_X
        last = COLUMNS * PITCH_X
        draw.box("poly", first - 0.13, row_y + CASCODE_GATE[0], last + POLY_RIGHT, row_y + CASCODE_GATE[1])
        for x in (first, last):
            gate_x = x + GATE_CONTACT_X
            poly_contact(draw, gate_x, row_y + VCAS_ROW)
            via_up(draw, gate_x, row_y + VCAS_ROW)

        # met2 buses out to the trunks
        for net in row_nets(row):
            trunk_x = trunk_position(net, left)
            y = row_y + BUS_Y[net]
            draw.box("met2", trunk_x - 0.2, y - BUS_HALF, last + POLY_RIGHT, y + BUS_HALF)
            draw.square("via2", trunk_x, y, 0.2)

    # top substrate strip and the ring's sides
    tap_strip(draw, left, right, top - (TAP_STRIP[1] - TAP_STRIP[0]), top)
    draw.box("li", left, top - 0.395, right, top - 0.055)
    draw.box("met1", left, top - 0.4, right, top - 0.05)
    for x0 in (left, right - RING_WIDTH):
        ring_side(draw, x0, TAP_STRIP[0], top)
    draw.label("met1", "vss", left + RING_WIDTH / 2, PITCH_Y / 2)

    # trunks
    for net in TRUNKS:
        rows = [row for row in range(1, ROWS + 1) if net in row_nets(row)]
        x = trunk_position(net, left)
        y0 = min(rows) * PITCH_Y + BUS_Y[net] - BUS_HALF
        y1 = max(rows) * PITCH_Y + BUS_Y[net] + BUS_HALF
        if net in PORTS:
            y0 = min(y0, TAP_STRIP[0])
        draw.box("met3", x - TRUNK_HALF, y0, x + TRUNK_HALF, y1)
        if net in PORTS:
            draw.label("met3", net, x, y0 + 0.3)

    return draw.cell


def row_nets(row):
    """Nets strapped along a row of the full array: those of its units, and vcas."""
    kinds = {unit_kind(row, column) for column in range(COLUMNS + 2)} - {None}
    return {net for kind in kinds for net in NETS[kind]} | {"vcas"}


def trunk_position(net, left):
    return left - 1.0 - TRUNK_PITCH * TRUNKS.index(net)


def tap_strip(draw, x0, x1, y0, y1):
    draw.box("tap", x0, y0, x1, y1)
    draw.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    middle = (y0 + y1) / 2
    x = x0 + RING_WIDTH + 0.2
    while x + 0.2 < x1 - RING_WIDTH:
        draw.square("licon", x + CONTACT / 2, middle, CONTACT)
        draw.square("mcon", x + CONTACT / 2, middle, CONTACT)
        x += 0.5


def ring_side(draw, x0, y0, y1):
    x1 = x0 + RING_WIDTH
    draw.box("tap", x0, y0, x1, y1)
    draw.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    draw.box("li", x0 + 0.05, y0, x1 - 0.05, y1)
    draw.box("met1", x0 + 0.05, y0, x1 - 0.05, y1)
    y = y0 + 0.3
    while y + 0.3 < y1:
        draw.square("licon", (x0 + x1) / 2, y, CONTACT)
        draw.square("mcon", (x0 + x1) / 2, y, CONTACT)
        y += 0.5


def unit_map():
    """The array as text, top row first: M and R input units, A and B output units, d dummies."""
    letter = {("main", "input"): "M", ("replica", "input"): "R", ("main", "output"): "A",
              ("replica", "output"): "B", None: "d"}
    return "\n".join(" ".join(letter[unit_kind(row, column)] for column in range(COLUMNS + 2))
                     for row in reversed(range(ROWS + 2)))


def main():
    command_line(__doc__, build, unit_map, "print the unit map and the array's size, and draw nothing")


if __name__ == "__main__":
    main()
