import collections
import importlib.util
import pathlib
import sys

import pytest

LAYOUT = pathlib.Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))  # the scripts import the shared kit table, layout/sky130.py
SCRIPT = LAYOUT / "pyro_atten.py"
spec = importlib.util.spec_from_file_location("pyro_atten_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

ALL_ROWS = layout.ROWS + 2
ALL_COLUMNS = layout.COLUMNS + 2


def places():
    found = collections.defaultdict(list)
    for row in range(ALL_ROWS):
        for column in range(ALL_COLUMNS):
            found[layout.unit_kind(row, column)].append((row, column))
    return found


def test_unit_counts_keep_fifty_to_one():
    found = places()
    assert len(found[("main", "input")]) == 100
    assert len(found[("replica", "input")]) == 100
    assert len(found[("main", "output")]) == 2
    assert len(found[("replica", "output")]) == 2
    assert len(found[None]) == ALL_ROWS * ALL_COLUMNS - 204


def test_every_dummy_is_on_the_ring():
    for row, column in places()[None]:
        assert row in (0, ALL_ROWS - 1) or column in (0, ALL_COLUMNS - 1)


@pytest.mark.parametrize("kind", [("main", "input"), ("replica", "input"), ("main", "output"), ("replica", "output")])
def test_each_group_has_its_centroid_at_the_centre(kind):
    units = places()[kind]
    row = sum(place[0] for place in units) / len(units)
    column = sum(place[1] for place in units) / len(units)
    assert row == pytest.approx((ALL_ROWS - 1) / 2)
    assert column == pytest.approx((ALL_COLUMNS - 1) / 2)


def test_output_units_sit_next_to_the_centre():
    centre = ((ALL_ROWS - 1) / 2, (ALL_COLUMNS - 1) / 2)
    for kind in [("main", "output"), ("replica", "output")]:
        for row, column in places()[kind]:
            assert abs(row - centre[0]) == 0.5 and abs(column - centre[1]) == 0.5


def test_neighbours_in_a_row_belong_to_different_legs():
    for row in range(1, ALL_ROWS - 1):
        legs = [layout.unit_kind(row, column)[0] for column in range(1, ALL_COLUMNS - 1)]
        assert all(left != right for left, right in zip(legs, legs[1:]))


def test_every_port_is_labelled_in_the_top_cell():
    cell = layout.build()
    assert {label.text for label in cell.labels} == {"ain", "aout", "rin", "rout", "vcas", "vss"}
