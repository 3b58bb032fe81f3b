import os
import shutil
import subprocess
from pathlib import Path
from xml.etree import ElementTree

import gdstk
import pytest

from blubuffersizer import sram
from blubuffersizer.design import Device
from blubuffersizer.layout import sram8t
from blubuffersizer.layout.layers import LAYERS
from blubuffersizer.layout.mos import LayoutError

# widths of the schematic as first sized, and a wider set within the sizing tables
BASE = {"pull_up": 0.42, "pull_down": 0.64, "pass_gate": 0.42, "read_driver": 0.64, "read_access": 0.64}
WIDE = {**BASE, "pull_down": 0.84, "read_driver": 0.84, "read_access": 0.84}

# spacing of each layer to itself, um; a shape either meets a cell edge or
# stays half of this away, so that it clears its mirror image
SPACING = {
    "nwell": 1.27,
    "diff": 0.27,
    "tap": 0.27,
    "poly": 0.21,
    "licon1": 0.17,
    "npc": 0.27,
    "nsdm": 0.38,
    "psdm": 0.38,
    "li1": 0.17,
    "mcon": 0.19,
    "met1": 0.14,
    "via": 0.17,
    "met2": 0.14,
}
METALS = ("met1", "met2")


def sizing_of(widths):
    return {"bitcell": {role: Device(role, w, 0.15, 1) for role, w in widths.items()}}


def shapes(cell, name):
    layer, datatype = LAYERS[name]
    return [p for p in cell.get_polygons() if p.layer == layer and p.datatype == datatype]


def boxes(cell, name):
    return [p.bounding_box() for p in gdstk.boolean(shapes(cell, name), [], "or")]


@pytest.fixture(scope="module")
def cell():
    return sram8t.draw(sizing_of(BASE)).cells[0]


def test_top_cell_is_named_for_the_schematic(cell):
    assert cell.name == sram.BITCELL == sram8t.CELL


def test_boundary_is_the_pitch(cell):
    width, height = sram8t.pitch(sizing_of(BASE))
    assert (width, height) == pytest.approx((5.975, 1.48))
    [((x0, y0), (x1, y1))] = boxes(cell, "prboundary")
    assert (x0, y0, x1, y1) == pytest.approx((0, 0, width, height))
    assert width * height < 10
    # psdm of the p-tap over the left and bottom edges, nsdm over the bottom and
    # top edges, npc of the wwl contact over the right edge
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((-0.125, -0.125, width + 0.005, height + 0.125))


def test_pitch_follows_the_widths():
    base, wide = sram8t.pitch(sizing_of(BASE)), sram8t.pitch(sizing_of(WIDE))
    # columns A, B and E each grow by 0.2 um
    assert wide[0] - base[0] == pytest.approx(0.6)
    assert wide[1] == pytest.approx(base[1])


@pytest.mark.parametrize("widths", [BASE, WIDE])
def test_gates_match_the_sizing(widths):
    cell = sram8t.draw(sizing_of(widths)).cells[0]
    found = sorted(
        (round(x1 - x0, 3), round(y1 - y0, 3))
        for (x0, y0), (x1, y1) in (
            p.bounding_box() for p in gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
        )
    )
    roles = ["pull_up", "pull_up", "pull_down", "pull_down", "pass_gate", "pass_gate", "read_driver", "read_access"]
    assert found == sorted((widths[role], 0.15) for role in roles)


def strip(side, depth):
    width, height = sram8t.pitch(sizing_of(BASE))
    return {
        "left": gdstk.rectangle((0, 0), (depth, height)),
        "right": gdstk.rectangle((width - depth, 0), (width, height)),
        "bottom": gdstk.rectangle((0, 0), (width, depth)),
        "top": gdstk.rectangle((0, height - depth), (width, height)),
    }[side]


def meets(box, side):
    width, height = sram8t.pitch(sizing_of(BASE))
    (x0, y0), (x1, y1) = box
    return {"left": x0 < 1e-6, "right": x1 > width - 1e-6, "bottom": y0 < 1e-6, "top": y1 > height - 1e-6}[side]


@pytest.mark.parametrize("name", sorted(SPACING))
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_shapes_meet_an_edge_or_clear_their_mirror(cell, name, side):
    near = gdstk.boolean(shapes(cell, name), strip(side, SPACING[name] / 2 - 0.001), "and")
    assert all(meets(piece.bounding_box(), side) for piece in near)


