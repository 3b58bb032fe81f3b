import numpy as np
import pytest

from blubuffersizer import cli, netlist, spice, tables


@pytest.fixture(scope="module")
def pfet(tt_tables):
    return tables.load("pfet", "tt", 27, tt_tables)


@pytest.fixture(scope="module")
def nfet(tt_tables):
    return tables.load("nfet", "tt", 27, tt_tables)


def grid_value(table, name, l, vgs, vds, vbs):
    """Stored value at a grid point given in the table's n-channel sense."""
    index = table.index_of(l)
    position = [int(np.argmin(np.abs(axis - value))) for axis, value in zip(table.axes, (vbs, vds, vgs))]
    return float(table.values[name][(index, *position)])


def test_axes_cover_the_supply_and_the_forward_range(pfet, nfet):
    assert nfet.axes[0][0] == pytest.approx(-0.3) and nfet.axes[0][-1] == pytest.approx(0.3)
    assert pfet.axes[0][0] == pytest.approx(-0.3) and pfet.axes[0][-1] == pytest.approx(0.9)
    for table in (pfet, nfet):
        assert table.axes[2][-1] >= 1.98 and table.axes[1][-1] >= 1.98


def test_grid_point_returns_the_stored_value_scaled_by_width(nfet):
    stored = grid_value(nfet, "id", 1.0, 0.6, 0.5, -0.1)
    found = nfet.at(1.0, 12.0, 0.6, 0.5, -0.1, fingers=3)
    assert found["id"] == pytest.approx(3 * 1.2 * stored, rel=1e-5)


def test_pfet_is_queried_with_its_own_signs(pfet):
    stored = grid_value(pfet, "gm", 0.25, 0.9, 0.9, 0.2)
    # forward bias of a pfet source junction puts the bulk below the source
    found = pfet.at(0.25, tables.W_REF, -0.9, -0.9, -0.2)
    assert found["gm"] == pytest.approx(stored, rel=1e-5)
    assert pfet.at(0.25, tables.W_REF, -0.9, -0.9, -0.2)["id"] > pfet.at(0.25, tables.W_REF, -0.9, -0.9, 0.2)["id"]


@pytest.mark.parametrize(
    "kind, inside, outside",
    [
        ("nfet", (0.6, 2.0, 0.0), (0.6, 2.001, 0.0)),
        ("nfet", (2.0, 0.6, 0.0), (2.001, 0.6, 0.0)),
        ("nfet", (0.6, 0.05, 0.0), (0.6, 0.049, 0.0)),
        ("nfet", (0.0, 0.6, 0.0), (-0.001, 0.6, 0.0)),
        ("nfet", (0.6, 0.6, 0.3), (0.6, 0.6, 0.301)),
        ("nfet", (0.6, 0.6, -0.3), (0.6, 0.6, -0.301)),
        ("pfet", (-0.9, -0.9, -0.9), (-0.9, -0.9, -0.901)),
        ("pfet", (-0.9, -0.9, 0.3), (-0.9, -0.9, 0.301)),
        ("pfet", (-2.0, -0.9, 0.0), (-2.001, -0.9, 0.0)),
    ],
)
def test_just_past_each_table_edge(pfet, nfet, kind, inside, outside):
    table = pfet if kind == "pfet" else nfet
    table.at(1.0, 10.0, *inside)
    with pytest.raises(tables.TableError, match="outside the table"):
        table.at(1.0, 10.0, *outside)


def test_length_off_the_list_fails(nfet):
    with pytest.raises(tables.TableError, match="not in the nfet table"):
        nfet.at(1.1, 10.0, 0.6, 0.6, 0.0)


@pytest.mark.parametrize("inside, outside", [(7.0, 6.99), (15.0, 15.01)])
def test_just_past_each_width_edge(nfet, inside, outside):
    nfet.at(1.0, inside, 0.6, 0.6, 0.0)
    with pytest.raises(tables.TableError, match="finger width"):
        nfet.at(1.0, outside, 0.6, 0.6, 0.0)


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_finger_count_must_be_whole(nfet, fingers):
    with pytest.raises(tables.TableError, match="fingers"):
        nfet.at(1.0, 10.0, 0.6, 0.6, 0.0, fingers=fingers)


