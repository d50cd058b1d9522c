import collections
import pathlib

import pytest

import pyro_ota as layout
import sky130

SCHEMATIC = pathlib.Path(__file__).resolve().parents[1] / "ip/pyro_ota.spice"
RPM = (86, 20)
POLY_RESISTOR = (66, 13)


def schematic_kinds():
    kinds = collections.Counter()
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            kinds[model.removeprefix("sky130_fd_pr__")] += 1
    return kinds


def placed_fingers():
    """Every finger as (device, group, gate, x of its centre)."""
    found = []
    for group, x in layout.placement():
        for index, (item, _, gate, left, right) in enumerate(layout.fingers(group, x)[0]):
            found.append((layout.device_name(group, index), group, gate, (left + right) / 2))
    return found


def kind(group):
    if group.well is None:
        return "nfet_01v8"
    return "pfet_01v8_lvt" if group.lvt else "pfet_01v8"


@pytest.fixture(scope="module")
def cell():
    return layout.build()


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_device_count_by_kind_matches_the_schematic(cell):
    drawn = collections.Counter(kind(group) for device, group, *_ in placed_fingers() if device != "dummy")
    drawn["res_high_po_0p35"] = len(shapes(cell, POLY_RESISTOR))
    drawn["cap_mim_m3_1"] = len(shapes(cell, sky130.LAYER["capm"]))
    assert drawn == schematic_kinds()


def test_every_transistor_of_the_schematic_is_drawn_once():
    names = [line.split()[0][1:] for line in SCHEMATIC.read_text().splitlines()
             if line.startswith("X") and "fet_01v8" in line]
    devices = [device for device, *_ in placed_fingers() if device != "dummy"]
    assert sorted(devices) == sorted(names)


def test_input_pair_is_a_common_centroid_quad_with_dummies_in_the_tail_well():
    pair = [finger for finger in placed_fingers() if finger[1].name == "pair"]
    assert [device for device, *_ in pair] == ["dummy", "inp1", "inn1", "inn2", "inp2", "dummy"]
    assert {group.well for _, group, *_ in pair} == {"tail"}
    assert all(group.lvt for _, group, *_ in pair)
    assert {(gate.w, gate.l) for _, _, gate, _ in pair} == {(10, 8)}
    centre = {name: sum(x for device, _, _, x in pair if device.startswith(name)) / 2 for name in ("inp", "inn")}
    assert centre["inp"] == pytest.approx(centre["inn"], abs=1e-6)


def test_pair_dummies_are_shorted_to_the_tail_well():
    group = next(group for group in layout.GROUPS if group.name == "pair")
    for item in (group.islands[0], group.islands[-1]):
        assert set(item.nets) == {"tail"}
        assert all(gate.net == "tail" and gate.down for gate in item.gates)


def test_load_mirror_devices_lie_side_by_side_in_one_island():
    group = next(group for group in layout.GROUPS if group.name == "mirror")
    assert len(group.islands) == 1
    item = group.islands[0]
    assert item.nets == ["mirror", "vss", "stage1"]
    assert [(gate.net, gate.w, gate.l) for gate in item.gates] == [("mirror", 2, 16)] * 2


def test_zero_resistor_is_eight_equal_strips(cell):
    strips = shapes(cell, POLY_RESISTOR)
    assert len(strips) == 8
    for (x0, y0), (x1, y1) in strips:
        assert x1 - x0 == pytest.approx(250.0, abs=1e-6)
        assert y1 - y0 == pytest.approx(0.35, abs=1e-6)
    (rx0, ry0), (rx1, ry1) = shapes(cell, RPM)[0]
    for (x0, y0), (x1, y1) in strips:
        assert rx0 < x0 and x1 < rx1 and ry0 < y0 and y1 < ry1


def test_miller_capacitor_is_one_plate_with_nothing_drawn_under_it(cell):
    (plate,) = shapes(cell, sky130.LAYER["capm"])
    (x0, y0), (x1, y1) = plate
    assert (x1 - x0, y1 - y0) == (pytest.approx(24.0), pytest.approx(24.0))
    for name in ("nwell", "diff", "tap", "poly", "li", "met1"):
        for (sx0, sy0), (sx1, sy1) in shapes(cell, sky130.LAYER[name]):
            assert sx1 <= x0 or sx0 >= x1 or sy1 <= y0 or sy0 >= y1, name


def test_ports_are_labelled_on_metal_at_the_top_edge(cell):
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == set(layout.PORTS)
    top = cell.bounding_box()[1][1]
    for name, label in labels.items():
        assert (label.layer, label.texttype) == sky130.LABEL["met2"], name
        x, y = label.origin
        assert top - y < 0.5, name
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for (x0, y0), (x1, y1) in shapes(cell, sky130.LAYER["met2"]))
