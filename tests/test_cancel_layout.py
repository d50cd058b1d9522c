import collections

import gdstk
import pytest

import pyro_cancel as layout
from fingers import fingers
from sky130 import LAYER, LABEL


@pytest.fixture(scope="module")
def cell():
    return layout.build()


def shapes(cell, name):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER[name]]


def mirror_fingers():
    """Every gate of the row as (gate net, its left and right diffusion nets), left to right."""
    gates, _ = fingers(layout.MIRROR, layout.mirror_x())
    return [(gate.net, item.nets[index], item.nets[index + 1], (left + right) / 2) for item, index, gate, left, right in gates]


def test_pair_and_dummies_by_kind():
    kinds = collections.Counter()
    for net, left, right, _ in mirror_fingers():
        kinds["dummy" if {net, left, right} == {"vdd"} else "pair"] += 1
    assert kinds == {"pair": 2, "dummy": 2}
    assert all(gate.w == 4 and gate.l == 16 for item in layout.MIRROR.islands for gate in item.gates)
    assert layout.MIRROR.well == "vdd" and not layout.MIRROR.lvt


def test_pair_shares_its_source_between_dummies():
    fingers = mirror_fingers()
    assert [finger[:3] for finger in fingers] == [("vdd", "vdd", "vdd"), ("rout", "rout", "vdd"), ("rout", "vdd", "sum"),
                                                  ("vdd", "vdd", "vdd")]


def test_shared_source_lies_under_the_rout_trunk():
    _, diffusions = fingers(layout.MIRROR, layout.mirror_x())
    sources = [centre for net, centre, *_ in diffusions[2:5] if net == "vdd"]
    assert sources == [pytest.approx(layout.ROUT_X, abs=0.01)]


def test_three_hold_plates_of_the_schematic_size(cell):
    plates = [polygon.bounding_box() for polygon in shapes(cell, "capm")]
    assert len(plates) == 3
    for (x0, y0), (x1, y1) in plates:
        assert x1 - x0 == pytest.approx(31.5) and y1 - y0 == pytest.approx(31.5)


def test_nothing_below_met3_under_the_plates(cell):
    above = {LAYER[name] for name in ("capm", "met3", "via3", "met4", "met2", "via2")}
    below = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) not in above]
    assert not gdstk.boolean(shapes(cell, "capm"), below, "and")


def test_one_bottom_plate_reaches_the_vdd_trunk(cell):
    sheets = shapes(cell, "met3")
    plate = max(sheets, key=lambda polygon: polygon.area())
    (x0, _), _ = plate.bounding_box()
    assert x0 < layout.VDD_X - 0.15
    for capm in shapes(cell, "capm"):
        assert all(gdstk.inside(capm.points, [plate]))


def test_ports_are_labelled_on_met2_in_the_top_cell(cell):
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == {"vdd", "rout", "sum"}
    assert all((label.layer, label.texttype) == LABEL["met2"] for label in labels.values())
    assert all(label.origin[1] < 0.5 for label in labels.values())
