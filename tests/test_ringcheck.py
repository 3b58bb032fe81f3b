import re
import shutil

import gdstk
import pytest

from blubuffersizer import ROOT, cli, design, ringcheck
from blubuffersizer.layout import cells, mos, rings
from blubuffersizer.layout.draw import pin, rect
from blubuffersizer.layout.layers import LAYERS

INNER = (0.0, 0.0, 16.0, 8.0)
ROW_AT = (1.5, 2.5)
WELL = 3.0
MARGIN = 0.3
GAP = 0.27
RING_LAYERS = ("tap", "psdm", "li1", "met1")

NETLIST = """* ring check case
.subckt block d g vss nw
{devices}
XP1 a b nw nw sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends block
"""


def nmos_row():
    return mos.Row("nfet_01v8", 1.0, 0.5, mos.chain([mos.Segment("mn", 2, "d", "g", "vss")]), bulk="vss")


def netlist(folder, fingers=2, name="block.spice"):
    lines = [f"XM{index} d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5" for index in range(fingers)]
    path = folder / name
    path.write_text(NETLIST.format(devices="\n".join(lines)))
    return path


def ring(cell, box=INNER, net="vss"):
    outer = rings.tap_ring(cell, "p", *box)
    pin(cell, "met1", net, outer[0], box[1], box[0], box[3])
    return outer