def enclosure_misses(inner, outer, margin):
    """Boxes of the inner shapes grown square by margin that the outer shapes leave uncovered."""
    if not inner:
        raise ValueError("no inner shapes")
    grown = gdstk.offset(inner, margin, join="miter")
    return [p.bounding_box() for p in gdstk.boolean(grown, outer, "not") if p.area() > 1e-9]


def test_enclosure_misses_a_shape_just_inside_the_margin():
    inner = [gdstk.rectangle((0, 0), (1, 1))]
    assert enclosure_misses(inner, [gdstk.rectangle((-0.125, -0.125), (1.125, 1.125))], 0.125) == []
    assert enclosure_misses(inner, [gdstk.rectangle((-0.125, -0.12), (1.125, 1.125))], 0.125) != []
    assert enclosure_misses(inner, [gdstk.rectangle((-0.125, -0.125), (1.12, 1.125))], 0.125) != []
    with pytest.raises(ValueError):
        enclosure_misses([], inner, 0.125)


def touching(shapes_of, layer_shapes):
    """The shapes that overlap any of layer_shapes, whole."""
    return [p for p in shapes_of if gdstk.boolean([p], layer_shapes, "and")]


@pytest.mark.parametrize("widths", [BASE, WIDE], ids=["base", "wide"])
@pytest.mark.parametrize("layout", ["cell", "array"])
def test_implants_and_npc_enclose_at_the_edges_too(widths, layout):
    # nsd.5a, psd.5a (0.125 um, no diffusion butts a tap here) and licon.15 (0.1 um) of the kit's rules
    if layout == "cell":
        cell = sram8t.draw(sizing_of(widths)).cells[0]
    else:
        cell = sram8t.array(sizing_of(widths), 2, 2).cells[0]
    active = shapes(cell, "diff") + shapes(cell, "tap")
    for implant in ("nsdm", "psdm"):
        inside = touching(active, shapes(cell, implant))
        assert enclosure_misses(inside, shapes(cell, implant), 0.125) == [], implant
    poly_cuts = gdstk.boolean(shapes(cell, "licon1"), shapes(cell, "poly"), "and")
    assert len(poly_cuts) >= 5
    assert enclosure_misses(poly_cuts, shapes(cell, "npc"), 0.1) == []


def edge_spans(cell, name, side):
    along = 0 if side in ("bottom", "top") else 1
    found = []
    for piece in gdstk.boolean(shapes(cell, name), strip(side, 0.001), "and"):
        (x0, y0), (x1, y1) = piece.bounding_box()
        found.append((round((x0, y0)[along], 3), round((x1, y1)[along], 3)))
    return sorted(found)


def test_column_edges_share_n_diffusion_only(cell):
    plan = sram8t.Plan(sizing_of(BASE))
    # bl, rbl and the vss of pdr on top; the p-tap, vss of rd and pdl, and blb at the bottom
    assert len(edge_spans(cell, "diff", "top")) == 3
    assert len(edge_spans(cell, "diff", "bottom")) == 3
    assert edge_spans(cell, "tap", "bottom") == [plan.tap]
    wells = boxes(cell, "nwell")
    pdiff = gdstk.boolean(shapes(cell, "diff"), shapes(cell, "psdm"), "and")
    for (x0, y0), (x1, y1) in (p.bounding_box() for p in pdiff):
        assert y0 >= 0.18 - 1e-6 and y1 <= plan.height - 0.18 + 1e-6
        assert any(w[0][0] <= x0 - 0.18 + 1e-6 and x1 + 0.18 <= w[1][0] + 1e-6 for w in wells)


def test_row_edges_share_the_word_line_contacts(cell):
    plan = sram8t.Plan(sizing_of(BASE))
    assert edge_spans(cell, "poly", "left") == [(round(plan.rwl_cut[0] - 0.05, 3), round(plan.rwl_cut[1] + 0.05, 3))]
    assert edge_spans(cell, "poly", "right") == [(round(plan.wwl_right_cut[0] - 0.05, 3), plan.gate1[1])]
    # the rwl pad with the vss li of the p-tap on the left; the wwl pad and the vss pad of pdr on the right
    counts = {"li1": (2, 2), "met1": (1, 2), "npc": (1, 1), "tap": (1, 0)}
    for name, count in counts.items():
        assert (len(edge_spans(cell, name, "left")), len(edge_spans(cell, name, "right"))) == count, name
    assert not edge_spans(cell, "nwell", "left") and not edge_spans(cell, "nwell", "right")


