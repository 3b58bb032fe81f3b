import dataclasses

import gdstk
import pytest

from blubuffersizer import design
from blubuffersizer.layout import mirror, mos, pair, rings
from blubuffersizer.layout.layers import LAYERS

MATCHED = ("nwell", "diff", "tap", "poly", "licon1", "npc", "li1", "mcon", "met1", "psdm", "nsdm")


def shapes(cell, name):
    layer, datatype = LAYERS[name]
    return [p for p in cell.polygons if p.layer == layer and p.datatype == datatype]


def merged(polygons):
    return gdstk.boolean(polygons, [], "or")


def area(polygons):
    return sum(p.area() for p in polygons)


def gates(cell):
    found = []
    for polygon in gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1 - x0, 3), round(y1 - y0, 3)))
    return sorted(found, key=lambda gate: (gate[1], gate[0]))


def rows_of(found):
    rows = {}
    for gate in found:
        rows.setdefault(gate[1], []).append(gate)
    return [sorted(row) for row in rows.values()]


def islands(cell, row_y):
    boxes = [p.bounding_box() for p in merged(shapes(cell, "diff"))]
    return sorted((b for b in boxes if abs(b[0][1] - row_y) < 1e-3), key=lambda b: b[0][0])


def inside(gate, box):
    return box[0][0] - 1e-6 <= gate[0] and gate[0] + gate[2] <= box[1][0] + 1e-6


def inside_box(inner, outer):
    return outer[0][0] <= inner[0][0] and inner[1][0] <= outer[1][0]


def well_boxes(cell):
    return sorted(p.bounding_box() for p in merged(shapes(cell, "nwell")))


def gates_in(cell, box):
    return [gate for gate in gates(cell) if box[0][0] <= gate[0] <= box[1][0]]


@pytest.fixture(scope="module")
def sizing():
    return design.load()


@pytest.fixture(scope="module")
def pair_cell(sizing):
    return pair.draw(sizing).cells[0]


@pytest.fixture(scope="module")
def mirror_cell(sizing):
    return mirror.draw(sizing).cells[0]


def resized(sizing, name, **change):
    devices = dict(sizing["devices"])
    devices[name] = dataclasses.replace(devices[name], **change)
    return {**sizing, "devices": devices}


def test_pair_gates_match_the_sizing(pair_cell, sizing):
    found = gates(pair_cell)
    table = sizing["devices"]
    active = sum(table[name].fingers for name in ("mp1", "mp1c", "mp2", "mp2c"))
    ends = sum(2 * len(rows_of(gates_in(pair_cell, box))) for box in well_boxes(pair_cell))
    assert len(found) == active + ends
    # dummies are drawn at the length of the lower device
    expected = {}
    for name in ("mp1", "mp1c", "mp2", "mp2c"):
        key = (table[name].l, table[name].w)
        expected[key] = expected.get(key, 0) + table[name].fingers
    lower = (table["mp1"].l, table["mp1"].w)
    expected[lower] += ends
    counted = {}
    for gate in found:
        counted[(gate[2], gate[3])] = counted.get((gate[2], gate[3]), 0) + 1
    assert counted == expected
    assert {(gate[2], gate[3]) for gate in found} == {(table[name].l, table[name].w) for name in ("mp1", "mp1c")}


def test_mirror_gates_match_the_sizing(mirror_cell, sizing):
    table = sizing["devices"]
    found = gates(mirror_cell)
    for names in (("mn4", "mn5"), ("mn4c", "mn5c")):
        device = table[names[0]]
        sized = [gate for gate in found if (gate[2], gate[3]) == (device.l, device.w)]
        assert len(sized) == sum(table[name].fingers for name in names) + 2


@pytest.mark.parametrize("which", ["pair", "mirror"])
def test_every_row_ends_in_dummies(which, pair_cell, mirror_cell):
    cell = pair_cell if which == "pair" else mirror_cell
    boxes = well_boxes(cell) if which == "pair" else [cell.bounding_box()]
    for box in boxes:
        for row in rows_of(gates_in(cell, box)):
            found = [island for island in islands(cell, row[0][1]) if inside_box(island, box)]
            assert len(found) >= 3
            for end, gate in ((found[0], row[0]), (found[-1], row[-1])):
                assert inside(gate, end)
                assert sum(inside(other, end) for other in row) == 1


def test_pair_rows_share_the_middle_node():
    segments = [mos.Segment("mp1", 6, "x1", "g", "out"), mos.Segment("mp1c", 24, "y", "g", "x1")]
    found = mos.chain(segments)
    assert len(found) == 1
    strips = found[0].strips
    assert len(strips) == 31
    assert strips[0] == strips[6] == strips[-1] == "x1"
    assert set(strips[1:6:2]) == {"out"} and set(strips[7::2]) == {"y"}


def test_mirror_cascodes_break_the_diffusion():
    segments = [mos.Segment("mn4c", 4, "y", "y", "a"), mos.Segment("mn5c", 4, "g", "y", "b")]
    assert [island.strips for island in mos.chain(segments)] == [list("ayaya"), list("bgbgb")]


