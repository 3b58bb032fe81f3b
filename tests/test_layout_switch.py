import dataclasses
import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from blubuffersizer import ROOT, sram
from blubuffersizer.layout import switch
from blubuffersizer.layout.layers import LAYERS
from test_layout_mos import gates, merged, rows_of, shapes

METALS = {f"met{number}" for number in (1, 2, 3, 4)}


@pytest.fixture(scope="module")
def sizing():
    return sram.load()


@pytest.fixture(scope="module")
def top(sizing):
    library = switch.draw(sizing)
    return next(cell for cell in library.cells if cell.name == switch.CELL)


def resized(sizing, **change):
    table = dict(sizing["switch"])
    for role, values in change.items():
        table[role] = dataclasses.replace(table[role], **values)
    return {**sizing, "switch": table}


def schematic_ports():
    text = (ROOT / "cells" / f"{sram.SWITCH}.spice").read_text()
    head = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return head.split()[2:]


def covers(box, point):
    (x0, y0), (x1, y1) = box
    return x0 - 1e-6 <= point[0] <= x1 + 1e-6 and y0 - 1e-6 <= point[1] <= y1 + 1e-6


def kit_drc(library, folder):
    """Rules that the kit's KLayout deck finds broken in the library's top cell."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's deck cannot run"
    deck = Path(root) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    assert deck.is_file(), f"{deck} is missing"
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the PATH"
    folder = Path(folder).resolve()
    layout, report = folder / f"{switch.CELL}.gds", folder / "drc.lyrdb"
    library.write_gds(str(layout))
    options = {"input": layout, "report": report, "top_cell": switch.CELL, "thr": 1, "feol": 1, "beol": 1, "offgrid": 1}
    command = [klayout, "-b", "-r", str(deck)]
    for key, value in options.items():
        command += ["-rd", f"{key}={value}"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    tree = ElementTree.parse(report)
    assert tree.find("categories") is not None, f"{report} lists no rules"
    return [item.findtext("category").strip("'") for item in tree.iter("item")]


def test_ports_are_pins_on_metal_in_the_top_cell(top):
    labels = {label.text: label for label in top.labels}
    assert set(labels) == set(schematic_ports()) == set(sram.PORTS[sram.SWITCH].split())
    for name, label in labels.items():
        metal = next(key for key, value in LAYERS.items() if value == (label.layer, label.texttype))
        assert metal.endswith(".label") and metal.split(".")[0] in METALS, name
        pins = shapes(top, metal.replace(".label", ".pin"))
        assert any(covers(shape.bounding_box(), label.origin) for shape in pins), name


def test_supplies_have_wide_metal(top, sizing):
    header = sizing["switch"]["header"]
    labels = {label.text: label for label in top.labels}
    for name in ("vdd", "vdda"):
        pins = [shape for shape in shapes(top, "met3.pin") if covers(shape.bounding_box(), labels[name].origin)]
        (x0, y0), (x1, y1) = pins[0].bounding_box()
        assert min(x1 - x0, y1 - y0) >= 1.0, name
        assert x1 - x0 >= header.fingers * (0.3 + header.l), name


@pytest.mark.parametrize("change", [{}, {"header": {"fingers": 11, "w": 13.0}, "pass_gate": {"fingers": 3, "w": 2.0}}])
def test_fingers_follow_the_sizing(sizing, change):
    drawn = resized(sizing, **change)
    cell = switch.draw(drawn).cells[0]
    # rows from the bottom: the pass gate, then the header, each with a dummy at either end
    rows = sorted(rows_of(gates(cell)), key=lambda row: row[0][1])
    assert len(rows) == 2
    for row, role in zip(rows, ("pass_gate", "header")):
        device = drawn["switch"][role]
        assert len(row) == device.fingers + 2, role
        assert {(gate[2], gate[3]) for gate in row} == {(device.l, device.w)}, role


def test_one_well_inside_the_guard_ring(top):
    wells = merged(shapes(top, "nwell"))
    assert len(wells) == 1
    rings = sorted(merged(shapes(top, "tap")), key=lambda ring: ring.area())
    assert len(rings) == 2
    guard = rings[-1].bounding_box()
    (x0, y0), (x1, y1) = top.bounding_box()
    assert [*guard[0], *guard[1]] == pytest.approx([x0, y0, x1, y1], abs=0.2)
    for point in wells[0].points:
        assert covers(guard, point)
    for name in ("diff", "poly"):
        for shape in shapes(top, name):
            assert all(wells[0].contain(*shape.points)), name


@pytest.mark.parametrize(
    "change",
    [
        {"header": {"fingers": 12, "w": 15.0}, "pass_gate": {"fingers": 4, "w": 7.0}},
        {"header": {"fingers": 2, "w": 7.0}, "pass_gate": {"fingers": 2, "w": 1.0}},
    ],
)
def test_other_sizings_pass_the_kit_deck(sizing, change, tmp_path):
    assert kit_drc(switch.draw(resized(sizing, **change)), tmp_path) == []
