import pytest

import pyro_cf as layout
import sky130


def shapes(cell, name):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == sky130.LAYER[name]]


@pytest.fixture(scope="module")
def cell():
    return layout.build()


@pytest.fixture(scope="module")
def plates(cell):
    return shapes(cell, "capm")


def test_four_plates_of_the_schematic_size(plates):
    assert len(plates) == 4
    for (x0, y0), (x1, y1) in plates:
        assert x1 - x0 == pytest.approx(27.2, abs=1e-6)
        assert y1 - y0 == pytest.approx(27.2, abs=1e-6)


def test_plates_form_a_two_by_two_array(plates):
    columns = sorted({round(x0, 3) for (x0, _), _ in plates})
    rows = sorted({round(y0, 3) for (_, y0), _ in plates})
    assert len(columns) == 2 and len(rows) == 2
    assert columns[1] - columns[0] == pytest.approx(rows[1] - rows[0])
    gap = columns[1] - columns[0] - 27.2
    assert gap >= sky130.MIM_SPACE - 1e-6


def test_one_bottom_plate_encloses_every_plate(cell, plates):
    sheets = shapes(cell, "met3")
    assert len(sheets) == 1
    (x0, y0), (x1, y1) = sheets[0]
    for (px0, py0), (px1, py1) in plates:
        assert px0 - x0 >= sky130.MIM_ENCLOSURE - 1e-6 and x1 - px1 >= sky130.MIM_ENCLOSURE - 1e-6
        assert py0 - y0 >= sky130.MIM_ENCLOSURE - 1e-6 and y1 - py1 >= sky130.MIM_ENCLOSURE - 1e-6


def inside(box, outer, margin=0.0):
    (x0, y0), (x1, y1) = box
    (ox0, oy0), (ox1, oy1) = outer
    return x0 >= ox0 + margin - 1e-6 and y0 >= oy0 + margin - 1e-6 and x1 <= ox1 - margin + 1e-6 and y1 <= oy1 - margin + 1e-6


def test_every_top_plate_is_contacted_by_the_one_strap(cell, plates):
    straps = shapes(cell, "met4")
    assert len(straps) == 1
    vias = shapes(cell, "via3")
    for plate in plates:
        assert any(inside(via, plate, sky130.MIM_VIA_ENCLOSURE) for via in vias)
    for via in vias:
        assert inside(via, straps[0])


def test_no_via_lands_on_the_bare_bottom_plate(cell, plates):
    for via in shapes(cell, "via3"):
        assert any(inside(via, plate, sky130.MIM_VIA_ENCLOSURE) for plate in plates)


def test_ports_are_labelled_on_metal_in_the_top_cell(cell):
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == {"top", "bottom"}
    assert (labels["top"].layer, labels["top"].texttype) == sky130.LABEL["met4"]
    assert (labels["bottom"].layer, labels["bottom"].texttype) == sky130.LABEL["met3"]
    (x0, y0), (x1, y1) = shapes(cell, "met4")[0]
    x, y = labels["top"].origin
    assert x0 < x < x1 and y0 < y < y1
    (x0, y0), (x1, y1) = shapes(cell, "met3")[0]
    x, y = labels["bottom"].origin
    assert x0 < x < x1 and y0 < y < y1
    # off every plate, where met3 is the bottom plate and not the capacitor itself
    for (px0, py0), (px1, py1) in shapes(cell, "capm"):
        assert not (px0 <= x <= px1 and py0 <= y <= py1)
