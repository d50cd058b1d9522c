"""Rows of single-finger MOS devices with their tap strips, met1 buses and met2 trunks, and the geometry every leaf shares."""

import collections

from sky130 import (CONTACT, IMPLANT_ENCLOSURE, LI_CONTACT, NPC_CONTACT, NWELL_ENCLOSURE, NWELL_SPACE, VIA1, Drawing,
                    poly_contact)

Gate = collections.namedtuple("Gate", "net w l")
Island = collections.namedtuple("Island", "nets gates")
# well: None for an NMOS group in the substrate (body vss), else the n-well's net. below and above list the
# met1 bus levels nearest first, each level a tuple of nets on spans of their own. Tap buses of one net join
# along a row unless their groups carry different tags.
Group = collections.namedtuple("Group", "name islands well lvt below above tag", defaults=[None, False, (), (), ""])

# GEOMETRY (um)
SD = 0.29                  # contacted diffusion between and beside gates
ISLAND_SPACE = 0.27
SUBSTRATE_SPACE = 0.39     # n+ diffusion and p+ tap beyond a neighbouring well
SAME_BODY_SPACE = 0.64     # groups on one body, implants 0.39 apart
GATE_CONTACT = 0.325       # diffusion edge to the poly contact's centre
BUS_FIRST = 0.45           # diffusion edge to the nearest bus below
BUS_PITCH = 0.5
BUS_HALF = 0.15
BUS_SPACE = 0.14
TAP_HALF = 0.17
TRUNK_HALF = 0.15
LI_HALF = CONTACT / 2
LICON_PITCH = 0.5
ENDCAP = 0.13
LVTN_ENCLOSURE = 0.18
OVER_WIDTH = 0.23          # met1 straps across a stack, each over one mcon
SHORT_GATE = 0.6           # below this a diffusion's li column may not pass the gate contacts beside it
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def island(*items):
    """An island from its diffusion nets and gates in turn, left to right."""
    return Island(list(items[0::2]), list(items[1::2]))


def body(group):
    return group.well or "vss"


def island_width(item):
    return sum(gate.l for gate in item.gates) + SD * len(item.nets)


def group_width(group):
    return sum(island_width(item) for item in group.islands) + ISLAND_SPACE * (len(group.islands) - 1)


def group_gap(left, right):
    if left.well == right.well:
        return SAME_BODY_SPACE
    if left.well and right.well:
        return NWELL_SPACE + 2 * NWELL_ENCLOSURE
    return NWELL_ENCLOSURE + SUBSTRATE_SPACE


def row_places(groups, x, gap=group_gap):
    """Each group of a row with the x of its first diffusion, the groups kept their spacing apart from x on."""
    places = []
    for index, group in enumerate(groups):
        if index:
            x += gap(groups[index - 1], group)
        places.append((group, snap(x)))
        x += group_width(group)
    return places


def row_fingers(group, x):
    """Every gate of a group as (island, index, gate, left edge, right edge), and every diffusion as (net, centre, height)."""
    gates, diffusions = [], []
    for item in group.islands:
        for index, net in enumerate(item.nets):
            height = max(gate.w for gate in item.gates[max(index - 1, 0):index + 1])
            diffusions.append((net, snap(x + SD / 2), height))
            x += SD
            if index < len(item.gates):
                gate = item.gates[index]
                gates.append((item, index, gate, snap(x), snap(x + gate.l)))
                x += gate.l
        x += ISLAND_SPACE
    return gates, diffusions


def group_height(group):
    return max(gate.w for item in group.islands for gate in item.gates)


def levels(entries):
    return [(entry,) if isinstance(entry, str) else tuple(entry) for entry in entries]


def tap_offset(group):
    """From the diffusions' bottom edge down to the tap strip's centre."""
    return BUS_FIRST + BUS_PITCH * max(len(levels(group.below)), 1)


