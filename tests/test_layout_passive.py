import gdstk
import pytest

from blubuffersizer import design, netlist
from blubuffersizer.layout import load, mim, resistor, rings
from blubuffersizer.layout.layers import LAYERS


@pytest.fixture(scope="module")
def sizing():
    return design.load()


@pytest.fixture(scope="module")
def load_cell(sizing):
    return load.draw(sizing)[load.CELL]


@pytest.fixture(scope="module")
def resistor_cell(sizing):
    return resistor.draw(sizing)[resistor.CELL]


def shapes(cell, name):
    layer, datatype = LAYERS[name]
    return [shape for shape in cell.polygons if shape.layer == layer and shape.datatype == datatype]


def merged(cell, name):
    return gdstk.boolean(shapes(cell, name), [], "or")


def box(shape):
    (x0, y0), (x1, y1) = shape.bounding_box()
    return x0, y0, x1, y1


def inside(inner, outer, margin=0.0):
    return (
        inner[0] >= outer[0] + margin - 1e-6
        and inner[1] >= outer[1] + margin - 1e-6
        and inner[2] <= outer[2] - margin + 1e-6
        and inner[3] <= outer[3] - margin + 1e-6
    )


def port_labels(cell):
    return {label.text for label in cell.labels}


# mim array

def test_capm_count_and_area(load_cell, sizing):
    unit = sizing["load"]
    capm = shapes(load_cell, "capm")
    assert len(capm) == unit["units"]
    for shape in capm:
        assert shape.area() == pytest.approx(unit["w"] * unit["l"], abs=1e-6)
        x0, y0, x1, y1 = box(shape)
        assert x1 - x0 == pytest.approx(unit["w"], abs=1e-6)
        assert y1 - y0 == pytest.approx(unit["l"], abs=1e-6)


def test_nominal_capacitance(sizing):
    unit = sizing["load"]
    farads = unit["units"] * 2e-15 * (unit["w"] + 0.15) * (unit["l"] + 0.15)
    assert farads == pytest.approx(10e-12, rel=0.01)


def test_capm_spacing(load_cell):
    boxes = sorted(box(shape) for shape in shapes(load_cell, "capm"))
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            gap = max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])
            assert gap >= mim.CAPM_SPACE - 1e-6


def test_via3_inside_capm(load_cell):
    capm = [box(shape) for shape in shapes(load_cell, "capm")]
    vias = shapes(load_cell, "via3")
    assert vias
    for via in vias:
        assert any(inside(box(via), plate, mim.VIA3_IN_CAPM) for plate in capm)


def test_plates_are_single_shapes(load_cell):
    bottom = merged(load_cell, "met3")
    top = merged(load_cell, "met4")
    assert len(bottom) == 1
    assert len(top) == 1
    for shape in shapes(load_cell, "capm"):
        assert inside(box(shape), box(bottom[0]), mim.MET3_ENCLOSURE)


def test_load_ports(load_cell):
    assert port_labels(load_cell) == set(netlist.PORTS[load.CELL].split())
    labels = {label.text: label for label in load_cell.labels}
    assert labels["out"].layer == LAYERS["met4.label"][0]
    assert labels["vss"].layer == LAYERS["met3.label"][0]
    capm = [box(shape) for shape in shapes(load_cell, "capm")]
    x, y = labels["vss"].origin
    assert not any(plate[0] <= x <= plate[2] and plate[1] <= y <= plate[3] for plate in capm)


def test_zero_units_raise():
    with pytest.raises(mim.MimError):
        mim.library("bad", 14.0, 14.0, 0)


def test_narrow_capm_raises():
    with pytest.raises(mim.MimError):
        mim.library("bad", 0.5, 14.0, 4)


# res_xhigh_po

def test_body_size(resistor_cell, sizing):
    body = shapes(resistor_cell, "poly.res")
    assert len(body) == 1
    x0, y0, x1, y1 = box(body[0])
    assert x1 - x0 == pytest.approx(sizing["iref"]["w"], abs=1e-6)
    assert y1 - y0 == pytest.approx(sizing["iref"]["l"], abs=1e-6)


def test_markers_cover_body(resistor_cell):
    poly = shapes(resistor_cell, "poly")
    assert len(poly) == 1
    for name in ("urpm", "psdm", "npc"):
        assert not gdstk.boolean(poly, shapes(resistor_cell, name), "not"), name
    assert not gdstk.boolean(shapes(resistor_cell, "poly.res"), poly, "not")
    assert not shapes(resistor_cell, "rpm")


def test_head_contacts(resistor_cell):
    body = box(shapes(resistor_cell, "poly.res")[0])
    slots = [box(shape) for shape in shapes(resistor_cell, "licon1") if inside(box(shape), box(shapes(resistor_cell, "poly")[0]))]
    assert len(slots) == 2
    for x0, y0, x1, y1 in slots:
        assert x1 - x0 == pytest.approx(resistor.SLOT_WIDTH, abs=1e-6)
        assert y1 - y0 == pytest.approx(resistor.SLOT_LENGTH, abs=1e-6)
        assert y1 <= body[1] + 1e-6 or y0 >= body[3] - 1e-6


def test_tap_ring_encloses_body(resistor_cell):
    tap = merged(resistor_cell, "tap")
    assert len(tap) == 1
    urpm = box(shapes(resistor_cell, "urpm")[0])
    ring = box(tap[0])
    assert inside(urpm, ring, rings.RING + resistor.RING_CLEARANCE - 1e-6)


def test_resistor_ports(resistor_cell):
    assert port_labels(resistor_cell) == set(netlist.PORTS[resistor.CELL].split())
    for label in resistor_cell.labels:
        assert (label.layer, label.texttype) == LAYERS["met1.label"]


def test_narrow_body_raises():
    cell = gdstk.Cell("bad")
    with pytest.raises(resistor.ResistorError):
        resistor.body(cell, 0.0, 0.0, 0.3, 17.5)


def test_narrow_sizing_raises(sizing):
    narrow = dict(sizing, iref={"w": 0.3, "l": 17.5})
    with pytest.raises(resistor.ResistorError):
        resistor.draw(narrow)


def test_fixed_width_model_name():
    assert netlist.xhigh_line("R0", ("a", "b", "s"), 0.35, 17.5) == (
        "XR0 a b s sky130_fd_pr__res_xhigh_po_0p35 l=17.5"
    )
    assert netlist.xhigh_line("R0", ("a", "b", "s"), 0.5, 17.5) == (
        "XR0 a b s sky130_fd_pr__res_xhigh_po w=0.5 l=17.5"
    )


def test_unknown_cell_names_the_known_ones(capsys):
    from blubuffersizer import cli

    assert cli.main(["layout", "nosuchcell"]) == 2
    error = capsys.readouterr().err
    assert "no cell nosuchcell" in error
    assert all(name in error for name in ("bdfvf_pair", "bdfvf_mirror", "bdfvf_load", "iref_resistor"))
