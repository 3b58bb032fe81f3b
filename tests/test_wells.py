import math

import gdstk
import numpy as np
import pytest

from blubuffersizer import design, spice, wells
from blubuffersizer.layout import cells

NWELL = {"layer": 64, "datatype": 20}


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wells")
    wells.write(wells.run("tt", 27, folder), wells.table_path(folder, "tt", 27))
    return wells.load(folder, "tt", 27)


def pair_wells():
    library = cells.builder("bdfvf_pair")(design.load())
    return wells.drawn(library.top_level()[0])


def test_zero_bias_capacitance_by_hand(typical):
    # ngspice scales cj by cta and cjsw by ctp from 27 C for tlevc 1, not from tref, so no factor here
    assert typical.at(1.0, 0.0, 0.0)[1] == pytest.approx(9e-05 * 1e-12, rel=0.02)
    assert typical.at(0.0, 1.0, 0.0)[1] == pytest.approx(5.822e-16, rel=0.02)


def test_reverse_current_by_hand(typical):
    temp, tref = 300.15, 303.15
    thermal = 1.380649e-23 * temp / 1.602176634e-19
    eg, n, xti = 1.17, 1.0791, 5.2
    scale = math.exp((temp / tref - 1) * eg / (n * thermal)) * (temp / tref) ** (xti / n)
    assert typical.at(1.0, 0.0, 1.3)[0] == pytest.approx(4.21e-18 * scale, rel=0.05)


def test_reverse_current_is_positive(typical):
    reverse, _ = typical.at(1000.0, 10.0, 1.3)
    forward, _ = typical.at(1000.0, 10.0, -0.2)
    assert reverse > 0
    assert forward < 0 and abs(forward) > 100 * reverse


@pytest.mark.parametrize("v, inside", [(2.0, True), (2.001, False), (-0.3, True), (-0.301, False)])
def test_table_edges(typical, v, inside):
    if inside:
        typical.at(100.0, 40.0, v)
    else:
        with pytest.raises(wells.WellError, match="outside"):
            typical.at(100.0, 40.0, v)


@pytest.mark.parametrize("area, perimeter", [(-1.0, 40.0), (100.0, -1.0)])
def test_negative_size_fails(typical, area, perimeter):
    with pytest.raises(wells.WellError, match="negative"):
        typical.at(area, perimeter, 1.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(wells.WellError, match="wells_tt_27.npz"):
        wells.load(tmp_path, "tt", 27)


def test_garbled_table_fails(tmp_path):
    wells.table_path(tmp_path, "tt", 27).write_bytes(np.random.default_rng(1).bytes(512))
    with pytest.raises(wells.WellError, match="wells_tt_27.npz"):
        wells.load(tmp_path, "tt", 27)


@pytest.mark.parametrize("change", ["drop", "reshape"])
def test_incomplete_table_fails(typical, tmp_path, change):
    arrays = {key: getattr(typical, key) for key in ("v",) + wells.TABLES + wells.LABELS}
    if change == "drop":
        del arrays["capacitance_perimeter"]
    else:
        arrays["capacitance_perimeter"] = arrays["capacitance_perimeter"][:-1]
    np.savez(wells.table_path(tmp_path, "tt", 27), **arrays)
    with pytest.raises(wells.WellError, match="wells_tt_27.npz"):
        wells.load(tmp_path, "tt", 27)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        wells.run("tt", 27, tmp_path, kit="nokit")


def test_drawn_by_hand():
    library = gdstk.Library()
    top = library.new_cell("top")
    sub = library.new_cell("sub")
    top.add(gdstk.rectangle((0, 0), (10, 2), **NWELL), gdstk.rectangle((0, 0), (2, 6), **NWELL))
    top.add(gdstk.rectangle((40, 0), (45, 5), layer=65, datatype=20))
    sub.add(gdstk.rectangle((0, 0), (3, 4), **NWELL))
    top.add(gdstk.Reference(sub, (20, 0)))

    found = sorted(wells.drawn(top))
    assert found == [pytest.approx((12.0, 14.0)), pytest.approx((28.0, 32.0))]
    assert len(top.references) == 1


def test_drawn_ring_counts_both_edges():
    cell = gdstk.Cell("ring")
    for corner, opposite in (((0, 0), (10, 3)), ((0, 7), (10, 10)), ((0, 0), (3, 10)), ((7, 0), (10, 10))):
        cell.add(gdstk.rectangle(corner, opposite, **NWELL))
    assert wells.drawn(cell) == [pytest.approx((84.0, 56.0))]


def test_pair_has_two_equal_wells():
    found = pair_wells()
    assert len(found) == 2
    assert found[0][0] == pytest.approx(found[1][0])


def test_hot_fast_input_is_reachable(tmp_path):
    wells.write(wells.run("ff", 125, tmp_path), wells.table_path(tmp_path, "ff", 125))
    area, perimeter = pair_wells()[0]
    current, capacitance = wells.load(tmp_path, "ff", 125).at(area, perimeter, 1.5)
    assert current > 0 and capacitance > 0