def finger_currents(kind, cases, tmp_path, name):
    """Drain current of one finger per (w, |VGS|) case at |VDS| = 0.9 V and L = 1 um, from ngspice."""
    spec = tables.KINDS[kind]
    lines = [f"{kind} {name}", f'.lib "{spice.kit_library()}" tt', ".temp 27", f"vd d 0 {spec.sign * 0.9}"]
    for index, (w, vgs) in enumerate(cases):
        junction = f"ad={w * 0.29:g} as={w * 0.29:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}"
        lines += [
            f"vg{index} g{index} 0 {spec.sign * vgs}",
            f"vsense{index} d d{index} 0",
            f"x{index} d{index} g{index} 0 0 {spec.model} w={w:g} l=1 {junction}",
        ]
    lines += [".control", "op"]
    lines += [f'echo "current{index} = $&i(vsense{index})"' for index in range(len(cases))]
    lines += [".endc", ".end", ""]
    text = spice.run("\n".join(lines), tmp_path, name)
    found = []
    for index in range(len(cases)):
        values = [line.split("=")[1] for line in text.splitlines() if line.startswith(f"current{index} =")]
        assert len(values) == 1, text
        found.append(abs(float(values[0])))
    return found


def test_narrow_pfet_fingers_leave_the_scaling(tt_tables, tmp_path):
    kind = "pfet"
    table = tables.load(kind, "tt", 27, tt_tables)
    sign = tables.KINDS[kind].sign
    cases = [(1.0, 0.5), (2.0, 0.5)]
    errors = []
    for (w, vgs), simulated in zip(cases, finger_currents(kind, cases, tmp_path, "narrow")):
        scaled = table.at(1.0, tables.W_REF, sign * vgs, sign * 0.9, 0.0)["id"] * w / tables.W_REF
        errors.append(scaled / simulated - 1)
    print(", ".join(f"{w:g} um {error:+.1%}" for (w, _), error in zip(cases, errors)))
    assert min(errors) < -0.5


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_width_scaling_at_the_band_edges(tt_tables, tmp_path, kind):
    table = tables.load(kind, "tt", 27, tt_tables)
    sign = tables.KINDS[kind].sign
    cases = [(w, vgs) for w in tables.W_BAND for vgs in (0.5, 0.9)]
    for (w, vgs), simulated in zip(cases, finger_currents(kind, cases, tmp_path, "widths")):
        predicted = table.at(1.0, w, sign * vgs, sign * 0.9, 0.0)["id"]
        assert predicted == pytest.approx(simulated, rel=0.10), (w, vgs)


def operating_current(kind, vgs, tmp_path, name):
    """Current into the drain of one 10/0.25 device from an ngspice operating point."""
    model = tables.KINDS[kind].model
    deck = "\n".join(
        [
            f"{kind} operating point",
            f'.lib "{spice.kit_library()}" tt',
            ".temp 27",
            f"vg g 0 {vgs}",
            f"vd d 0 {tables.KINDS[kind].sign * 0.9}",
            "vsense d dd 0",
            f"x1 dd g 0 0 {model} w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58",
            ".control",
            "op",
            'echo "current = $&i(vsense)"',
            ".endc",
            ".end",
            "",
        ]
    )
    text = spice.run(deck, tmp_path / name, name)
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith("current =")]
    assert len(values) == 1, text
    return float(values[0])


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_gm_against_two_operating_points(tt_tables, tmp_path, kind):
    table = tables.load(kind, "tt", 27, tt_tables)
    sign = tables.KINDS[kind].sign
    step = 0.005
    low = operating_current(kind, sign * (0.9 - step), tmp_path, "low")
    high = operating_current(kind, sign * (0.9 + step), tmp_path, "high")

    # a larger gate drive draws more current in the device's own sense
    difference = (sign * high - sign * low) / (2 * step)
    found = table.at(0.25, tables.W_REF, sign * 0.9, sign * 0.9, 0.0)
    assert found["gm"] == pytest.approx(difference, rel=0.02)
    assert found["id"] == pytest.approx(sign * (low + high) / 2, rel=0.02)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.load("nfet", "tt", 27, tmp_path)


