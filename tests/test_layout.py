import collections
import hashlib

import pytest

import pyro_atten as layout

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


def test_array_is_drawn_shape_for_shape_as_before_the_shared_kit_table():
    # Digest of the array's shapes and labels in nm, taken from the GDS of commit 0539c39, which drew
    # the array with its own layer table.
    cell = layout.build()
    shapes = sorted((polygon.layer, polygon.datatype, tuple(tuple(round(value * 1000) for value in point)
                     for point in polygon.points)) for polygon in cell.polygons)
    labels = sorted((label.text, label.layer, label.texttype, round(label.origin[0] * 1000),
                     round(label.origin[1] * 1000)) for label in cell.labels)
    digest = hashlib.sha256(repr((shapes, labels)).encode()).hexdigest()
    assert digest == "0715d18ecbb055a166e1962729f587a823fa6a634b898b285d622c45b1c181cd"
