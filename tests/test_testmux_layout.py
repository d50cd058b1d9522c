import collections

import gdstk
import pytest

import pyro_testmux as layout
from sky130 import LAYER, LABEL

SCHEMATIC = {"pulldown": (1, 4, "n"), "inv1_n": (0.42, 0.5, "n"), "inv1_p": (0.42, 0.5, "p"), "inv2_n": (0.42, 0.5, "n"),
             "inv2_p": (0.42, 0.5, "p"), "sens_n": (1, 1, "n"), "sens_p": (1, 1, "p"), "sens_park": (1, 4, "n"),
             "tin_n": (1, 1, "n"), "tin_p": (1, 1, "p"), "tin_park": (1, 1, "n"), "clamp": (16, 4, "n")}


@pytest.fixture(scope="module")
def cell():
    return layout.build()


def shapes(cell, name):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER[name]]


def test_every_schematic_device_is_drawn_once_at_its_size():
    devices = layout.device_map()
    assert collections.Counter(device for device, *_ in devices) == {name: 1 for name in SCHEMATIC}
    for device, group, gate, _ in devices:
        assert (gate.w, gate.l, "p" if group.well else "n") == SCHEMATIC[device]


def test_count_by_kind():
    kinds = collections.Counter(kind for *_, kind in SCHEMATIC.values())
    drawn = collections.Counter("p" if group.well else "n" for _, group, *_ in layout.device_map())
    assert drawn == kinds == {"n": 8, "p": 4}


def test_switches_and_inverters_stand_in_one_row(cell):
    bottoms = {round(polygon.bounding_box()[0][1], 3) for polygon in shapes(cell, "diff")}
    assert bottoms == {layout.ROW_Y}


def test_a_p_tap_stands_between_the_test_and_sensor_gates(cell):
    centres = {device: x for device, _, _, x in layout.device_map()}
    test_side = max(centres[name] for name in ("tin_n", "tin_p", "tin_park"))
    sensor_side = min(centres[name] for name in ("sens_n", "sens_p", "sens_park"))
    assert test_side < sensor_side
    between = []
    for polygon in shapes(cell, "tap"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if test_side < x0 and x1 < sensor_side and y1 > layout.ROW_Y + 1:
            between.append(polygon)
    assert between
    implant = shapes(cell, "psdm")
    for polygon in between:
        assert all(gdstk.inside(polygon.points, implant))


def test_ports_are_labelled_on_met2_in_the_top_cell(cell):
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == {"vdd", "vss", "test", "sens", "tin", "ain", "nbias"}
    assert all((label.layer, label.texttype) == LABEL["met2"] for label in labels.values())