def test_ports_are_pins_and_labels_on_metal(cell):
    ports = sram.PORTS[sram.BITCELL].split()
    assert sorted(label.text for label in cell.labels) == sorted(ports)
    width, height = sram8t.pitch(sizing_of(BASE))
    for label in cell.labels:
        layer = next(name for name in METALS if (label.layer, label.texttype) == LAYERS[f"{name}.label"])
        x, y = label.origin
        for purpose in (f"{layer}.pin", layer):
            assert any(
                x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6
                for (x0, y0), (x1, y1) in boxes(cell, purpose)
            ), (label.text, purpose)
    # word lines and rails run across the row, bit lines and vdda along the column
    for name in ("wwl", "rwl", "vss"):
        assert any(x0 < 1e-6 and x1 > width - 1e-6 for (x0, _), (x1, _) in pins(cell, name))
    for name in ("bl", "blb", "rbl", "vdda"):
        assert any(y0 < 1e-6 and y1 > height - 1e-6 for (_, y0), (_, y1) in pins(cell, name))


def pins(cell, text):
    label = next(label for label in cell.labels if label.text == text)
    layer = next(name for name in METALS if (label.layer, label.texttype) == LAYERS[f"{name}.label"])
    x, y = label.origin
    return [b for b in boxes(cell, f"{layer}.pin") if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1]]


def test_array_mirrors_every_other_cell():
    width, height = sram8t.pitch(sizing_of(BASE))
    found = sram8t.placements(2, 2, width, height)
    assert [flip for _, _, flip in found] == [False, True, True, False]
    top = sram8t.array(sizing_of(BASE), 2, 2).cells[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((-0.125, -0.125, 2 * width + 0.125, 2 * height + 0.125))
    # wwl and rwl of each row, and the vss rail that both rows share
    assert len([b for b in boxes(top, "met2") if b[1][0] - b[0][0] > 2 * width - 1e-6]) == 5


@pytest.mark.parametrize("change", [{"l": 0.18}, {"w": 0.36}, {"w": 0.423}])
def test_bad_sizes_are_refused(change):
    sizing = sizing_of(BASE)
    part = sizing["bitcell"]["pull_down"]
    sizing["bitcell"]["pull_down"] = Device(part.name, change.get("w", part.w), change.get("l", part.l), 1)
    with pytest.raises(LayoutError):
        sram8t.draw(sizing)


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's DRC deck can't run"
    deck = Path(root) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    assert deck.is_file(), f"{deck} is missing"
    assert shutil.which("klayout"), "klayout is not on the PATH"
    return deck


def kit_drc(library, folder):
    gds, report = folder / f"{library.name}.gds", folder / f"{library.name}.lyrdb"
    library.write_gds(str(gds))
    switches = {"input": gds, "report": report, "topcell": library.name, "feol": 1, "beol": 1, "offgrid": 1}
    argv = ["klayout", "-b", "-r", str(kit_deck())]
    for key, value in switches.items():
        argv += ["-rd", f"{key}={value}"]
    subprocess.run(argv, check=True, capture_output=True, timeout=300)
    root = ElementTree.parse(report).getroot()
    rules = {entry.findtext("name") for entry in root.iterfind(".//categories/category")}
    assert {"poly.1a", "li.3", "m2.2", "difftap.3"} <= rules, "the deck did not run its front and back end rules"
    return sorted({item.findtext("category").strip("'") for item in root.iterfind("items/item")})


@pytest.mark.parametrize("widths", [BASE, WIDE], ids=["base", "wide"])
@pytest.mark.parametrize("columns, rows", [(2, 1), (1, 2), (2, 2)])
def test_abutted_cells_pass_the_kit_deck(widths, columns, rows, tmp_path):
    library = sram8t.array(sizing_of(widths), columns, rows)
    assert kit_drc(library, tmp_path) == []
