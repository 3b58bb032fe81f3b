import re

import pytest

from blubuffersizer import bdfvf, design, netlist


def sizing_of(scheme):
    devices, load = bdfvf.core_devices()
    topology = netlist.SCHEMES[scheme]
    for index, name in enumerate(topology["mos"]):
        devices[name] = bdfvf.mos(1.0 + index, 0.5, 1 + index % 3)
    caps = {name: {"w": 10.0, "l": 12.0, "units": 2} for name in topology["caps"]}
    return {
        "scheme": scheme,
        "devices": devices,
        "caps": caps,
        "load": load,
        "iref": {"w": 0.35, "l": 40.0},
        "notes": {"i1_ua": 1.0},
    }


def loaded(tmp_path, scheme):
    path = tmp_path / f"{scheme}.toml"
    path.write_text(bdfvf.text(sizing_of(scheme), "test"))
    return design.load(path)


@pytest.mark.parametrize("scheme", sorted(netlist.SCHEMES))
def test_top_cell_has_one_instance_per_finger(tmp_path, scheme):
    sizing = loaded(tmp_path, scheme)
    lines = netlist.cell_lines(netlist.TOP, sizing)
    for name, (*nodes, kind) in netlist.SCHEMES[scheme]["mos"].items():
        found = [line for line in lines if line.startswith(f"X{name.upper()}_")]
        assert len(found) == sizing["devices"][name].fingers
        model = netlist.PFET if kind.startswith("p") else netlist.NFET
        if kind.endswith("-series"):
            drain, gate, source, bulk = nodes
            assert found[0].split()[3] == source and found[-1].split()[1] == drain
            assert all(line.split()[2] == gate and line.split()[4:6] == [bulk, model] for line in found)
            # each inner node joins exactly two fingers
            for left, right in zip(found, found[1:]):
                assert left.split()[1] == right.split()[3]
        else:
            assert all(line.split()[1:6] == [*nodes, model] for line in found)
    for name, nodes in netlist.SCHEMES[scheme]["caps"].items():
        found = [line for line in lines if line.startswith(f"X{name.upper()}_")]
        assert len(found) == 2
        assert all(line.split()[1:4] == [*nodes, netlist.MIM] for line in found)


@pytest.mark.parametrize("scheme", sorted(netlist.SCHEMES))
def test_top_cell_places_the_central_cells(tmp_path, scheme):
    text = netlist.subckt(netlist.TOP, netlist.cell_lines(netlist.TOP, loaded(tmp_path, scheme)), "test")
    assert f".subckt bdfvf {netlist.TOP_PORTS}" in text
    for cell in netlist.PORTS:
        assert re.search(rf"^x\w+ .* {cell}$", text, re.M), cell
    assert not re.search(r"\b(m|mult)\s*=", text)


def test_write_all_adds_the_top_cell_only_with_a_scheme(tmp_path):
    core = {path.stem for path in netlist.write_all(bdfvf.CORE, tmp_path / "core")}
    assert netlist.TOP not in core
    path = tmp_path / "b.toml"
    path.write_text(bdfvf.text(sizing_of("b"), "test"))
    block = {path.stem for path in netlist.write_all(path, tmp_path / "block")}
    assert block == core | {netlist.TOP}


def test_unknown_scheme_fails(tmp_path):
    sizing = loaded(tmp_path, "b")
    sizing["scheme"] = "nosuchscheme"
    with pytest.raises(netlist.NetlistError, match="unknown bias scheme"):
        netlist.cell_lines(netlist.TOP, sizing)


def test_missing_device_fails(tmp_path):
    sizing = loaded(tmp_path, "b")
    del sizing["devices"]["mp7"]
    with pytest.raises(netlist.NetlistError, match="mp7"):
        netlist.cell_lines(netlist.TOP, sizing)


def test_missing_capacitor_fails(tmp_path):
    sizing = loaded(tmp_path, "b")
    del sizing["caps"]["cgi"]
    with pytest.raises(netlist.NetlistError, match="cgi"):
        netlist.cell_lines(netlist.TOP, sizing)


def test_capacitor_without_units_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(bdfvf.text(sizing_of("b"), "test").replace("units = 2", "units = 0", 1))
    with pytest.raises(design.DesignError, match="capacitor cgi has units = 0"):
        design.load(path)


def test_sizing_text_round_trips(tmp_path):
    sizing = sizing_of("c")
    back = loaded(tmp_path, "c")
    assert back["scheme"] == "c"
    for name, device in sizing["devices"].items():
        assert (back["devices"][name].w, back["devices"][name].l, back["devices"][name].fingers) == (
            device["w"],
            device["l"],
            device["fingers"],
        )
    assert back["caps"] == sizing["caps"]


def test_resistance_against_the_sheet_value():
    # 2000 ohm per square over 0.35 um, the kit's nominal; the model's width
    # loss and heads raise it, by less than half
    per_um = bdfvf.resistance_per_um(folder=None)
    sheet = 2000.0 / 0.35
    assert sheet < per_um < 1.5 * sheet


