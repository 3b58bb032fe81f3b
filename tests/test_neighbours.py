import tomllib

import pytest

from blubuffersizer import ROOT, cli, design, netlist, neighbours, tables
from blubuffersizer.bdfvf import SizingError


@pytest.fixture(scope="module")
def sized():
    return {scheme: neighbours.size(scheme) for scheme in neighbours.SCHEMES}


# the current check

@pytest.mark.parametrize("ratio", [1.049, 0.951, 1.0])
def test_a_current_within_five_percent_passes(ratio):
    assert neighbours.check_current(7.48e-6 * ratio, 7.48e-6) == pytest.approx(ratio - 1)


@pytest.mark.parametrize("ratio", [1.06, 0.94])
def test_a_current_six_percent_off_fails(ratio):
    with pytest.raises(SizingError, match="misses the target"):
        neighbours.check_current(7.48e-6 * ratio, 7.48e-6)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -7.48e-6])
def test_a_current_that_is_not_a_positive_number_fails(value):
    with pytest.raises(SizingError, match="not a positive number"):
        neighbours.check_current(value, 7.48e-6)


@pytest.mark.parametrize("scheme", neighbours.SCHEMES)
def test_each_sizing_draws_its_target_on_an_ngspice_operating_point(sized, scheme, tmp_path):
    sizing = sized[scheme]
    path = tmp_path / f"{scheme}.toml"
    path.write_text(neighbours.text(sizing, "test"))
    current = neighbours.operating_current(path, sizing["inputs"][1], tmp_path / "op", log=lambda line: None)
    assert abs(neighbours.check_current(current, sizing["target_ua"] * 1e-6)) <= 0.05


# the follower's operating point from the tables

def test_the_dtmos_follower_needs_less_gate_drive_and_carries_its_current():
    table = tables.load("pfet", "tt", 27)
    device = {"w": 10.0, "l": 0.15, "fingers": 10}
    plain = neighbours.follower_vsg(table, device, 5.6e-6, 0.7, dtmos=False)
    dtmos = neighbours.follower_vsg(table, device, 5.6e-6, 0.7, dtmos=True)
    assert 0.1 < plain - dtmos < 0.3
    drawn = table.at(0.15, 10.0, -dtmos, -(0.7 + dtmos), -dtmos, 10)["id"]
    assert drawn == pytest.approx(5.6e-6, rel=1e-3)


def test_the_follower_range_keeps_its_headroom_at_every_corner(sized):
    device = {"w": 10.0, "l": 0.15, "fingers": 10}
    for scheme in ("sf", "dtmos"):
        sizing = sized[scheme]
        low, middle, high = sizing["inputs"]
        current = sizing["notes"]["follower_ua"] * 1e-6
        outputs = [
            high + neighbours.follower_vsg(tables.load("pfet", corner, temp), device, current, high, scheme == "dtmos")
            for corner in tables.CORNERS
            for temp in tables.TEMPS
        ]
        # within the 10 mV that the input is rounded down by, and a little for the current's spread
        assert max(outputs) <= neighbours.VDD - 0.15 + 0.005
        assert max(outputs) > neighbours.VDD - 0.15 - 0.03
        assert high - low == pytest.approx(0.4) and middle == pytest.approx((low + high) / 2)


# netlists

def test_the_followers_differ_only_in_the_bulk_of_the_follower(sized, tmp_path):
    texts = {}
    for scheme in ("sf", "dtmos"):
        path = tmp_path / f"{scheme}.toml"
        path.write_text(neighbours.text(sized[scheme], "test"))
        texts[scheme] = netlist.texts(design.load(path), "test")[neighbours.CELLS[scheme]]
    assert "XMPF_0 vss in out out sky130_fd_pr__pfet_01v8 w=10 l=0.15" in texts["sf"]
    assert "XMPF_0 vss in out in sky130_fd_pr__pfet_01v8 w=10 l=0.15" in texts["dtmos"]
    for text in texts.values():
        assert text.count("\niref pb vss dc ") == 1 and "xload out vss bdfvf_load" in text and " m=" not in text


def test_committed_neighbours_are_the_sized_ones(sized):
    for scheme, sizing in sized.items():
        committed = (ROOT / "designs" / "neighbours" / f"{scheme}.toml").read_text()
        assert committed == neighbours.text(sizing, f"size --scheme {scheme}")


def test_committed_benches_are_the_written_ones():
    for scheme in neighbours.SCHEMES:
        for kind in neighbours.KINDS:
            assert neighbours.bench_path(scheme, kind).read_text() == neighbours.bench_text(scheme, kind)


def rows_of(cell):
    rows = tomllib.loads((ROOT / "signoff" / "bdfvf.toml").read_text())["spec"]
    return {row["name"]: row for row in rows if row.get("cell") == cell and row.get("stretch")}


