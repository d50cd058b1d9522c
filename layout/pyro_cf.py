"""Draws pyro_cf, the feedback capacitor, as a 2 x 2 array of MIM plates and writes its GDS."""

import math

from sky130 import MIM_ENCLOSURE, MIM_SPACE, MIM_VIA_ENCLOSURE, VIA3, Drawing, command_line

# PLATES
# Column, row, width and length of each capm plate, in the order of the schematic's instances
PLATE = 27.2
PLATES = [
    (0, 0, PLATE, PLATE),
    (1, 0, PLATE, PLATE),
    (0, 1, PLATE, PLATE),
    (1, 1, PLATE, PLATE),
]
PITCH = PLATE + MIM_SPACE

# TOP PLATES
# One met4 strap in the gap between the columns reaches 1.5 um over the inner edge of every plate and
# contacts it there. It is the whole sum wiring of the cell. Met4 over the rest of a plate would add
# about 0.25 pF from sum to ota_out in Magic's extraction, which counts met4 over met3 even where capm
# screens it.
OVERLAP = 1.5
VIA3_SPACE = 0.20
MET4_VIA3_ENCLOSURE = 0.065

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def via_field(draw, x0, y0, x1, y1):
    """via3 cuts filling a rectangle, centred in it."""
    pitch = VIA3 + VIA3_SPACE
    spans = []
    for low, high in ((x0, x1), (y0, y1)):
        count = math.floor((high - low + VIA3_SPACE) / pitch + 1e-9)
        start = snap(low + (high - low - (count * pitch - VIA3_SPACE)) / 2)
        spans.append((start, count))
    (x_start, columns), (y_start, rows) = spans
    for row in range(rows):
        for column in range(columns):
            x = x_start + column * pitch
            y = y_start + row * pitch
            draw.box("via3", x, y, x + VIA3, y + VIA3)


def plate_box(column, row, width, length):
    x = column * PITCH
    y = row * PITCH
    return x, y, x + width, y + length


def strap_box():
    middle = PITCH - MIM_SPACE / 2
    half = MIM_SPACE / 2 + OVERLAP
    return middle - half, 0.0, middle + half, PITCH + PLATE


def build(name="pyro_cf"):
    draw = Drawing(name)
    plates = [plate_box(*plate) for plate in PLATES]
    strap = strap_box()

    # plates, each contacted where the strap crosses it
    for x0, y0, x1, y1 in plates:
        draw.box("capm", x0, y0, x1, y1)
        via_field(draw,
                  max(x0 + MIM_VIA_ENCLOSURE, strap[0] + MET4_VIA3_ENCLOSURE),
                  max(y0 + MIM_VIA_ENCLOSURE, strap[1] + MET4_VIA3_ENCLOSURE),
                  min(x1 - MIM_VIA_ENCLOSURE, strap[2] - MET4_VIA3_ENCLOSURE),
                  min(y1 - MIM_VIA_ENCLOSURE, strap[3] - MET4_VIA3_ENCLOSURE))

    # bottom plate: one met3 sheet under every plate
    right = max(box[2] for box in plates)
    top = max(box[3] for box in plates)
    draw.box("met3", -MIM_ENCLOSURE, -MIM_ENCLOSURE, right + MIM_ENCLOSURE, top + MIM_ENCLOSURE)
    draw.label("met3", "bottom", -MIM_ENCLOSURE / 2, PITCH - MIM_SPACE / 2)

    # top plates
    draw.box("met4", *strap)
    draw.label("met4", "top", (strap[0] + strap[2]) / 2, strap[1] + 1.0)

    return draw.cell


def main():
    command_line(__doc__, build)


if __name__ == "__main__":
    main()