def fixed_bias(monkeypatch, sink=0.1e-6, ratio=0.8):
    monkeypatch.setattr(bdfvf, "unit_current", lambda **_: sink)
    monkeypatch.setattr(bdfvf, "push_ratio", lambda *args, **kwargs: ratio)


def test_push_fingers_follow_the_ceiling(monkeypatch):
    fixed_bias(monkeypatch)
    sizing = bdfvf.size_b(ib=1.5e-6, ceiling=18e-6, loop_gain=7.2)
    assert sizing["devices"]["mp3"]["fingers"] == 12
    assert sizing["devices"]["mp7"]["fingers"] == 1
    assert sizing["devices"]["mp9"]["fingers"] == 4
    assert sizing["devices"]["mn10"]["fingers"] == 15
    assert sizing["notes"]["a"] == pytest.approx(0.6)


def test_a_ceiling_just_past_a_whole_finger_adds_one(monkeypatch):
    fixed_bias(monkeypatch)
    sizing = bdfvf.size_b(ib=1.5e-6, ceiling=18.01e-6, loop_gain=7.2)
    assert sizing["devices"]["mp3"]["fingers"] == 13


def test_resting_current_of_the_push_loop(monkeypatch):
    # by hand: m Ib / (2 + m a) = 12 * 1.5 / (2 + 7.2) uA
    fixed_bias(monkeypatch)
    sizing = bdfvf.size_b(ib=1.5e-6, ceiling=18e-6, loop_gain=7.2)
    assert sizing["notes"]["i1_ua"] == pytest.approx(18 / 9.2, rel=1e-3)


def test_a_push_gain_under_the_copy_ratio_fails(monkeypatch):
    fixed_bias(monkeypatch)
    # by hand: the least Ib is 18 uA * 0.15 / 0.5 = 5.4 uA
    with pytest.raises(bdfvf.SizingError, match="Ib of 1.5 uA is outside 5.4 uA to 18 uA"):
        bdfvf.size_b(ib=1.5e-6, ceiling=18e-6, loop_gain=0.5)


def test_level_shift_without_room_fails(monkeypatch):
    monkeypatch.setattr(bdfvf, "gate_voltage", lambda *args, **kwargs: 1.0)
    with pytest.raises(bdfvf.SizingError, match="no room"):
        bdfvf.size_a()


def test_unknown_scheme_is_refused():
    with pytest.raises(bdfvf.SizingError, match="unknown bias scheme"):
        bdfvf.size("nosuchscheme")


def test_gate_voltage_meets_its_current(tt_tables):
    from blubuffersizer import tables

    nfet = tables.load("nfet", "tt", 27, tt_tables)
    device = bdfvf.mos(12.0, 3.0, 1)
    for current in (0.2e-6, 2e-6):
        vgs = bdfvf.gate_voltage(nfet, device, current)
        found = nfet.at(3.0, 12.0, vgs, vgs, 0.0)["id"]
        assert found == pytest.approx(current, rel=1e-3)


def test_gate_voltage_past_the_table_fails(tt_tables):
    from blubuffersizer import tables

    nfet = tables.load("nfet", "tt", 27, tt_tables)
    with pytest.raises(bdfvf.SizingError, match="cannot carry"):
        bdfvf.gate_voltage(nfet, bdfvf.mos(12.0, 3.0, 1), 1.0)


def test_reference_sink_against_the_resistor():
    # by hand: the resistor carries VGS of MNR1 over its length, MPR4 copies a
    # quarter of it into the sink, and VGS lies between 0.55 V and 1 V
    ohms = bdfvf.resistance_per_um() * bdfvf.IREF_LENGTH * bdfvf.IREF_SEGMENTS
    sink = bdfvf.unit_current()
    assert 0.55 / ohms / 4 < sink < 1.0 / ohms / 4


def test_a_bias_current_is_refused_for_other_schemes():
    with pytest.raises(bdfvf.SizingError, match="takes no ib"):
        bdfvf.size("a", ib=1e-6)


def test_size_command_with_an_unknown_scheme_exits_2(capsys):
    from blubuffersizer import cli

    assert cli.main(["size", "--scheme", "nosuchscheme", "--out", "/nonexistent/x.toml"]) == 2
    assert "unknown bias scheme" in capsys.readouterr().err


def test_iref_segments_form_one_chain(tmp_path):
    sizing = loaded(tmp_path, "b")
    sizing["iref"]["segments"] = 3
    lines = [line for line in netlist.cell_lines(netlist.TOP, sizing) if line.endswith(" iref_resistor")]
    assert [line.split()[1:4] for line in lines] == [["r", "r_1", "vss"], ["r_1", "r_2", "vss"], ["r_2", "vss", "vss"]]


def test_iref_without_segments_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(bdfvf.text(sizing_of("b"), "test").replace("[iref]\n", "[iref]\nsegments = 0\n").replace("segments = 1\n", ""))
    with pytest.raises(design.DesignError, match=r"\[iref\] has segments = 0"):
        design.load(path)