def test_the_configuration_runs_each_neighbour_at_its_own_inputs():
    for scheme in neighbours.SCHEMES:
        cell = neighbours.CELLS[scheme]
        inputs = design.load(ROOT / "designs" / "neighbours" / f"{scheme}.toml")["reference"]["inputs"]
        mine = rows_of(cell)
        assert set(mine) == {f"{cell}_{row}" for row in ("offset", "supply_current", "input_current", "psrr", "bandwidth")}
        for row in ("offset", "supply_current", "input_current"):
            assert mine[f"{cell}_{row}"]["at"]["vin"] == pytest.approx(inputs)
            assert mine[f"{cell}_{row}"]["figure"].startswith(f"dc_{cell}.")
        for row in ("psrr", "bandwidth"):
            assert mine[f"{cell}_{row}"]["at"]["vin"] == pytest.approx([inputs[1]])


def test_the_block_is_compared_on_its_own_benches_at_their_own_conditions():
    specification = tomllib.loads((ROOT / "signoff" / "bdfvf.limits.toml").read_text())["spec"]
    def listed(value):
        return set(value) if isinstance(value, list) else {value}

    # the widest conditions that a binding row of each bench runs
    own = {}
    for row in specification:
        if row.get("stretch") or "samples" in row:
            continue
        bench = row["figure"].split(".")[0]
        at = {name: listed(value) for name, value in row["at"].items()}
        if bench not in own or len(at["temp"]) * len(at["vdd"]) > len(own[bench]["temp"]) * len(own[bench]["vdd"]):
            own[bench] = at
    for row in rows_of("bdfvf").values():
        bench = row["figure"].split(".")[0]
        assert bench in ("dc", "psrr", "ac")
        # the same runs as the block's rows at 1.8 V, so the comparison adds none
        at = {name: listed(value) for name, value in row["at"].items()}
        assert at["temp"] <= own[bench]["temp"] and at["vdd"] <= own[bench]["vdd"]
        assert at.get("vin", set()) <= own[bench].get("vin", set())
    printed = (ROOT / "benches" / "dc.sp").read_text()
    for name in ("offset_low_mv", "offset_middle_mv", "offset_high_mv"):
        assert f"print {name}" in printed or f" {name}" in printed.split("print offset_low_mv")[1]


# refusals

def test_an_unknown_neighbour_fails():
    with pytest.raises(SizingError, match="unknown neighbour"):
        neighbours.size("nosuch")


def test_size_of_a_neighbour_without_tables_writes_nothing(tmp_path, capsys):
    out = tmp_path / "sf.toml"
    assert cli.main(["size", "--scheme", "sf", "--folder", str(tmp_path / "empty"), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "missing" in error
    assert not out.exists()


def test_size_of_a_neighbour_refuses_options_of_the_block(tmp_path, capsys):
    out = tmp_path / "sf.toml"
    assert cli.main(["size", "--scheme", "dtmos", "--ib", "1.6", "--out", str(out)]) == 2
    assert "takes no --ib" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize(
    "change, message",
    [
        (("iq_ua = 7.48", "iq_ua = -1"), "outside its range"),
        (("iq_ua = 7.48", "iq_ua = \"many\""), "not a number"),
        (("span_v = 0.4\n", ""), "span_v is missing"),
        (("span_v = 0.4", "span_v = 0.4\nextra = 1"), "unknown targets extra"),
        (("follower_fingers = 10", "follower_fingers = 2.5"), "outside its range"),
        (("iq_ua = 7.48", "iq_ua = [7.48"), "neighbours"),
    ],
)
def test_garbled_targets_fail(tmp_path, change, message):
    text = neighbours.TARGETS.read_text()
    assert change[0] in text
    path = tmp_path / "neighbours.toml"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(SizingError, match=message):
        neighbours.load_targets(path)


@pytest.mark.parametrize(
    "change, message",
    [
        (("ua = ", "amps = "), "no ua"),
        (("inputs = [", "inputs = [0.2, "), "three input voltages"),
        (("[reference]", "[nothing]"), r"\[reference\] is missing"),
        (("scheme = \"sf\"", "scheme = \"sf\"\n[oops"), "sf.toml"),
    ],
)
def test_a_garbled_neighbour_sizing_writes_no_netlist(tmp_path, capsys, change, message):
    text = (ROOT / "designs" / "neighbours" / "sf.toml").read_text()
    assert change[0] in text
    path = tmp_path / "sf.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)
    folder = tmp_path / "cells"
    assert cli.main(["--design", str(path), "netlist", "--folder", str(folder)]) == 2
    assert capsys.readouterr().err.count("\n") == 1
    assert not folder.exists() or not any(folder.iterdir())
