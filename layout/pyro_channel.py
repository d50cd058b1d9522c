"""Assembles pyro_channel from the drawn leaves and the straight wires between them, and writes its GDS and LEF."""

import argparse
import collections
import dataclasses
import math
import pathlib

import gdstk

from sky130 import CONTACT, IMPLANT_ENCLOSURE, LABEL, LAYER, VIA1, VIA2, VIA3, write

LEAVES = pathlib.Path(__file__).resolve().parents[1] / "build" / "gds"
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# FLOORPLAN (um)
# The upper row stands on the routing channel with its ports facing down, the lower row under it with
# its ports facing up. The chain is two stacks of four cells, the second upside down, so that cell1's a
# (sum) and cell8's b (ota_out) both reach the channel and chain4 crosses over the feedback capacitor.
GAP = 3.0              # between leaves in a row
TAP_GAP = 4.0          # between the attenuator and the cancel mirror, for the substrate tap
EDGE = 2.0             # leaves to the macro's outline
DETOUR = 1.0           # pitch of the wires that leave a block on its far side
CELLS = 4              # cells a stack

# CHANNEL
# One met3 track a net, met2 and met4 risers. sum lies between vss and ota_out, away from vdd and pbias,
# and pbias lies beside vdd, nbias beside vss. Tracks only the upper row reaches come first, and those
# only the lower row reaches come last.
TRACKS = ["iref", "rin", "vcas", "ain", "rout", "nbias", "vss", "sum", "ota_out", "vcm", "pbias", "vdd",
          "out", "test", "tin", "sens"]
WIDE = {"vdd": 1.0, "vss": 1.0}
TRACK = 0.5
TRACK_SPACE = 1.0
SUM_SPACE = 2.0        # either side of sum
RISER = 0.4            # met3 and met4 risers and pads
PAD = 0.4              # met3 and met4 square round via2 and via3
MET3_PAD = 0.62        # a lone met3 pad between via2 and via3 needs 0.24 um2
# Cut size and pads (width, height) on the metal below and above
VIAS = {
    "via1": (VIA1, {"met1": (0.35, 0.45), "met2": (0.35, 0.45)}),
    "via2": (VIA2, {"met2": (0.3, 0.4), "met3": (PAD, MET3_PAD)}),
    "via3": (VIA3, {"met3": (PAD, MET3_PAD), "met4": (PAD, PAD)}),
}
# Stacks are kept 2.5 um from a leaf, because Magic keeps other met3 1.34 um from a MIM plate and the
# OTA's Miller plate reaches 0.5 um from its top edge.
STACK = 2.5
STAGGER = 1.5          # second height for neighbours closer than a pad pitch
EDGE_TOLERANCE = 0.5   # a port shape this near a leaf's outline ends on that edge
BAND = 5.5             # between a row and the nearest track

# PINS of the macro, on met3 at the right edge
PINS = ["vdd", "vss", "iref", "sens", "tin", "test", "out"]
PIN_LENGTH = 2.0
DIRECTION = {"vdd": "INOUT", "vss": "INOUT", "iref": "INPUT", "sens": "INPUT", "tin": "INPUT", "test": "INPUT",
             "out": "OUTPUT"}

# SUBSTRATE TAP beside the cancel mirror, whose substrate is not tapped inside
TAP_WIDTH = 0.5
TAP_HEIGHT = 30.0
LICON_PITCH = 0.51

BOUNDARY = (235, 4)    # the outline that the LEF gives
LEF_METALS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


@dataclasses.dataclass
class Pin:
    net: str
    layer: str
    box: tuple      # x0, y0, x1, y1 in the macro
    side: str       # the leaf's edge that the pin shape touches: "bottom" or "top"


@dataclasses.dataclass
class Placed:
    name: str
    leaf: str
    box: tuple
    pins: list


