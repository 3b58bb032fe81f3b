import os
import subprocess
import sys

import gdstk
import pytest

from blubuffersizer import ROOT, design
from blubuffersizer.layout import block, mirror, pair
from blubuffersizer.layout.layers import LAYERS
from test_layout_mos import gates, inside, inside_box, islands, merged, rows_of, shapes

PORTS = {"in", "out", "vdd", "vss"}


@pytest.fixture(scope="module")
def sizing():
    return design.load()


@pytest.fixture(scope="module")
def library(sizing):
    return block.draw(sizing)


@pytest.fixture(scope="module")
def top(library):
    return next(cell for cell in library.cells if cell.name == block.CELL)


@pytest.fixture(scope="module")
def flat(top):
    return top.copy("flat").flatten()


def covers(box, point):
    (x0, y0), (x1, y1) = box
    return x0 - 1e-6 <= point[0] <= x1 + 1e-6 and y0 - 1e-6 <= point[1] <= y1 + 1e-6


def test_ports_are_pins_on_metal_in_the_top_cell(top):
    labels = {label.text: label for label in top.labels}
    assert PORTS <= set(labels)
    for name in PORTS:
        label = labels[name]
        metal = next(key for key, value in LAYERS.items() if value == (label.layer, label.texttype))
        assert metal.endswith(".label") and metal.startswith("met")
        layer, datatype = LAYERS[metal.replace(".label", ".pin")]
        pins = [p for p in top.polygons if (p.layer, p.datatype) == (layer, datatype)]
        assert any(covers(p.bounding_box(), label.origin) for p in pins), name


def test_ports_match_the_schematic():
    head = next(line for line in (ROOT / "cells" / "bdfvf.spice").read_text().splitlines() if line.startswith(".subckt"))
    assert set(head.split()[2:]) == PORTS


def wells(flat):
    return sorted((p.bounding_box() for p in merged(shapes(flat, "nwell"))), key=lambda box: box[0][0])


def test_block_has_three_wells(flat):
    assert len(wells(flat)) == 3


def test_mp1_and_mp2_sit_in_their_own_wells_with_dummies(flat, sizing):
    devices = sizing["devices"]
    pair_sizes = {(devices[name].l, devices[name].w) for name in ("mp1", "mp1c", "mp2", "mp2c")}
    found = gates(flat)
    holding = []
    for box in wells(flat):
        inside_well = [gate for gate in found if covers(box, (gate[0], gate[1])) and (gate[2], gate[3]) in pair_sizes]
        if inside_well:
            holding.append((box, inside_well))
    assert len(holding) == 2
    (first, _), (second, _) = holding
    assert first[1][0] < second[0][0] or second[1][0] < first[0][0]
    for box, inside_well in holding:
        active = sum(devices[name].fingers for name in ("mp1", "mp1c"))
        for row in rows_of(inside_well):
            ends = [island for island in islands(flat, row[0][1]) if inside_box(island, box)]
            assert len(ends) >= 3
            for end, gate in ((ends[0], row[0]), (ends[-1], row[-1])):
                assert inside(gate, end)
                assert sum(inside(other, end) for other in row) == 1
        assert len(inside_well) == active + 2 * len(rows_of(inside_well))


def test_no_device_or_well_outside_the_guard_ring(top, flat):
    own = [p for p in top.polygons if (p.layer, p.datatype) == LAYERS["tap"]]
    rings = merged(own)
    assert len(rings) == 1
    (x0, y0), (x1, y1) = rings[0].bounding_box()
    hole = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), rings[0], "not")
    assert len(hole) == 1
    (h0, k0), (h1, k1) = hole[0].bounding_box()
    for name in ("diff", "poly", "nwell", "capm"):
        for polygon in shapes(flat, name):
            (a0, b0), (a1, b1) = polygon.bounding_box()
            assert h0 <= a0 and a1 <= h1 and k0 <= b0 and b1 <= k1, name


def test_y_leaves_the_mirror_on_the_gate_line_side(sizing, monkeypatch):
    monkeypatch.setattr(mirror, "diode_strap", lambda *args: None)
    library = block.draw(sizing)
    top = next(cell for cell in library.cells if cell.name == block.CELL)
    flat = top.copy("flat").flatten()
    _, boxes = mirror.build(sizing)
    _, pair_boxes = pair.build(sizing)
    reference = next(ref for ref in top.references if ref.cell.name == mirror.CELL)
    dx, dy = reference.origin
    spine = boxes["y"]
    drain = boxes["ydrain"]
    met3 = merged(shapes(flat, "met3"))
    gate_side = [p for p in met3 if covers(p.bounding_box(), (spine[0] + dx + 0.1, spine[1] + dy + 0.1))]
    assert len(gate_side) == 1
    assert gate_side[0].contain((drain[0] + dx + 0.1, drain[3] + dy - 0.1)) is False
    pair_reference = next(ref for ref in top.references if ref.cell.name == pair.CELL)
    px, py = pair_reference.origin
    y = pair_boxes["y"]
    assert gate_side[0].contain((y[0] + px + 0.1, y[3] + py - 0.1))


@pytest.mark.parametrize("attempt", ["d", "f"])
def test_attempts_of_scheme_d_draw_with_a_closed_ring(tmp_path, attempt):
    from blubuffersizer import netlist, ringcheck
    from blubuffersizer.layout import cells

    path = ROOT / "designs" / "attempts" / f"{attempt}.toml"
    netlist.write_all(path, tmp_path)
    cells.write_all(path, tmp_path, names=["bdfvf"])
    text, verdict = ringcheck.report(ringcheck.run(tmp_path / "bdfvf.gds", tmp_path / "bdfvf.spice"))
    assert verdict, text


@pytest.mark.parametrize("sizing", ["bdfvf.toml", "attempts/d.toml", "attempts/f.toml"])
def test_bias_rows_keep_the_centre_within_the_latch_up_distance(sizing):
    # LU.2: diffusion within 15 um of the bank's tap ring, measured from the
    # middle of the widest row
    loaded = design.load(ROOT / "designs" / sizing)
    for kind, bulk in (("n", "vss"), ("p", "vdd")):
        for row in block.bank_rows(loaded, kind, bulk):
            assert row.width / 2 + block.CLEAR < 15.0


def test_a_scheme_without_a_drawing_is_refused():
    with pytest.raises(block.BlockError, match="drawn for schemes b and d, not a"):
        block.draw(design.load(ROOT / "designs" / "attempts" / "a.toml"))


def test_the_block_is_drawn_the_same_whatever_the_hash_seed(tmp_path):
    # the channel and the bank spines are assigned from sets of net names, so
    # an order left to the hash seed would move wires between two builds
    script = (
        "import hashlib, sys\n"
        "from blubuffersizer import design\n"
        "from blubuffersizer.layout import block\n"
        "top = [c for c in block.draw(design.load()).cells if c.name == 'bdfvf'][0]\n"
        "shapes = [(p.layer, p.datatype, p.points.round(4).tolist()) for p in top.polygons]\n"
        "labels = [(l.text, tuple(l.origin)) for l in top.labels]\n"
        "print(hashlib.md5(repr((shapes, labels)).encode()).hexdigest())\n"
    )
    found = set()
    for seed in ("1", "2", "3"):
        result = subprocess.run(
            [sys.executable, "-c", script],
            cwd=ROOT,
            env={**os.environ, "PYTHONHASHSEED": seed},
            capture_output=True,
            text=True,
            check=True,
        )
        found.add(result.stdout.strip())
    assert len(found) == 1
