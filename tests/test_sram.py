import math
import re
import tomllib

import numpy as np
import pytest

from blubuffersizer import ROOT, cli, netlist, spice, sram, tables

TARGETS = dict(
    vdd_v=1.0,
    read_bump_v=0.3,
    write_level_v=0.4,
    read_current_ua=15,
    row_cells=8,
    header_drop_mv=50,
    array_cells=64,
    retention_v=0.7,
    pass_drop_mv=5,
)


class Conductance:
    """A device as a conductance of g per um of width, whatever its gate: currents that a hand can balance."""

    def __init__(self, g, leak=1e-9):
        self.g = g
        self.leak = leak
        self.axes = (None, [0.05], None)

    def at(self, l, w, vgs, vds, vbs, fingers=1):
        if vgs == 0:
            return {"id": self.leak * w * fingers}
        return {"id": self.g * w * fingers * abs(vds)}


def write_targets(path, **changes):
    values = {**TARGETS, **changes}
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in values.items() if value is not None))
    return path


# balances of two devices, against a hand calculation

def test_the_read_bump_divides_the_supply_between_the_pass_gate_and_the_pull_down():
    bump = sram.read_bump(Conductance(1e-4), 0.42, 0.64, 1.0)
    assert bump == pytest.approx(1.0 * 0.42 / (0.42 + 0.64), abs=1e-4)


def test_the_write_level_divides_the_supply_between_the_pull_up_and_the_pass_gate():
    level = sram.write_level(Conductance(1e-4), Conductance(0.5e-4), 0.42, 0.42, 1.0)
    assert level == pytest.approx(1.0 * 0.5 / 1.5, abs=1e-4)


def test_the_read_stack_of_two_equal_devices_passes_half_the_current_of_one():
    current = sram.read_current(Conductance(1e-4), 0.42, 1.0)
    assert current == pytest.approx(1e-4 * 0.42 * 0.5, rel=1e-4)


def test_a_balance_that_does_not_cross_fails():
    with pytest.raises(sram.SizingError, match="does not balance"):
        sram.read_bump(Conductance(1e-4), 0.42, 0.64, 2.5)


# the worst and the narrowest

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_least_and_greatest_pick_their_end_in_either_order(values):
    assert sram.least(values, "x") == ("a", 1.0)
    assert sram.greatest(values, "x") == ("b", 2.0)


def test_an_empty_set_of_conditions_fails():
    with pytest.raises(sram.SizingError, match="no condition"):
        sram.least({}, "x")


def test_pick_takes_the_narrowest_width_that_holds_whatever_the_order():
    assert sram.pick((0.84, 0.42, 0.64), lambda width: width >= 0.6, "x") == 0.64


def test_pick_fails_when_no_width_holds():
    with pytest.raises(sram.SizingError, match="meets x"):
        sram.pick((0.42, 0.64), lambda width: False, "x")


def test_pick_passes_over_a_width_whose_balance_falls_outside_its_range():
    def holds(width):
        if width < 0.6:
            raise sram.Unbalanced("out of range")
        return True

    assert sram.pick((0.42, 0.64), holds, "x") == 0.64


def cells(strong, weak):
    return {("ff", 125.0): (strong, Conductance(0.5e-4)), ("ss", -40.0): (weak, Conductance(0.5e-4))}


@pytest.mark.parametrize("order", [0, 1])
def test_the_pull_down_meets_the_read_bump_at_its_worst_condition(order):
    # the bump is Wpg / (Wpg + Wpd) of the supply whatever g is, so one
    # condition is made worse by a pass gate of twice the conductance, the
    # device of the balance whose source sits above its bulk. The read access
    # device of the same width is doubled too, so its stack cannot balance
    # and the read port takes the next width
    class Skewed(Conductance):
        def at(self, l, w, vgs, vds, vbs, fingers=1):
            if vbs < 0 and w == 0.42:
                return {"id": 2 * self.g * w * abs(vds)}
            return super().at(l, w, vgs, vds, vbs, fingers)

    pair = [Conductance(1e-4), Skewed(1e-4)]
    found = {("tt", 27.0): (pair[order], Conductance(0.5e-4)), ("ff", 125.0): (pair[1 - order], Conductance(0.5e-4))}
    targets = {**TARGETS, "read_bump_v": 0.55, "write_level_v": 0.4}
    widths, figures = sram.size_bitcell(found, targets)

    # with twice the pass-gate current the bump is 2 Wpg / (2 Wpg + Wpd)
    assert widths["pull_down"] == 0.84
    assert 2 * widths["pass_gate"] / (2 * widths["pass_gate"] + widths["pull_down"]) <= 0.55
    assert figures["read_bump_v"][0] == (("tt", 27.0) if order == 1 else ("ff", 125.0))