def extent(group, x, y0):
    """The group's outline as (x0, y0, x1, y1): its well or implant below and beside, its top bus above."""
    margin = NWELL_ENCLOSURE if group.well else IMPLANT_ENCLOSURE
    top = y0 + group_height(group) + GATE_CONTACT + BUS_PITCH * (max(len(levels(group.above)), 1) - 1) + NPC_CONTACT / 2
    bottom = y0 - tap_offset(group) - TAP_HALF - margin
    return snap(x - margin), snap(bottom), snap(x + group_width(group) + margin), snap(top)


def fingers(group, x):
    """Every gate as (island, index, gate, left edge, right edge), and every diffusion as (net, centre, height, lengths)."""
    for item in group.islands:
        if len({gate.w for gate in item.gates}) > 1:
            raise ValueError(f"an island of {group.name} mixes widths")
    gates, diffusions = row_fingers(group, x)
    lengths = [[gate.l for gate in item.gates[max(index - 1, 0):index + 1]]
               for item in group.islands for index in range(len(item.nets))]
    return gates, [diffusion + (beside,) for diffusion, beside in zip(diffusions, lengths)]


class Cell:
    """The drawing and the bus connections gathered while the groups are drawn."""

    def __init__(self, name):
        self.draw = Drawing(name)
        # x of every connection, by (y, net, tag) for group() and by (y, net) for the row pieces
        self.buses = collections.defaultdict(list)
        self.taps = []                              # (net, y, x0, x1) of the row scripts' tap buses

    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, snap(x0), snap(y0), snap(x1), snap(y1))

    def square(self, layer, x, y, size):
        self.draw.square(layer, snap(x), snap(y), size)

    def mcon(self, x, y):
        self.square("mcon", x, y, CONTACT)

    def li_contact(self, x, y):
        """Poly contact up to li only, for a gate whose bus is not its group's first."""
        self.square("licon", x, y, CONTACT)
        self.square("npc", x, y, NPC_CONTACT)
        self.square("li", x, y, LI_CONTACT)

    # ROW PIECES shared by the scripts that draw rows of their own

    def diffusions(self, gates, x0, x1, y0, height, p_type, lvt=False):
        """A group's diffusion under each gate, its source and drain implant, and the lvt marker."""
        for item, index, gate, left, right in gates:
            self.box("diff", left - SD, y0, right + SD, y0 + gate.w)
        self.box("psdm" if p_type else "nsdm", x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE,
                 y0 + height + IMPLANT_ENCLOSURE)
        if lvt:
            self.box("lvtn", x0 - LVTN_ENCLOSURE, y0 - LVTN_ENCLOSURE, x1 + LVTN_ENCLOSURE, y0 + height + LVTN_ENCLOSURE)

    def tap_licons(self, x0, x1, tap_y):
        """The tap strip's contacts, with an mcon on every second one."""
        position = x0 + 0.2
        count = 0
        while position + CONTACT <= x1 - 0.2:
            self.square("licon", position + LI_HALF, tap_y, CONTACT)
            if count % 2 == 0:
                self.mcon(position + LI_HALF, tap_y)
            position += LICON_PITCH
            count += 1

    def tap_bus(self, net, x0, x1, tap_y):
        """A tap strip's met1, joined to the strip before it where that one lies on the same net and height."""
        strip = x0
        if self.taps and self.taps[-1][:2] == (net, tap_y):
            strip = self.taps.pop()[2]
        self.box("met1", strip, tap_y - BUS_HALF, x1, tap_y + BUS_HALF)
        self.taps.append((net, tap_y, strip, x1))

    def tap_strip(self, x0, x1, tap_y, p_type):
        """A group's tap strip with its implant and li, and its contacts."""
        self.box("tap", x0, tap_y - TAP_HALF, x1, tap_y + TAP_HALF)
        self.box("nsdm" if p_type else "psdm", x0 - IMPLANT_ENCLOSURE, tap_y - TAP_HALF - IMPLANT_ENCLOSURE,
                 x1 + IMPLANT_ENCLOSURE, tap_y + TAP_HALF + IMPLANT_ENCLOSURE)
        self.box("li", x0, tap_y - 0.125, x1, tap_y + 0.125)

    def diffusion_licons(self, centre, y0, height):
        """A diffusion's column of contacts; returns the diffusion's top edge."""
        count = int((height - 0.3 - CONTACT) / LICON_PITCH) + 1
        first = y0 + (height - (count - 1) * LICON_PITCH) / 2
        for step in range(count):
            self.square("licon", centre, first + step * LICON_PITCH, CONTACT)
        return y0 + height

    def to_bus(self, net, centre, y0, top, bus_below, bus_above, where):
        """A diffusion's li column down or up to its net's met1 bus."""
        if (bus := bus_below(net)) is not None:
            self.box("li", centre - LI_HALF, bus - 0.1, centre + LI_HALF, top)
        elif (bus := bus_above(net)) is not None:
            self.box("li", centre - LI_HALF, y0, centre + LI_HALF, bus + 0.1)
        else:
            raise ValueError(f"no bus for {net} in {where}")
        self.mcon(centre, bus)
        self.buses[(bus, net)].append(centre)

    def gate_contacts(self, gates, body_net, y0, own_contact_y, tap_y, bus_below, bus_above, where):
        """Each gate's poly and its contact, taken to its bus: above the row, or below it for a gate marked down."""
        for item, index, gate, left, right in gates:
            middle = snap((left + right) / 2)
            if gate.down:
                self.box("poly", left, y0 - GATE_CONTACT - 0.185, right, y0 + gate.w + ENDCAP)
                self.li_contact(middle, y0 - GATE_CONTACT)
                if gate.net == body_net:
                    self.box("li", middle - LI_HALF, tap_y, middle + LI_HALF, y0 - GATE_CONTACT)
                else:
                    bus = bus_below(gate.net)
                    self.box("li", middle - LI_HALF, bus - 0.1, middle + LI_HALF, y0 - GATE_CONTACT)
                    self.mcon(middle, bus)
                    self.buses[(bus, gate.net)].append(middle)
                continue
            self.box("poly", left, y0 - ENDCAP, right, own_contact_y + 0.185)
            bus = bus_above(gate.net)
            if bus is None:
                raise ValueError(f"no bus for the gate {gate.net} in {where}")
            if bus == own_contact_y:
                poly_contact(self.draw, middle, own_contact_y)
            else:
                self.li_contact(middle, own_contact_y)
                self.box("li", middle - LI_HALF, own_contact_y, middle + LI_HALF, bus + 0.1)
                self.mcon(middle, bus)
            self.buses[(bus, gate.net)].append(middle)

    def tap_column(self, x, y0, y1, net, bus_y, implant="psdm", tag=""):
        """A vertical tap strip with its li, taken to the met1 bus of its net at bus_y."""
        self.box("tap", x - TAP_HALF, y0, x + TAP_HALF, y1)
        self.box(implant, x - TAP_HALF - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x + TAP_HALF + IMPLANT_ENCLOSURE,
                 y1 + IMPLANT_ENCLOSURE)
        self.box("li", x - LI_HALF, y0, x + LI_HALF, y1)
        position = y0 + 0.2
        while position + CONTACT <= y1 - 0.2:
            self.square("licon", x, position + LI_HALF, CONTACT)
            position += LICON_PITCH
        self.mcon(x, bus_y)
        self.buses[(bus_y, net, tag)].append(x)

    def group(self, group, x, y0):
        """One group of islands over its tap strip, with its diffusion and gate contacts taken to their buses."""
        below = levels(group.below)
        above = levels(group.above)
        below_y = [snap(y0 - BUS_FIRST - BUS_PITCH * level) for level in range(len(below))]
        tap_y = snap(y0 - tap_offset(group))
        height = group_height(group)
        contact_y = snap(y0 + height + GATE_CONTACT)
        above_y = [snap(contact_y + BUS_PITCH * level) for level in range(len(above))]
        gates, diffusions = fingers(group, x)
        x0, x1 = x, snap(x + group_width(group))
        p_type = group.well is not None

        def level_of(net, table, ys):
            for level, nets in enumerate(table):
                if net in nets:
                    return ys[level]
            return None

        # diffusion, implants, well
        self.diffusions(gates, x0, x1, y0, height, p_type, group.lvt)
        if p_type:
            self.box("nwell", x0 - NWELL_ENCLOSURE, tap_y - TAP_HALF - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE,
                     y0 + height + NWELL_ENCLOSURE)

        # tap strip, its li and its bus
        self.tap_strip(x0, x1, tap_y, p_type)
        position = x0 + 0.2
        count = 0
        while position + CONTACT <= x1 - 0.2:
            self.square("licon", position + LI_HALF, tap_y, CONTACT)
            if count % 2 == 0:
                self.mcon(position + LI_HALF, tap_y)
                self.buses[(tap_y, body(group), group.tag)].append(position + LI_HALF)
            position += LICON_PITCH
            count += 1

        # diffusion contacts and their way to the buses
        for net, centre, diffusion_height, lengths in diffusions:
            top = self.diffusion_licons(centre, y0, diffusion_height)
            if net == body(group):
                self.box("li", centre - LI_HALF, tap_y, centre + LI_HALF, top)
            elif (bus := level_of(net, below, below_y)) is not None:
                self.box("li", centre - LI_HALF, bus - 0.1, centre + LI_HALF, top)
                self.mcon(centre, bus)
                self.buses[(bus, net, "")].append(centre)
            elif (bus := level_of(net, above, above_y)) is not None:
                if min(lengths) < SHORT_GATE:
                    raise ValueError(f"{net} in {group.name} cannot pass the contacts of its short gates")
                self.box("li", centre - LI_HALF, y0, centre + LI_HALF, bus + 0.1)
                self.mcon(centre, bus)
                self.buses[(bus, net, "")].append(centre)
            else:
                raise ValueError(f"no bus for {net} in {group.name}")

        # gates and their contacts
        for item, index, gate, left, right in gates:
            middle = snap((left + right) / 2)
            self.box("poly", left, y0 - ENDCAP, right, contact_y + 0.185)
            bus = level_of(gate.net, above, above_y)
            if bus is None:
                raise ValueError(f"no bus for the gate {gate.net} in {group.name}")
            if bus == contact_y:
                poly_contact(self.draw, middle, contact_y)
            else:
                self.li_contact(middle, contact_y)
                self.box("li", middle - LI_HALF, contact_y, middle + LI_HALF, bus + 0.1)
                self.mcon(middle, bus)
            self.buses[(bus, gate.net, "")].append(middle)

    def wire(self, trunks):
        """met1 buses and the met2 trunks that join them.

        trunks: (net, x, y0, y1) or (net, x, y0, y1, tags) each. A trunk takes every bus of its net whose level
        lies within y0 to y1, or only those with one of the tags.
        """
        def reach(key):
            y, net, tag = key
            return [trunk[1] for trunk in trunks
                    if trunk[0] == net and trunk[2] <= y <= trunk[3] and (len(trunk) < 5 or tag in trunk[4])]

        vias = collections.defaultdict(list)
        spans = collections.defaultdict(list)
        for key, xs in self.buses.items():
            y, net, _ = key
            xs = xs + reach(key)
            for x in reach(key):
                vias[(net, x)].append(y)
            self.box("met1", min(xs) - 0.2, y - BUS_HALF, max(xs) + 0.2, y + BUS_HALF)
            spans[y].append((min(xs) - 0.2, max(xs) + 0.2, net))
        for y, level in spans.items():
            level.sort()
            for (_, right, net), (left, _, other) in zip(level, level[1:]):
                if left - right < BUS_SPACE - 1e-6:
                    raise ValueError(f"the {net} and {other} buses meet at y = {y:.3f}")
        for net, x, low, high, *_ in trunks:
            self.box("met2", x - TRUNK_HALF, low, x + TRUNK_HALF, high)
            for y in vias[(net, x)]:
                self.square("via1", x, y, VIA1)