def block(row_x=None, well_x=None, with_ring=True, net="vss"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("block")
    if with_ring:
        ring(cell, net=net)
    nmos_row().draw(cell, ROW_AT[0] if row_x is None else row_x, ROW_AT[1])
    left = INNER[2] - MARGIN - WELL if well_x is None else well_x
    rect(cell, "nwell", left, 2.0, left + WELL, 2.0 + WELL)
    return library


def cut(cell, box, names=RING_LAYERS):
    """Open a gap through the named ring layers; cuts touching the gap go too."""
    gap = gdstk.rectangle(box[:2], box[2:])
    solid = {LAYERS[name] for name in names}
    holes = {LAYERS[name] for name in ("licon1", "mcon")}
    for polygon in list(cell.polygons):
        key = (polygon.layer, polygon.datatype)
        if key in holes and gdstk.boolean(polygon, gap, "and"):
            cell.remove(polygon)
        elif key in solid:
            cell.remove(polygon)
            cell.add(*gdstk.boolean(polygon, gap, "not", layer=key[0], datatype=key[1]))


def check(tmp_path, library, fingers=2, netlist_path=None):
    gds = tmp_path / "block.gds"
    library.write_gds(str(gds))
    return ringcheck.report(ringcheck.run(gds, netlist_path or netlist(tmp_path, fingers)))


def test_closed_ring_passes(tmp_path):
    text, verdict = check(tmp_path, block())
    assert verdict, text
    assert text.splitlines()[-1] == "RING PASS"
    assert "2 found (2 dummies left out), 2 in netlist" in text


def test_ring_deleted_fails(tmp_path):
    text, verdict = check(tmp_path, block(with_ring=False))
    assert not verdict
    assert "RING FAIL: no closed p-tap ring (" in text


@pytest.mark.parametrize("names", [RING_LAYERS, ("tap",), ("met1",)])
def test_ring_with_gap_fails(tmp_path, names):
    library = block()
    middle = (INNER[1] + INNER[3]) / 2
    cut(library.cells[0], (INNER[2] - 0.01, middle, INNER[2] + rings.RING + 0.01, middle + GAP), names)
    text, verdict = check(tmp_path, library)
    assert not verdict
    assert "closed p-tap rings: 0" in text
    assert "RING FAIL: no closed p-tap ring (" in text


def test_nmos_just_inside_passes(tmp_path):
    x = INNER[2] - MARGIN - (nmos_row().width + mos.IMPLANT_MARGIN)
    text, verdict = check(tmp_path, block(row_x=x, well_x=INNER[0] + MARGIN))
    assert verdict, text


def test_nmos_just_outside_fails(tmp_path):
    x = INNER[2] + rings.RING + MARGIN + mos.IMPLANT_MARGIN
    text, verdict = check(tmp_path, block(row_x=x))
    assert not verdict
    assert "leaves 4 NMOS fingers (dummies included) and 0 n-wells outside" in text


def test_well_just_inside_passes(tmp_path):
    text, verdict = check(tmp_path, block(well_x=INNER[2] - MARGIN - WELL))
    assert verdict, text


def test_well_just_outside_fails(tmp_path):
    text, verdict = check(tmp_path, block(well_x=INNER[2] + rings.RING + MARGIN))
    assert not verdict
    assert "leaves 0 NMOS fingers (dummies included) and 1 n-well outside" in text


def test_ring_on_other_net_fails(tmp_path):
    text, verdict = check(tmp_path, block(net="gnd"))
    assert not verdict
    assert "RING FAIL: the ring around every device is on net gnd, not vss" in text


def test_ring_without_contacts_fails(tmp_path):
    library = block()
    cell = library.cells[0]
    licon = LAYERS["licon1"]
    for polygon in list(cell.polygons):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == licon and not (0 < x0 and x1 < INNER[2] and 0 < y0 and y1 < INNER[3]):
            cell.remove(polygon)
    text, verdict = check(tmp_path, library)
    assert not verdict
    assert "RING FAIL: the ring around every device has no licon1 or no mcon cuts" in text


def test_devices_in_subcell_found(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    row = library.new_cell("row")
    nmos_row().draw(row, 0.0, 0.0)
    top = library.new_cell("block")
    ring(top)
    top.add(gdstk.Reference(row, ROW_AT), gdstk.Reference(row, (ROW_AT[0] + 6.0, ROW_AT[1])))
    well = library.new_cell("well")
    rect(well, "nwell", 0.0, 0.0, WELL, WELL)
    top.add(gdstk.Reference(well, (12.0, 2.0)))
    text, verdict = check(tmp_path, library, fingers=4)
    assert verdict, text
    assert "4 found (4 dummies left out), 4 in netlist" in text


@pytest.mark.parametrize("fingers", [3, 1])
def test_count_differs_from_netlist(tmp_path, fingers):
    text, verdict = check(tmp_path, block(), fingers=fingers)
    assert not verdict
    assert f"RING FAIL: 2 NMOS devices found, the netlist holds {fingers}" in text


def test_block_netlist_is_read_from_its_folder():
    folder = ROOT / "cells"
    found = ringcheck.read_netlist(folder / "bdfvf.spice", "bdfvf")
    fingers = sum(
        "sky130_fd_pr__nfet_01v8" in line.split()
        for name in ("bdfvf", "bdfvf_mirror")
        for line in (folder / f"{name}.spice").read_text().splitlines()
    )
    assert (found.top, found.devices, found.wells) == ("bdfvf", fingers, ["in", "out", "vdd"])


def test_netlist_include_and_multiplier(tmp_path):
    netlist(tmp_path, fingers=1, name="inner.spice")
    (tmp_path / "outer.spice").write_text(
        '.include "inner.spice"\n'
        ".subckt outer d g vss nw\n"
        "x1 d g vss nw block\n"
        "XM9 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 nf=2\n"
        "XM10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
        ".ends outer\n"
    )
    found = ringcheck.read_netlist(tmp_path / "outer.spice")
    assert (found.top, found.devices, found.shorted, found.wells) == ("outer", 5, 1, ["nw"])


@pytest.fixture(scope="module")
def central():
    sizing = design.load()
    return {name: cells.builder(name)(sizing).cells[0] for name in ("bdfvf_pair", "bdfvf_mirror")}


def central_netlist(folder):
    for name in ("bdfvf_pair", "bdfvf_mirror"):
        shutil.copy(ROOT / "cells" / f"{name}.spice", folder)
    path = folder / "core.spice"
    path.write_text(
        "* pair and mirror\n"
        ".subckt core in out g y vss\n"
        "xpair in out g y vss bdfvf_pair\n"
        "xmirror y g vss bdfvf_mirror\n"
        ".ends core\n"
    )
    return path


def central_block(central, outer_ring):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("core")
    (pair_low, pair_high) = central["bdfvf_pair"].bounding_box()
    (mirror_low, _) = central["bdfvf_mirror"].bounding_box()
    shift = (pair_high[0] + 3.0 - mirror_low[0], pair_low[1] - mirror_low[1])
    for cell, origin in ((central["bdfvf_pair"], (0.0, 0.0)), (central["bdfvf_mirror"], shift)):
        library.add(cell)
        top.add(gdstk.Reference(cell, origin))
        (x0, y0), (x1, y1) = cell.bounding_box()
        x0, y0, x1, y1 = x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]
        # label the cell's own ring on its left side
        pin(top, "met1", "vss", x0, (y0 + y1) / 2 - 0.5, x0 + rings.RING, (y0 + y1) / 2 + 0.5)
    if outer_ring:
        (x0, y0), (x1, y1) = top.bounding_box()
        ring(top, (x0 - 2.0, y0 - 2.0, x1 + 2.0, y1 + 2.0))
    return library


def test_central_rings_inside_one_ring_pass(tmp_path, central):
    text, verdict = check(tmp_path, central_block(central, True), netlist_path=central_netlist(tmp_path))
    assert verdict, text
    assert "closed p-tap rings: 3 (3 on vss)" in text


def test_devices_split_between_rings_fail(tmp_path, central):
    text, verdict = check(tmp_path, central_block(central, False), netlist_path=central_netlist(tmp_path))
    assert not verdict
    assert "RING FAIL: no closed p-tap ring encloses every NMOS device and n-well" in text


def test_drawn_block_passes(tmp_path):
    library = cells.builder("bdfvf")(design.load())
    text, verdict = check(tmp_path, library, netlist_path=ROOT / "cells" / "bdfvf.spice")
    assert verdict, text


def run_command(gds, netlist_path, capsys):
    code = cli.main(["ringcheck", str(gds), str(netlist_path)])
    return code, capsys.readouterr().out.splitlines()[-1]


def test_command_passes(tmp_path, capsys):
    gds = tmp_path / "block.gds"
    block().write_gds(str(gds))
    assert run_command(gds, netlist(tmp_path), capsys) == (0, "RING PASS")


def test_command_fails_on_missing_ring(tmp_path, capsys):
    gds = tmp_path / "block.gds"
    block(with_ring=False).write_gds(str(gds))
    code, last = run_command(gds, netlist(tmp_path), capsys)
    assert code == 1
    assert last.startswith("RING FAIL: no closed p-tap ring")


def test_empty_top_cell(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("block")
    gds = tmp_path / "empty.gds"
    library.write_gds(str(gds))
    assert run_command(gds, netlist(tmp_path), capsys) == (2, f"RING FAIL: top cell block of {gds} is empty")


def test_garbled_gds(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    code, last = run_command(gds, netlist(tmp_path), capsys)
    assert code == 2
    assert last.startswith(f"RING FAIL: cannot read GDS {gds}")


def test_missing_files(tmp_path, capsys):
    gds = tmp_path / "block.gds"
    assert run_command(gds, netlist(tmp_path), capsys) == (2, f"RING FAIL: GDS {gds} is missing")
    block().write_gds(str(gds))
    missing = tmp_path / "none.spice"
    assert run_command(gds, missing, capsys) == (2, f"RING FAIL: netlist {missing} is missing")


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt block d g vss\nR1 d g 1k\n.ends block\n", "block.spice:2: cannot read line 'R1 d g 1k'"),
        (".subckt block d g vss\nX1 d g vss nokit_cell\n.ends block\n", "subcircuit nokit_cell is neither in the netlist"),
        ("* nothing here\n", "block.spice: no .subckt"),
        (".subckt block d g vss\nX1 d g vss vss sky130_fd_pr__nfet_01v8\n", "subcircuit block has no .ends"),
    ],
)
def test_netlist_that_cannot_be_read(tmp_path, capsys, text, message):
    gds = tmp_path / "block.gds"
    block().write_gds(str(gds))
    path = tmp_path / "block.spice"
    path.write_text(text)
    code, last = run_command(gds, path, capsys)
    assert code == 2
    assert last.startswith("RING FAIL: ") and message in last


# n-well count against the PMOS bulk nets

SECOND_WELL = (8.0, 2.0, 8.0 + WELL, 2.0 + WELL)


def test_two_wells_against_one_bulk_net_fail(tmp_path):
    library = block()
    rect(library.cells[0], "nwell", *SECOND_WELL)
    text, verdict = check(tmp_path, library)
    assert not verdict
    assert "n-wells: 2 found, 1 in netlist (bulk nets nw)" in text
    assert text.splitlines()[-1] == "RING FAIL: 2 n-wells found, the netlist holds 1"


def test_one_well_against_two_bulk_nets_fails(tmp_path):
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace(".ends", "XP2 a b nw2 nw2 sky130_fd_pr__pfet_01v8 w=1 l=0.5\n.ends"))
    text, verdict = check(tmp_path, block(), netlist_path=path)
    assert not verdict
    assert "n-wells: 1 found, 2 in netlist (bulk nets nw, nw2)" in text
    assert re.fullmatch(r"RING FAIL: 1 n-wells? found, the netlist holds 2", text.splitlines()[-1])