def test_a_read_bump_target_just_under_the_figure_takes_the_next_width():
    found = cells(Conductance(1e-4), Conductance(1e-4))
    at_064 = 1.0 * 0.42 / (0.42 + 0.64)
    widths, _ = sram.size_bitcell(found, {**TARGETS, "read_bump_v": at_064 + 1e-3})
    assert widths["pull_down"] == 0.64
    widths, _ = sram.size_bitcell(found, {**TARGETS, "read_bump_v": at_064 - 1e-3})
    assert widths["pull_down"] == 0.84


def test_a_write_level_that_no_pass_gate_reaches_fails():
    found = cells(Conductance(1e-4), Conductance(1e-4))
    with pytest.raises(sram.SizingError, match="write level"):
        sram.size_bitcell(found, {**TARGETS, "write_level_v": 0.05})


def test_the_header_carries_the_row_and_the_pass_gate_the_leakage():
    widths = {"pull_up": 0.42, "pull_down": 0.64, "pass_gate": 0.42}
    found = cells(Conductance(1e-4), Conductance(1e-4))
    device = {key: Conductance(1e-4) for key in found}
    fingers, figures = sram.size_switch(found, device, widths, TARGETS)

    # eight pull-ups at 0.6 V, each 0.5e-4 * 0.42 * 0.6, against 1e-4 * 7 * 0.05 per finger
    write = 8 * 0.5e-4 * 0.42 * (1.0 - 0.4)
    assert fingers["header"] == math.ceil(write / (1e-4 * 7 * 0.05))
    assert figures["write_ma"][1] == pytest.approx(write * 1e3)

    # 64 cells of three leaking devices, against half a finger at 5 mV
    leak = 64 * 1e-9 * (0.42 + 0.64 + 0.42)
    assert figures["leakage_ua"][1] == pytest.approx(leak * 1e6)
    assert fingers["pass_gate"] == max(1, math.ceil(leak / (1e-4 * 7 * 0.005 / 2)))


# targets

@pytest.mark.parametrize(
    "changes, message",
    [
        ({"read_bump_v": None}, "no read_bump_v"),
        ({"read_bump_v": -0.3}, "not a finite positive"),
        ({"read_bump_v": float("nan")}, "not a finite positive"),
        ({"read_bump_v": "0.3"}, "not a finite positive"),
        ({"row_cells": 7.5}, "not a whole number"),
        ({"retention_v": 1.0}, "below vdd_v"),
    ],
)
def test_bad_targets_fail(tmp_path, changes, message):
    path = tmp_path / "targets.toml"
    values = {**TARGETS, **changes}
    path.write_text(
        "".join(
            f"{key} = {value!r}\n" if not isinstance(value, float) or math.isfinite(value) else f"{key} = nan\n"
            for key, value in values.items()
            if value is not None
        ).replace("'", '"')
    )
    with pytest.raises(sram.SizingError, match=message):
        sram.read_targets(path)


def test_garbled_targets_fail(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("vdd_v = = 1.8\n")
    with pytest.raises(sram.SizingError, match="targets.toml"):
        sram.read_targets(path)


# the sizing file and the schematics

def test_the_committed_sizing_loads_and_its_schematics_hold_one_line_per_device():
    sizing = sram.load()
    texts = sram.texts(sizing, "test")
    bitcell = texts[sram.BITCELL].splitlines()
    assert bitcell[1] == f".subckt {sram.BITCELL} {sram.PORTS[sram.BITCELL]}"
    assert sum(line.startswith("X") for line in bitcell) == 8
    switch = texts[sram.SWITCH].splitlines()
    count = sizing["switch"]["header"].fingers + sizing["switch"]["pass_gate"].fingers
    assert sum(line.startswith("X") for line in switch) == count
    assert not any(" m=" in line for line in bitcell + switch)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("pull_down = {w = 0.64", "pull_down = {w = nan"), "not a finite positive"),
        (lambda text: re.sub(r"fingers = \d+", "fingers = 6.5", text, count=1), "whole number"),
        (lambda text: text.replace("[switch]", "[switch]\nspare = {w = 1, l = 1}"), "unknown devices spare"),
        (lambda text: text.replace("read_access = {w = 0.42, l = 0.15}\n", ""), "read_access is missing"),
        (lambda text: text.replace("[bitcell]", "[bitcell"), "sram8t.toml"),
    ],
)
def test_a_bad_sizing_file_names_the_device(tmp_path, edit, message):
    path = tmp_path / "sram8t.toml"
    path.write_text(edit(sram.DEFAULT.read_text()))
    with pytest.raises(sram.SramError, match=message):
        sram.load(path)


