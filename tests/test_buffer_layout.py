import collections

import gdstk
import pytest

import pyro_buffer as layout
from fingers import fingers
from sky130 import LAYER, LABEL


@pytest.fixture(scope="module")
def cell():
    return layout.build()


def devices():
    found = collections.Counter()
    for group, x, _ in layout.rows():
        for item, index, gate, *_ in fingers(group, x)[0]:
            found[(group.name, gate.w, gate.l, group.lvt)] += 1
    return found


def test_four_slices_by_kind():
    assert devices() == {("follower", 40, 2, True): 4, ("source", 2, 4, False): 4}


def test_followers_sit_in_a_well_on_out_with_their_sources_on_out():
    assert layout.FOLLOWERS.well == "out"
    for item in layout.FOLLOWERS.islands:
        sources = item.nets[1::2]
        assert sources == ["out", "out"]
        assert all(gate.net == "in" for gate in item.gates)


def test_source_units_sit_in_the_vdd_well():
    assert layout.SOURCES.well == "vdd"
    assert all(gate.net == "pbias" for item in layout.SOURCES.islands for gate in item.gates)


def test_two_wells_kept_apart(cell):
    wells = gdstk.boolean([polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER["nwell"]], [],
                          "or")
    assert len(wells) == 2
    grown = [gdstk.offset(well, 1.27 / 2 - 0.001) for well in wells]
    assert not gdstk.boolean(grown[0], grown[1], "and")


def test_every_follower_diffusion_lies_within_15_um_of_a_tap(cell):
    taps = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER["tap"]]
    near = gdstk.offset(taps, 15.0)
    diffusion = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER["diff"]]
    assert not gdstk.boolean(diffusion, near, "not")


def test_ports_are_labelled_on_met2_at_the_edges(cell):
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == {"vdd", "vss", "in", "out", "pbias"}
    assert all((label.layer, label.texttype) == LABEL["met2"] for label in labels.values())
    (_, y0), (_, y1) = cell.bounding_box()
    for label in labels.values():
        assert min(label.origin[1] - y0, y1 - label.origin[1]) < 0.5