def test_garbled_table_fails(tmp_path):
    tables.path_of(tmp_path, "nfet", "tt", 27).write_bytes(b"\x93NUMPY garbage" * 40)
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.load("nfet", "tt", 27, tmp_path)


def test_table_under_another_name_fails(tt_tables, tmp_path):
    target = tables.path_of(tmp_path, "pfet", "ss", 27)
    target.write_bytes(tables.path_of(tt_tables, "pfet", "tt", 27).read_bytes())
    with pytest.raises(tables.TableError, match="holds pfet at tt"):
        tables.load("pfet", "ss", 27, tmp_path)

def test_plain_array_under_a_table_name_fails(tmp_path):
    with open(tables.path_of(tmp_path, "nfet", "tt", 27), "wb") as handle:
        np.save(handle, np.zeros(3))
    with pytest.raises(tables.TableError, match="not an npz archive"):
        tables.load("nfet", "tt", 27, tmp_path)


def test_table_missing_a_quantity_fails(tt_tables, tmp_path):
    with np.load(tables.path_of(tt_tables, "nfet", "tt", 27)) as data:
        arrays = {name: data[name] for name in data.files if name != "gmb"}
    np.savez(tables.path_of(tmp_path, "nfet", "tt", 27), **arrays)
    with pytest.raises(tables.TableError, match="no gmb"):
        tables.load("nfet", "tt", 27, tmp_path)


def test_table_of_wrong_shape_fails(tt_tables, tmp_path):
    with np.load(tables.path_of(tt_tables, "nfet", "tt", 27)) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["gds"] = arrays["gds"][:, :-1]
    np.savez(tables.path_of(tmp_path, "nfet", "tt", 27), **arrays)
    with pytest.raises(tables.TableError, match="shape"):
        tables.load("nfet", "tt", 27, tmp_path)


def test_failed_run_leaves_no_tables(monkeypatch, tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "earlier.npz").write_text("kept")
    calls = []

    def failing(kind, corner, temp, run_folder, lengths, kit):
        calls.append(kind)
        raise spice.SpiceError("ngspice failed: singular matrix")

    monkeypatch.setattr(tables, "run", failing)
    with pytest.raises(spice.SpiceError):
        tables.build(folder, corners=("tt",), temps=(27,), lengths=(1.0,), log=lambda line: None)
    assert calls
    assert [path.name for path in tmp_path.iterdir()] == ["tables"]
    assert [path.name for path in folder.iterdir()] == ["earlier.npz"]


def test_unknown_kit_and_missing_pdk_fail_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setattr(tables, "run", lambda *args: pytest.fail("a run started"))
    with pytest.raises(spice.SpiceError, match="unknown kit nokit"):
        tables.build(tmp_path / "tables", kit="nokit", log=lambda line: None)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        tables.build(tmp_path / "tables", log=lambda line: None)
    assert list(tmp_path.iterdir()) == []


def test_command_line_errors_are_clear(monkeypatch, tmp_path, capsys):
    assert cli.main(["--kit", "nokit", "tables", "--folder", str(tmp_path / "tables")]) == 2
    assert "unknown kit nokit" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["tables", "--folder", str(tmp_path / "tables")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert cli.main(["tables", "--corner", "fs", "--folder", str(tmp_path / "tables")]) == 2
    assert "unknown corner fs" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_every_quantity_is_stored(pfet):
    assert set(tables.QUANTITIES) <= set(pfet.values)
    assert pfet.kind == "pfet" and tables.KINDS["pfet"].model == netlist.PFET
