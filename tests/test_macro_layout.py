import collections
import itertools

import gdstk
import pytest

import pyro_channel as layout
from sky130 import LABEL

LEAVES = {"pyro_atten": 1, "pyro_prcell": 8, "pyro_cf": 1, "pyro_ota": 1, "pyro_bias": 1, "pyro_cancel": 1,
          "pyro_buffer": 1, "pyro_testmux": 1}


@pytest.fixture(scope="module")
def macro():
    channel, plan, outline, pins = layout.layout()
    return channel, plan, outline, pins


def test_every_leaf_is_placed_once_and_the_chain_has_eight_cells(macro):
    channel, *_ = macro
    placed = collections.Counter(reference.cell.name for reference in channel.cell.references)
    assert placed == LEAVES
    names = sorted(placed.name for placed in channel.placed if placed.leaf == "pyro_prcell")
    assert names == [f"cell{index}" for index in range(1, 9)]


def test_leaves_stay_shape_for_shape_as_drawn_alone(macro):
    channel, *_ = macro
    for reference in channel.cell.references:
        assert reference.magnification == 1
        assert reference.cell is channel.leaves[reference.cell.name]


def test_no_two_leaves_overlap(macro):
    channel, *_ = macro
    boxes = [(placed.name, placed.box) for placed in channel.placed]
    for (first, a), (second, b) in itertools.combinations(boxes, 2):
        apart = a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1]
        assert apart, f"{first} overlaps {second}"


def test_each_placed_box_is_the_reference_outline(macro):
    channel, *_ = macro
    for placed, reference in zip(channel.placed, channel.cell.references):
        (x0, y0), (x1, y1) = reference.bounding_box()
        assert (x0, y0, x1, y1) == pytest.approx(placed.box, abs=0.01)


def test_cells_of_a_stack_abut(macro):
    _, plan, *_ = macro
    for stack in (plan["first"], plan["second"]):
        for lower, upper in zip(stack, stack[1:]):
            assert upper.box[1] == pytest.approx(lower.box[3])
            assert upper.box[0] == pytest.approx(lower.box[0])


def test_every_pin_is_labelled_on_met3_at_the_right_edge(macro):
    channel, _, outline, pins = macro
    assert set(pins) == {"vdd", "vss", "iref", "sens", "tin", "test", "out"}
    labels = {label.text: label for label in channel.cell.labels}
    assert set(labels) == set(pins)
    for net, (metal, (x0, y0, x1, y1)) in pins.items():
        assert metal == "met3"
        assert x1 == pytest.approx(outline[0])
        label = labels[net]
        assert (label.layer, label.texttype) == LABEL["met3"]
        assert x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1


def test_drawing_lies_inside_the_outline(macro):
    channel, _, outline, _ = macro
    (x0, y0), (x1, y1) = channel.cell.bounding_box()
    assert (x0, y0) == pytest.approx((0, 0))
    assert (x1, y1) == pytest.approx(outline)


def test_outline_within_the_area_budget(macro):
    _, _, (width, height), _ = macro
    assert width * height <= 0.25e6


def test_no_two_nets_of_the_wiring_too_close(macro):
    channel, *_ = macro
    assert layout.check_spacing(channel) == []


def test_sum_track_lies_between_vss_and_ota_out():
    index = layout.TRACKS.index("sum")
    assert {layout.TRACKS[index - 1], layout.TRACKS[index + 1]} == {"vss", "ota_out"}
    assert abs(layout.TRACKS.index("pbias") - layout.TRACKS.index("vdd")) == 1
    assert abs(layout.TRACKS.index("nbias") - layout.TRACKS.index("vss")) == 1


def test_substrate_is_tapped_beside_the_cancel_mirror(macro):
    channel, plan, *_ = macro
    taps = [polygon for polygon in channel.cell.polygons if (polygon.layer, polygon.datatype) == layout.LAYER["tap"]]
    assert len(taps) == 1
    (x0, _), (x1, _) = taps[0].bounding_box()
    assert plan["atten"].box[2] < x0 and x1 < plan["cancel"].box[0]


def test_lef_names_every_pin_and_the_outline(macro):
    _, _, outline, pins = macro
    text = layout.lef(outline, pins)
    assert f"SIZE {outline[0]:.3f} BY {outline[1]:.3f} ;" in text
    for net in pins:
        assert f"  PIN {net}\n" in text
    assert "USE POWER" in text and "USE GROUND" in text


def test_written_gds_reads_back(tmp_path, macro):
    channel, *_ = macro
    path = tmp_path / "pyro_channel.gds"
    layout.write([channel.cell, *channel.leaves.values()], path)
    library = gdstk.read_gds(path)
    assert [cell.name for cell in library.top_level()] == ["pyro_channel"]
