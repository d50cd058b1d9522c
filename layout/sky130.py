"""SKY130 layer table, the few rules that the layout scripts share, and the drawing helpers built on them."""

import argparse
import pathlib

import gdstk

# LAYERS (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "areaid_sc": (81, 4),
}
# Pin labels, one text layer for each conductor
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES (um), the periphery rules of the kit that every script meets
CONTACT = 0.17             # licon and mcon, square
VIA1 = 0.15                # square
VIA2 = 0.20
VIA3 = 0.20
NPC_CONTACT = 0.37         # npc square round a poly contact
LI_CONTACT = 0.33          # li square round a licon, and its least width for a pad
MET1_CONTACT = (0.29, 0.40)  # met1 pad over one mcon, enclosure 0.06 one way and 0.115 the other
IMPLANT_ENCLOSURE = 0.125  # nsdm or psdm beyond diff or tap
NWELL_ENCLOSURE = 0.18     # n-well beyond p+ diffusion in it
NWELL_SPACE = 1.27         # between n-wells on different nets
DIFF_TO_NWELL = 0.34       # n+ diffusion outside a well to the well's edge
POLY_EXTENSION = 0.13      # poly past diffusion
GATE_TO_CONTACT = 0.055    # poly gate to a diffusion contact
MIM_ENCLOSURE = 0.14       # met3 beyond capm
MIM_SPACE = 0.84           # capm to capm
MIM_VIA_ENCLOSURE = 0.14   # capm beyond a via on its top plate


class Drawing:
    """One GDS cell drawn from rectangles and labels on the named layers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def poly_contact(draw, x, y):
    """Poly contact up to met1, centred at (x, y)."""
    draw.square("licon", x, y, CONTACT)
    draw.square("npc", x, y, NPC_CONTACT)
    draw.box("li", x - LI_CONTACT / 2, y - LI_CONTACT / 2, x + LI_CONTACT / 2, y + LI_CONTACT / 2)
    draw.square("mcon", x, y, CONTACT)
    draw.box("met1", x - MET1_CONTACT[0] / 2, y - MET1_CONTACT[1] / 2, x + MET1_CONTACT[0] / 2, y + MET1_CONTACT[1] / 2)


def write(cells, path):
    """Writes the cells to one GDS file in um, with the kit's 1 nm grid."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def command_line(description, build, placement=None, placement_help=""):
    """Command line of a layout script: writes build/gds/CELL.gds, or prints the placement and the size."""
    cell = build()
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", type=pathlib.Path, nargs="?", default=pathlib.Path(f"build/gds/{cell.name}.gds"))
    if placement:
        parser.add_argument("--map", action="store_true", help=placement_help)
    arguments = parser.parse_args()
    if placement and arguments.map:
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(placement())
        print(f"size = {x1 - x0:.2f} x {y1 - y0:.2f} um")
        return
    write([cell], arguments.output)