@pytest.mark.parametrize("which", ["pair", "mirror"])
def test_tap_rings_are_closed(which, pair_cell, mirror_cell):
    cell = pair_cell if which == "pair" else mirror_cell
    taps = merged(shapes(cell, "tap"))
    assert len(taps) == (3 if which == "pair" else 1)
    for ring in taps:
        (x0, y0), (x1, y1) = ring.bounding_box()
        holes = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
        assert len(holes) == 1
        (h0, k0), (h1, k1) = holes[0].bounding_box()
        assert x0 < h0 and y0 < k0 and h1 < x1 and k1 < y1
        assert abs(ring.area() - ((x1 - x0) * (y1 - y0) - (h1 - h0) * (k1 - k0))) < 1e-6
    assert area(gdstk.boolean(taps, shapes(cell, "met1"), "not")) < 1e-9
    assert area(gdstk.boolean(taps, shapes(cell, "li1"), "not")) < 1e-9


def test_wells_enclose_every_p_diffusion(pair_cell):
    wells = shapes(pair_cell, "nwell")
    assert len(merged(wells)) == 2
    pdiff = gdstk.boolean(shapes(pair_cell, "diff"), shapes(pair_cell, "psdm"), "and")
    assert pdiff
    grown = gdstk.offset(pdiff, rings.WELL_MARGIN, join="miter")
    assert area(gdstk.boolean(grown, wells, "not")) < 1e-9

    kinds = []
    for tap in merged(shapes(pair_cell, "tap")):
        if area(gdstk.boolean(tap, wells, "and")) > 0:
            grown = gdstk.offset(tap, rings.WELL_MARGIN, join="miter")
            assert area(gdstk.boolean(grown, wells, "not")) < 1e-9
            kinds.append("n")
        else:
            kinds.append("p")
    assert sorted(kinds) == ["n", "n", "p"]


def test_mirror_has_no_well(mirror_cell):
    assert not shapes(mirror_cell, "nwell")
    assert not gdstk.boolean(shapes(mirror_cell, "diff"), shapes(mirror_cell, "psdm"), "and")


def test_pair_wells_are_drawn_alike(pair_cell):
    boxes = well_boxes(pair_cell)
    assert len(boxes) == 2
    drawn = []
    for (x0, y0), (x1, y1) in boxes:
        found = []
        for name in MATCHED:
            for polygon in shapes(pair_cell, name):
                (a0, b0), (a1, b1) = polygon.bounding_box()
                if a1 <= x0 or a0 >= x1 or b1 <= y0 or b0 >= y1:
                    continue
                edge = 1e-6
                assert x0 - edge <= a0 and a1 <= x1 + edge and y0 - edge <= b0 and b1 <= y1 + edge, name
                found.append((name, *(round(value, 3) for value in (a0 - x0, b0 - y0, a1 - x0, b1 - y0))))
        drawn.append(sorted(found))
    assert drawn[0] == drawn[1]


@pytest.mark.parametrize("which, ports", [("pair", {"in", "out", "g", "y", "vss"}), ("mirror", {"y", "g", "vss"})])
def test_ports_are_labelled_on_metal(which, ports, pair_cell, mirror_cell):
    cell = pair_cell if which == "pair" else mirror_cell
    metal = {LAYERS[f"met{n}.label"] for n in (1, 2, 3, 4)}
    assert {label.text for label in cell.labels} == ports
    assert all((label.layer, label.texttype) in metal for label in cell.labels)


def test_diode_strap_is_one_met3_shape(sizing, monkeypatch):
    drawn = []
    original = mirror.diode_strap

    def spy(*args):
        shape = original(*args)
        drawn.append(shape)
        return shape

    monkeypatch.setattr(mirror, "diode_strap", spy)
    mirror.draw(sizing)
    assert len(drawn) == 1 and (drawn[0].layer, drawn[0].datatype) == LAYERS["met3"]


@pytest.mark.parametrize(
    "fingers, l",
    [(0, 0.25), (-2, 0.25), (4, 0.1), (4, 0.0)],
)
def test_bad_sizes_raise(fingers, l):
    with pytest.raises(mos.LayoutError):
        mos.check_size("pfet_01v8", 10.0, l, fingers)


@pytest.mark.parametrize("name, change", [("mp1", {"fingers": 0}), ("mp2c", {"l": 0.1}), ("mp1c", {"fingers": -4})])
def test_pair_refuses_bad_sizes(sizing, name, change):
    with pytest.raises(mos.LayoutError):
        pair.draw(resized(sizing, name, **change))


@pytest.mark.parametrize("name, change", [("mn4", {"fingers": 0}), ("mn5c", {"l": 0.12}), ("mn4", {"w": 0.2})])
def test_mirror_refuses_bad_sizes(sizing, name, change):
    with pytest.raises(mos.LayoutError):
        mirror.draw(resized(sizing, name, **change))


def test_row_refuses_zero_fingers():
    with pytest.raises(mos.LayoutError):
        mos.chain([mos.Segment("mp1", 0, "x1", "g", "out")])


def test_unknown_device_raises():
    with pytest.raises(mos.LayoutError):
        mos.check_size("nokit_fet", 1.0, 0.5, 1)