class Channel:
    """The macro's drawing: leaves, risers, tracks and labels, with the shapes of each net kept for checks."""

    def __init__(self):
        self.cell = gdstk.Cell("pyro_channel")
        self.leaves = {}
        self.placed = []
        self.shapes = collections.defaultdict(list)   # layer: [(net, box)]

    def leaf(self, name):
        if name not in self.leaves:
            path = LEAVES / f"{name}.gds"
            if not path.is_file():
                raise SystemExit(f"no GDS for {name} at {path}; make layout draws the leaves first")
            self.leaves[name] = gdstk.read_gds(path).cells[0]
            assert self.leaves[name].name == name
        return self.leaves[name]

    def place(self, instance, name, x, y, ports, flip_x=False, flip_y=False, top=False):
        """Places a leaf with its outline's lower left at (x, y), or its upper left there with top."""
        cell = self.leaf(name)
        (x0, y0), (x1, y1) = cell.bounding_box()
        width, height = x1 - x0, y1 - y0
        if top:
            y -= height

        def move(px, py):
            px = x1 - px if flip_x else px - x0
            py = y1 - py if flip_y else py - y0
            return snap(x + px), snap(y + py)

        if flip_x and flip_y:
            reference = gdstk.Reference(cell, move(0, 0), rotation=math.pi)
        elif flip_x:
            reference = gdstk.Reference(cell, move(0, 0), rotation=math.pi, x_reflection=True)
        elif flip_y:
            reference = gdstk.Reference(cell, move(0, 0), x_reflection=True)
        else:
            reference = gdstk.Reference(cell, move(0, 0))
        self.cell.add(reference)

        box = (snap(x), snap(y), snap(x + width), snap(y + height))
        pins = []
        flat = collections.defaultdict(list)
        for polygon in cell.polygons:
            flat[(polygon.layer, polygon.datatype)].append(polygon)
        for label in cell.labels:
            if label.text not in ports:
                continue
            metal = next(key for key, value in LABEL.items() if value == (label.layer, label.texttype))
            shape = next(p for p in flat[LAYER[metal]] if gdstk.inside([label.origin], [p])[0])
            (a, b), (c, d) = shape.bounding_box()
            corners = [move(a, b), move(c, d)]
            xs, ys = sorted(p[0] for p in corners), sorted(p[1] for p in corners)
            side = "bottom" if ys[0] - box[1] < EDGE_TOLERANCE else "top" if box[3] - ys[1] < EDGE_TOLERANCE else "inner"
            pins.append(Pin(ports[label.text], metal, (xs[0], ys[0], xs[1], ys[1]), side))
        placed = Placed(instance, name, box, pins)
        self.placed.append(placed)
        return placed

    def box(self, layer, net, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        self.shapes[layer].append((net, (x0, y0, x1, y1)))

    def via(self, cut, net, x, y):
        """One cut with its pads: via1 (met1, met2), via2 (met2, met3) or via3 (met3, met4)."""
        size, pads = VIAS[cut]
        self.box(cut, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer, (w, h) in pads.items():
            self.box(layer, net, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def stack(self, net, x, y):
        """met2 up to met4 at one point."""
        self.via("via2", net, x, y)
        self.via("via3", net, x, y)


# NETLIST of the macro's leaves (ip/pyro_channel.spice), leaf port to the channel's net
PORTS = {
    "atten": {"vss": "vss", "ain": "ain", "aout": "sum", "rin": "rin", "rout": "rout", "vcas": "vcas"},
    "cancel": {"vdd": "vdd", "rout": "rout", "sum": "sum"},
    "cf": {"top": "sum", "bottom": "ota_out"},
    "bias": {"vdd": "vdd", "vss": "vss", "iref": "iref", "vcm": "vcm", "vcas": "vcas", "pbias": "pbias", "nbias": "nbias",
             "iba": "ain", "ibr": "rin"},
    "ota": {"vdd": "vdd", "vss": "vss", "inp": "vcm", "inn": "sum", "out": "ota_out", "pbias": "pbias"},
    "buffer": {"vdd": "vdd", "vss": "vss", "in": "ota_out", "out": "out", "pbias": "pbias"},
    "testmux": {"vdd": "vdd", "vss": "vss", "test": "test", "sens": "sens", "tin": "tin", "ain": "ain", "nbias": "nbias"},
}
CELL_PORTS = {"vdd": "vdd", "vss": "vss", "pbias": "pbias", "nbias": "nbias"}


def chain(index):
    """Nets on a and b of cell index (1 to 8)."""
    a = "sum" if index == 1 else f"chain{index - 1}"
    b = "ota_out" if index == 8 else f"chain{index}"
    return a, b


def floorplan(channel, lower_top, upper_bottom):
    """Places every leaf, and returns the placements by name with the tap's x."""
    prcell = channel.leaf("pyro_prcell")
    (_, y0), (_, y1) = prcell.bounding_box()
    cell_height = y1 - y0

    # UPPER ROW: attenuator with its ports on its right, tap, cancel mirror, first stack, Cf, second stack, bias
    x = EDGE
    atten = channel.place("atten", "pyro_atten", x, upper_bottom, PORTS["atten"], flip_x=True)
    x = atten.box[2] + TAP_GAP
    tap_x = snap(atten.box[2] + TAP_GAP / 2)
    cancel = channel.place("cancel", "pyro_cancel", x, upper_bottom, PORTS["cancel"])
    x = cancel.box[2] + GAP
    first = []
    for index in range(1, CELLS + 1):
        a, b = chain(index)
        first.append(channel.place(f"cell{index}", "pyro_prcell", x, upper_bottom + (index - 1) * cell_height,
                                   {**CELL_PORTS, "a": a, "b": b}))
    x = first[0].box[2] + GAP
    cf = channel.place("cf", "pyro_cf", x, upper_bottom, PORTS["cf"])
    x = cf.box[2] + GAP
    second = []
    for index in range(2 * CELLS, CELLS, -1):
        a, b = chain(index)
        second.append(channel.place(f"cell{index}", "pyro_prcell", x, upper_bottom + (2 * CELLS - index) * cell_height,
                                    {**CELL_PORTS, "a": a, "b": b}, flip_y=True))
    x = second[0].box[2] + GAP
    bias = channel.place("bias", "pyro_bias", x, upper_bottom, PORTS["bias"])

    # LOWER ROW, hung from the channel: the OTA turned so that inn lies right under Cf's top strap and out
    # towards the second stack, then the buffer and the multiplexer upside down
    ota_cell = channel.leaf("pyro_ota")
    inn = next(label.origin[0] for label in ota_cell.labels if label.text == "inn")
    right = ota_cell.bounding_box()[1][0]
    strap = next(pin for pin in cf.pins if pin.net == "sum").box
    x = snap((strap[0] + strap[2]) / 2 - (right - inn))
    ota = channel.place("ota", "pyro_ota", x, lower_top, PORTS["ota"], flip_x=True, top=True)
    x = ota.box[2] + GAP
    buffer = channel.place("buffer", "pyro_buffer", x, lower_top, PORTS["buffer"], flip_y=True, top=True)
    x = buffer.box[2] + GAP
    testmux = channel.place("testmux", "pyro_testmux", x, lower_top, PORTS["testmux"], flip_y=True, top=True)
    return dict(atten=atten, cancel=cancel, first=first, cf=cf, second=second, bias=bias, ota=ota, buffer=buffer,
                testmux=testmux, tap_x=tap_x)


def track_heights(lower_top):
    """The y of each track's centre, and the foot of the upper row."""
    heights = {}
    y = lower_top + BAND
    for net in reversed(TRACKS):
        width = WIDE.get(net, TRACK)
        space = SUM_SPACE if net == "sum" or (heights and list(heights)[-1] == "sum") else TRACK_SPACE
        if heights:
            y += space + width / 2
        else:
            y += width / 2
        heights[net] = snap(y)
        y += width / 2
    return heights, snap(y + BAND)


def draw(channel, plan, tracks):
    """Risers from every port into the channel, the tracks, the chain's top link, the tap and the pins."""
    reach = collections.defaultdict(list)   # net: x of every riser on its track

    def riser(net, layer, x, y_from, width):
        y = tracks[net]
        channel.box(layer, net, x - width / 2, y_from, x + width / 2, y)
        channel.via({"met2": "via2", "met4": "via3"}[layer], net, x, y)
        reach[net].append(x)

    upper_bottom = plan["cf"].box[1]
    lower_top = plan["ota"].box[3]

    # UPPER ROW, ports on the bottom edge
    upper = [plan["atten"], plan["cancel"], plan["first"][0], plan["cf"], plan["second"][0], plan["bias"]]
    for placed in upper:
        for pin in placed.pins:
            x0, y0, x1, y1 = pin.box
            x = snap((x0 + x1) / 2)
            if pin.side != "bottom" and not (placed.leaf == "pyro_cf" and pin.net == "ota_out"):
                continue
            if pin.layer == "met2":
                riser(pin.net, "met2", x, y0, x1 - x0)
            elif pin.layer == "met1":
                y = upper_bottom - STACK
                channel.box("met1", pin.net, x0, y, x1, y0 + 0.5)
                channel.via("via1", pin.net, x, y)
                riser(pin.net, "met2", x, y, 0.3)
            elif pin.layer == "met4":
                riser(pin.net, "met4", x, y0, min(x1 - x0, 2.0))
            elif placed.leaf == "pyro_cf":
                # bottom plate: a met3 tongue off the sheet's lower edge, beside the second stack
                x = snap(x1 - 3.0)
                y = upper_bottom - STACK
                channel.box("met3", pin.net, x - RISER / 2, y - PAD / 2, x + RISER / 2, y0 + 0.5)
                channel.via("via3", pin.net, x, y)
                riser(pin.net, "met4", x, y, RISER)
            else:
                y = upper_bottom - STACK
                channel.box("met3", pin.net, x - RISER / 2, y - PAD / 2, x + RISER / 2, y0 + 0.01)
                channel.via("via3", pin.net, x, y)
                riser(pin.net, "met4", x, y, RISER)

    # BIAS PORTS ON ITS TOP EDGE: each goes up, right past the block and down its side, nested
    bias = plan["bias"]
    far = sorted((pin for pin in bias.pins if pin.side == "top"), key=lambda pin: -pin.box[0])
    for rank, pin in enumerate(far):
        x = snap((pin.box[0] + pin.box[2]) / 2)
        y = snap(bias.box[3] + STACK + rank * DETOUR)
        side = snap(bias.box[2] + STACK + rank * DETOUR)
        channel.box("met2", pin.net, pin.box[0], pin.box[3] - 0.01, pin.box[2], y)
        channel.via("via2", pin.net, x, y)
        channel.box("met3", pin.net, x, y - RISER / 2, side, y + RISER / 2)
        channel.via("via3", pin.net, side, y)
        riser(pin.net, "met4", side, y, RISER)

    # LOWER ROW, ports on the top edge go up through a stack; those on the bottom edge go down through a
    # stack and up again on met4 over the block, which has no met3 or met4
    for placed in (plan["ota"], plan["buffer"], plan["testmux"]):
        ordered = sorted(placed.pins, key=lambda pin: pin.box[0])
        for index, pin in enumerate(ordered):
            x0, y0, x1, y1 = pin.box
            x = snap((x0 + x1) / 2)
            crowded = index and x - snap((ordered[index - 1].box[0] + ordered[index - 1].box[2]) / 2) < PAD + 0.4
            lift = STACK + (STAGGER if crowded and index % 2 else 0)
            if pin.side == "top":
                y = snap(lower_top + lift)
                channel.box("met2", pin.net, x0, y1 - 0.01, x1, y)
            else:
                y = snap(placed.box[1] - lift)
                channel.box("met2", pin.net, x0, y0 + 0.01, x1, y)
            channel.stack(pin.net, x, y)
            riser(pin.net, "met4", x, y, RISER)

    # CHAIN4 over Cf, between the tops of the stacks
    top = plan["first"][-1].box[3]
    ends = [pin for placed in (plan["first"][-1], plan["second"][-1]) for pin in placed.pins
            if pin.net == "chain4" and pin.side == "top"]
    y = snap(top + STACK)
    for pin in ends:
        channel.box("met2", "chain4", pin.box[0], pin.box[3] - 0.01, pin.box[2], y)
        channel.via("via2", "chain4", snap((pin.box[0] + pin.box[2]) / 2), y)
    xs = [snap((pin.box[0] + pin.box[2]) / 2) for pin in ends]
    channel.box("met3", "chain4", min(xs) - PAD / 2, y - RISER / 2, max(xs) + PAD / 2, y + RISER / 2)

    # SUBSTRATE TAP beside the cancel mirror
    tap_reach = draw_tap(channel, plan["tap_x"], upper_bottom)
    riser("vss", "met2", plan["tap_x"], tap_reach, 0.3)

    # TRACKS, out to the right edge for the macro's pins
    right = max(placed.box[2] for placed in channel.placed)
    right = max([right] + [x for net in reach for x in reach[net]]) + EDGE
    right = snap(right)
    for net in TRACKS:
        xs = reach[net] + ([right] if net in PINS else [])
        if not xs:
            raise SystemExit(f"no port reaches the {net} track")
        half = WIDE.get(net, TRACK) / 2
        channel.box("met3", net, min(xs) - PAD / 2, tracks[net] - half, max(xs) + PAD / 2 * (net not in PINS),
                    tracks[net] + half)
    for net in PINS:
        channel.cell.add(gdstk.Label(net, (right - 0.5, tracks[net]), layer=LABEL["met3"][0], texttype=LABEL["met3"][1]))
    return right


def draw_tap(channel, x, upper_bottom):
    """A p+ tap column up the gap, tied through li and met1 to a via at its foot. Returns the foot's y."""
    y0, y1 = upper_bottom + 1.0, upper_bottom + 1.0 + TAP_HEIGHT
    half = TAP_WIDTH / 2
    for layer, grow in (("tap", 0.0), ("psdm", IMPLANT_ENCLOSURE)):
        channel.box(layer, "vss", x - half - grow, y0 - grow, x + half + grow, y1 + grow)
    channel.box("li", "vss", x - 0.17, y0 + 0.1, x + 0.17, y1 - 0.1)
    count = int((TAP_HEIGHT - 0.6) / LICON_PITCH)
    for index in range(count):
        y = y0 + 0.3 + CONTACT / 2 + index * LICON_PITCH
        for cut in ("licon", "mcon"):
            channel.box(cut, "vss", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    foot = snap(upper_bottom - STACK)
    channel.box("met1", "vss", x - 0.175, foot - 0.225, x + 0.175, y1 - 0.1)
    channel.via("via1", "vss", x, foot)
    return foot


def check_spacing(channel):
    """No two nets' shapes on one layer closer than the layer's spacing."""
    space = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "via2": 0.2, "via3": 0.2, "via1": 0.17, "li": 0.17}
    problems = []
    for layer, shapes in channel.shapes.items():
        gap = space.get(layer, 0.0)
        for index, (net, (a0, b0, a1, b1)) in enumerate(shapes):
            for other, (c0, d0, c1, d1) in shapes[index + 1:]:
                if net == other:
                    continue
                if a0 - gap < c1 - 1e-6 and c0 - gap < a1 - 1e-6 and b0 - gap < d1 - 1e-6 and d0 - gap < b1 - 1e-6:
                    problems.append(f"{layer}: {net} at {a0:.2f},{b0:.2f} and {other} at {c0:.2f},{d0:.2f}")
    return problems


def layout():
    """The macro's cell, its outline (x1, y1) and its pins {net: (layer, box)}."""
    channel = Channel()
    lower = max(channel.leaf(name).bounding_box()[1][1] - channel.leaf(name).bounding_box()[0][1]
                for name in ("pyro_ota", "pyro_buffer", "pyro_testmux"))
    lower_top = snap(EDGE + STACK + STAGGER + PAD + lower)
    tracks, upper_bottom = track_heights(lower_top)
    plan = floorplan(channel, lower_top, upper_bottom)
    right = draw(channel, plan, tracks)
    problems = check_spacing(channel)
    if problems:
        raise SystemExit("wires too close:\n  " + "\n  ".join(problems[:20]))
    (x0, y0), (x1, y1) = channel.cell.bounding_box()
    assert x0 >= 0 and y0 >= 0, (x0, y0)
    outline = (snap(right), snap(y1 + EDGE))
    channel.cell.add(gdstk.rectangle((0, 0), outline, *BOUNDARY))
    pins = {net: ("met3", (snap(right - PIN_LENGTH), tracks[net] - WIDE.get(net, TRACK) / 2, snap(right),
                           tracks[net] + WIDE.get(net, TRACK) / 2)) for net in PINS}
    return channel, plan, outline, pins


def build(name="pyro_channel"):
    channel, *_ = layout()
    return channel.cell


def lef(outline, pins):
    """The abstract: the outline, each pin's met3 at the right edge, and every metal obstructed elsewhere."""
    width, height = outline
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO pyro_channel", "  CLASS BLOCK ;",
             "  FOREIGN pyro_channel 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net, (layer, (x0, y0, x1, y1)) in pins.items():
        use = {"vdd": "POWER", "vss": "GROUND", "test": "SIGNAL"}.get(net, "ANALOG")
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION[net]} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;", "    END", f"  END {net}"]
    lines += ["  OBS"]
    for layer in LEF_METALS.values():
        if layer != "met3":
            lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    # met3 everywhere but round the pins, 0.3 um clear of them
    clear = 0.3
    edge = min(box[0] for _, box in pins.values()) - clear
    lines += ["    LAYER met3 ;", f"      RECT 0.000 0.000 {edge:.3f} {height:.3f} ;"]
    bottom = 0.0
    for _, (x0, y0, x1, y1) in sorted(pins.values(), key=lambda item: item[1][1]):
        if y0 - clear > bottom:
            lines.append(f"      RECT {edge:.3f} {bottom:.3f} {width:.3f} {y0 - clear:.3f} ;")
        bottom = y1 + clear
    lines.append(f"      RECT {edge:.3f} {bottom:.3f} {width:.3f} {height:.3f} ;")
    lines += ["  END", "END pyro_channel", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path, nargs="?", default=pathlib.Path("build/gds/pyro_channel.gds"))
    parser.add_argument("--map", action="store_true", help="print each block's place and the tracks, and draw nothing")
    arguments = parser.parse_args()
    channel, plan, outline, pins = layout()
    if arguments.map:
        for placed in channel.placed:
            x0, y0, x1, y1 = placed.box
            print(f"{placed.name:8s} {placed.leaf:13s} {x0:8.2f} {y0:8.2f} {x1 - x0:7.2f} x {y1 - y0:6.2f}")
        print(f"size = {outline[0]:.2f} x {outline[1]:.2f} um")
        return
    write([channel.cell, *channel.leaves.values()], arguments.output)
    arguments.output.with_suffix(".lef").write_text(lef(outline, pins))


if __name__ == "__main__":
    main()