# two rings around the block

OUTER = (-3.0, -3.0, 19.0, 11.0)


def chosen_line(box):
    x0, y0, x1, y1 = box
    return f"chosen ring: inside ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um on net vss"


def nested_block(order, inner_net="vss"):
    library = block(with_ring=False)
    drawn = [(OUTER, "vss"), (INNER, inner_net)]
    if order == "inner first":
        drawn.reverse()
    for box, net in drawn:
        ring(library.cells[0], box, net)
    return library


@pytest.mark.parametrize("order", ["outer first", "inner first"])
def test_smaller_of_two_rings_is_chosen(tmp_path, order):
    text, verdict = check(tmp_path, nested_block(order))
    assert verdict, text
    assert "closed p-tap rings: 2 (2 on vss)" in text
    assert chosen_line(INNER) in text


@pytest.mark.parametrize("order", ["outer first", "inner first"])
def test_larger_ring_on_vss_is_chosen(tmp_path, order):
    text, verdict = check(tmp_path, nested_block(order, inner_net="gnd"))
    assert verdict, text
    assert "closed p-tap rings: 2 (1 on vss)" in text
    assert chosen_line(OUTER) in text


# KLayout lists the rings in the same order however they were drawn, so the
# extraction is replaced here to hand the check both list orders
@pytest.mark.parametrize("inner_net, chosen", [("vss", INNER), ("gnd", OUTER)])
@pytest.mark.parametrize("order", ["outer first", "inner first"])
def test_ring_choice_ignores_list_order(tmp_path, monkeypatch, order, inner_net, chosen):
    found = [
        ringcheck.Ring(box=OUTER, area=22.0 * 14.0, nets=["vss"], licon=54, mcon=52),
        ringcheck.Ring(box=INNER, area=16.0 * 8.0, nets=[inner_net], licon=38, mcon=36),
    ]
    if order == "inner first":
        found.reverse()
    layout = ringcheck.Layout(top="block", rings=found, devices=2, dummies=2, wells=1)
    monkeypatch.setattr(ringcheck, "extract", lambda path: layout)
    result = ringcheck.run(tmp_path / "block.gds", netlist(tmp_path))
    text, verdict = ringcheck.report(result)
    assert verdict, text
    assert result.chosen.box == chosen
    assert chosen_line(chosen) in text
