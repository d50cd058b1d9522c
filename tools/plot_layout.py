"""Renders a GDS cell to a PNG with the kit's KLayout layer colours."""

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay


def outline_blocks(view, table):
    """A box and a name over each placed block. Lines that are not placements are skipped."""
    view.set_config("ruler-color", "#000000")
    view.set_config("ruler-text-size", "14")
    for line in table.read_text().splitlines():
        words = line.split()
        if len(words) != 7 or words[5] != "x":
            continue
        name, x, y, width, height = words[0], *map(float, (words[2], words[3], words[4], words[6]))
        box = lay.Annotation()
        box.p1, box.p2 = db.DPoint(x, y), db.DPoint(x + width, y + height)
        box.outline = lay.Annotation.OutlineBox
        box.style = lay.Annotation.StyleLine
        box.fmt, box.fmt_x, box.fmt_y = name, "", ""
        box.main_position = lay.Annotation.PositionCenter
        box.main_xalign, box.main_yalign = lay.Annotation.AlignCenter, lay.Annotation.AlignCenter
        view.insert_annotation(box)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=520)
    parser.add_argument("--height", type=int, default=900)
    parser.add_argument("--hide", nargs="*", default=["93/44", "94/20", "95/20", "125/44", "66/44", "67/44"],
                        help="layers left out so that the units and straps stay readable")
    parser.add_argument("--blocks", type=pathlib.Path,
                        help="a placement table (NAME CELL X Y WIDTH x HEIGHT a line, as pyro_channel.py --map prints) "
                             "whose blocks are outlined and named")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        parser.error(f"no GDS at {arguments.gds}; run make layout first")

    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    hidden = set(arguments.hide)
    for layer in view.each_layer():
        if layer.source_layer >= 0 and f"{layer.source_layer}/{layer.source_datatype}" in hidden:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if arguments.blocks:
        outline_blocks(view, arguments.blocks)
    view.zoom_fit()
    view.save_image(str(arguments.png), arguments.width, arguments.height)


if __name__ == "__main__":
    main()