def test_the_netlist_command_writes_nothing_for_a_bad_sizing(tmp_path):
    path = tmp_path / "sram8t.toml"
    path.write_text(re.sub(r"fingers = \d+", "fingers = 0", sram.DEFAULT.read_text(), count=1))
    folder = tmp_path / "cells"
    assert cli.main(["--design", str(path), "netlist", "--folder", str(folder)]) != 0
    assert not folder.exists() or not any(folder.iterdir())


def test_size_writes_the_committed_sizing(tmp_path):
    out = tmp_path / "sram8t.toml"
    assert cli.main(["size", "--scheme", "sram8t", "--out", str(out)]) == 0
    assert out.read_text() == sram.DEFAULT.read_text()
    assert tomllib.loads(out.read_text())["switch"]["header"]["fingers"] >= 1


def test_size_refuses_an_ib_for_the_bitcell(tmp_path):
    out = tmp_path / "sram8t.toml"
    assert cli.main(["size", "--scheme", "sram8t", "--ib", "1.6", "--out", str(out)]) != 0
    assert not out.exists()


# the balances from the tables against ngspice on the same devices

def device(name, nodes, model, w):
    return netlist.instance(name, nodes, model, w=w, l=tables.CELL_LENGTH, **netlist.junctions(w))


def test_the_table_balances_agree_with_ngspice_at_tt(tmp_path):
    nfet = tables.load("nfet_cell", "tt", 27)
    pfet = tables.load("pfet_cell", "tt", 27)
    deck = "\n".join(
        [
            "balances of bitcell devices",
            f'.lib "{spice.kit_library()}" tt',
            ".temp 27",
            "vdd vdd 0 1.8",
            "vread vread 0 1.8",
            device("PGB", ("vdd", "vdd", "bump", "0"), netlist.NFET, 0.42),
            device("PDB", ("bump", "vdd", "0", "0"), netlist.NFET, 0.64),
            device("PUW", ("write", "0", "vdd", "vdd"), netlist.PFET, 0.42),
            device("PGW", ("0", "vdd", "write", "0"), netlist.NFET, 0.42),
            device("RA", ("vread", "vdd", "rs", "0"), netlist.NFET, 0.42),
            device("RD", ("rs", "vdd", "0", "0"), netlist.NFET, 0.42),
            ".control",
            "set num_threads=1",
            "op",
            "print v(bump) v(write) i(vread)",
            ".endc",
            ".end",
            "",
        ]
    )
    found = {}
    for line in spice.run(deck, tmp_path, "balance").splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("v(bump)", "v(write)", "i(vread)"):
            found[name.strip()] = float(value)
    assert len(found) == 3

    assert sram.read_bump(nfet, 0.42, 0.64, 1.8) == pytest.approx(found["v(bump)"], abs=0.01)
    assert sram.write_level(nfet, pfet, 0.42, 0.42, 1.8) == pytest.approx(found["v(write)"], abs=0.01)
    assert sram.read_current(nfet, 0.42, 1.8) == pytest.approx(-found["i(vread)"], rel=0.03)


# the bitcell tables

def test_a_bitcell_table_holds_only_its_drawn_widths():
    nfet = tables.load("nfet_cell", "tt", 27)
    assert nfet.widths == list(tables.CELL_WIDTHS["nfet_cell"])
    with pytest.raises(tables.TableError, match="W/L = 0.5/0.15 um is not in the nfet_cell table"):
        nfet.at(0.15, 0.5, 1.8, 1.8, 0.0)
    with pytest.raises(tables.TableError, match="not in the nfet_cell table"):
        nfet.at(0.18, 0.42, 1.8, 1.8, 0.0)


def test_two_fingers_of_a_bitcell_width_carry_twice_one():
    nfet = tables.load("nfet_cell", "tt", 27)
    one = nfet.at(0.15, 0.64, 1.0, 0.5, -0.2)["id"]
    assert nfet.at(0.15, 0.64, 1.0, 0.5, -0.2, fingers=2)["id"] == pytest.approx(2 * one, rel=1e-9)


def test_a_bitcell_table_without_its_widths_fails(tmp_path):
    path = tables.path_of(tables.FOLDER, "pfet_cell", "tt", 27)
    arrays = dict(np.load(path))
    del arrays["widths"]
    with pytest.raises(tables.TableError, match="no widths"):
        tables.Table(path, arrays)


def test_an_unknown_kind_of_table_fails_before_any_run(tmp_path):
    with pytest.raises(tables.TableError, match="unknown device kind nosuch"):
        tables.build(tmp_path / "tables", kinds=("nosuch",), log=lambda line: None)
    assert not (tmp_path / "tables").exists()
