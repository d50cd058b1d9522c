import collections

import gdstk
import pytest

import pyro_prcell as layout
from sky130 import LAYER

SCHEMATIC_FINGERS = {"path_a": 3, "path_b": 3, "follower1": 1, "follower2": 1, "diode1a": 1, "diode1b": 1,
                     "cascode": 6, "diode2": 6, "lift1": 1, "lift2": 1, "lift_source": 1, "drop1": 2, "drop2": 2,
                     "gate_sink": 1, "source": 12, "sink": 12}
QUAD_SOURCES = {"follower1": "y", "follower2": "follower_mid", "diode1a": "y", "diode1b": "diode1_mid"}


def placed_fingers():
    """Every finger as (device, group, gate, x of its centre, y of its diffusion's bottom edge), bottom row first."""
    found = []
    for row, y0, groups in layout.placement():
        for group, x in groups:
            for item, index, gate, left, right in layout.fingers(group, x)[0]:
                found.append((layout.device_name(group, item, index), group.name, gate, (left + right) / 2, y0))
    return found


def group_fingers(name):
    return [finger for finger in placed_fingers() if finger[1] == name]


def group_named(name):
    return next(group for row in layout.ROWS for group in row.groups if group.name == name)


def row_of(name):
    return next(index for index, (row, _, groups) in enumerate(layout.placement())
                if any(group.name == name for group, _ in groups))


def test_every_schematic_finger_is_drawn_once():
    counts = collections.Counter(finger[0] for finger in placed_fingers() if finger[0] != "dummy")
    assert counts == SCHEMATIC_FINGERS


def test_path_devices_interdigitate_about_their_shared_source():
    devices = [finger[0] for finger in group_fingers("path")]
    assert devices == ["dummy", "path_a", "path_b", "path_b", "path_a", "path_a", "path_b", "dummy"]
    main = layout.ROWS[row_of("path")].groups[0].islands[1]
    assert main.nets[1::2] == ["s", "s", "s"]
    assert sorted(main.nets[0::2]) == ["a", "a", "b", "b"]


def test_diode2_lies_beside_the_path_devices_in_their_orientation():
    assert abs(row_of("diode2") - row_of("path")) == 1
    path = [finger[2] for finger in group_fingers("path") if finger[0] != "dummy"]
    diode2 = [finger[2] for finger in group_fingers("diode2") if finger[0] != "dummy"]
    assert {(gate.w, gate.l, gate.down) for gate in path} == {(gate.w, gate.l, gate.down) for gate in diode2}
    assert [finger[0] for finger in group_fingers("diode2")][::7] == ["dummy", "dummy"]


def test_dummies_are_shorted_to_their_wells():
    for row in layout.ROWS:
        for group in row.groups:
            for item in group.islands:
                for index, gate in enumerate(item.gates):
                    if gate.down:
                        assert gate.net == group.well
                        assert item.nets[index] == item.nets[index + 1] == group.well


def test_diode1_and_the_follower_share_one_centroid():
    quad = {finger[0]: (finger[3], finger[4]) for finger in group_fingers("quad_low") + group_fingers("quad_high")}
    assert set(quad) == set(QUAD_SOURCES)
    centroids = {}
    for pair in (("diode1a", "diode1b"), ("follower1", "follower2")):
        points = [quad[device] for device in pair]
        assert points[0][0] != points[1][0] and points[0][1] != points[1][1]
        centroids[pair[0]] = tuple(sum(axis) / 2 for axis in zip(*points))
    assert centroids["diode1a"] == pytest.approx(centroids["follower1"], abs=0.01)


def test_quad_devices_have_their_sources_on_one_side():
    for name in ("quad_low", "quad_high"):
        for item in group_named(name).islands:
            device = layout.device_name(group_named(name), item, 0)
            assert item.nets[0] == QUAD_SOURCES[device]


def test_each_stack_is_one_row_of_series_units():
    for name, bottom, top in (("source", "vdd", "y"), ("sink", "vss", "n")):
        group = group_named(name)
        assert len(group.islands) == 1
        nets = group.islands[0].nets
        assert nets[0] == nets[-1] == bottom and nets[len(nets) // 2] == top
        assert nets == nets[::-1]


def test_one_well_for_each_body_node():
    wells = layout.merged_wells(layout.build())
    assert len(wells) == 7
    nets = {group.well for row in layout.ROWS for group in row.groups if group.well}
    assert nets == {"s", "y", "k", "m", "x", "w", "vdd"}


def test_wells_keep_their_space():
    wells = layout.merged_wells(layout.build())
    grown = [gdstk.offset(well, layout.NWELL_SPACE / 2 - 0.001) for well in wells]
    for first in range(len(grown)):
        for second in range(first + 1, len(grown)):
            assert not gdstk.boolean(grown[first], grown[second], "and")


def test_every_port_is_labelled_in_the_top_cell():
    cell = layout.build()
    assert {label.text for label in cell.labels} == {"vdd", "vss", "a", "b", "pbias", "nbias"}


def test_nothing_below_met3_under_the_hold_capacitor():
    # The kit's capm.10 flags every edge of nwell, diff, tap, poly, li or met1 inside capm.
    cell = layout.build()
    capm = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER["capm"]]
    assert len(capm) == 1
    above = {LAYER[name] for name in ("capm", "met3", "via3", "met4")}
    below = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) not in above]
    assert not gdstk.boolean(capm, below, "and")
