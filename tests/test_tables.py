import ast
import functools
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from blubuffersizer import ROOT, archive, cli, netlist, spice, substrate, tables, wells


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
    assert pfet.axes[0][0] == pytest.approx(-0.3) and pfet.axes[0][-1] == pytest.approx(1.1)
    for table in (pfet, nfet):
        assert table.axes[2][-1] >= 1.98 and table.axes[1][-1] >= 1.98


# lengths a DTMOS follower can use; at 1 um its source junction already passes several
# times its channel current at 27 C
FOLLOWER_LENGTHS = (0.15, 0.2, 0.25, 0.3, 0.35, 0.5, 0.6, 0.75, 1.0)
FOLLOWER_DENSITIES = (0.1e-6, 1e-6)
FORWARD_MARGIN = 0.1

# highest follower output, 0.15 V under the 1.98 V supply
TOP = 1.83


@functools.lru_cache(maxsize=1)
def built_pfet(corner, temp):
    """pfet table of the project's own build, as 'python -m blubuffersizer tables' leaves it."""
    return tables.load("pfet", corner, temp)


def dtmos_cases():
    for corner in tables.CORNERS:
        for temp in tables.TEMPS:
            for drain in ("gate", TOP):
                for l in FOLLOWER_LENGTHS:
                    marks = []
                    if (corner, temp, drain, l) == ("ff", 125, TOP, 0.15):
                        marks = pytest.mark.xfail(
                            strict=True,
                            raises=tables.RangeError,
                            reason="the finger leaks 0.1 uA/um below VSG = 0 V, where the VGS axis ends",
                        )
                    yield pytest.param(corner, temp, drain, l, marks=marks, id=f"{corner}-{temp}-{drain}-{l:g}")


@pytest.mark.parametrize("corner, temp, drain, l", list(dtmos_cases()))
def test_built_tables_hold_the_dtmos_point(corner, temp, drain, l):
    table = built_pfet(corner, temp)
    edge = float(table.axes[0][-1])

    # the drain at the gate voltage (input at vss) asks for the most forward bias
    vsd = None if drain == "gate" else drain
    for density in FOLLOWER_DENSITIES:
        vsg = table.dtmos_vsg(l, tables.W_REF, density * tables.W_REF, vsd)
        assert vsg + FORWARD_MARGIN <= edge, (density, vsg)
        found = table.at(l, tables.W_REF, -vsg, -(vsg if vsd is None else vsd), -vsg)
        assert found["id"] == pytest.approx(density * tables.W_REF, rel=1e-4)


def test_dtmos_point_past_the_table_fails(pfet):
    with pytest.raises(tables.RangeError, match="forward bulk bias"):
        pfet.dtmos_vsg(1.0, tables.W_REF, 1e-3)
    with pytest.raises(tables.RangeError, match="below VSG"):
        pfet.dtmos_vsg(0.25, tables.W_REF, 1e-12, vsd=1.8)


def test_dtmos_point_is_a_pfet_point(nfet):
    with pytest.raises(tables.TableError, match="pfet"):
        nfet.dtmos_vsg(1.0, tables.W_REF, 1e-6)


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
        ("pfet", (-0.9, -0.9, -1.1), (-0.9, -0.9, -1.101)),
        ("pfet", (-0.9, -0.9, 0.3), (-0.9, -0.9, 0.301)),
        ("pfet", (-2.0, -0.9, 0.0), (-2.001, -0.9, 0.0)),
    ],
)
def test_just_past_each_table_edge(pfet, nfet, kind, inside, outside):
    table = pfet if kind == "pfet" else nfet
    table.at(1.0, 10.0, *inside)
    with pytest.raises(tables.RangeError, match="outside the table"):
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


def staged_run(kind, corner, temp, run_folder, lengths, kit):
    (Path(run_folder) / "table.log").write_text("ngspice log\n")
    return {"kind": np.array(kind), "corner": np.array(corner), "temp": np.array(float(temp))}


def staged_well(corner, temp, folder, kit=None):
    arrays = {key: np.zeros(2) for key in wells.TABLES}
    arrays.update(v=np.array([0.0, 1.0]), corner=np.array(corner), temp=np.array(float(temp)), model=np.array(wells.MODEL))
    return arrays


def staged_substrate(corner, temp, folder, kit=None):
    arrays = {key: np.zeros(2) for key in substrate.TABLES}
    arrays.update(
        v=np.array([0.0, 1.0]), corner=np.array(corner), temp=np.array(float(temp)), models=np.array(" ".join(substrate.CELLS))
    )
    return arrays


def stage_junctions(monkeypatch):
    monkeypatch.setattr(wells, "run", staged_well)
    monkeypatch.setattr(substrate, "run", staged_substrate)


@pytest.fixture
def staged(monkeypatch):
    monkeypatch.setattr(tables, "run", staged_run)
    stage_junctions(monkeypatch)


def earlier_folder(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for name, text in (("earlier.npz", "kept"), ("nfet_tt_27.npz", "old table"), ("notes.txt", "notes")):
        (folder / name).write_text(text)
    return folder


def contents(folder):
    return {path.name: path.read_text() for path in folder.iterdir()}


def test_partial_build_keeps_other_tables_and_files(staged, tmp_path):
    folder = earlier_folder(tmp_path)
    rebuilt = tables.path_of(folder, "nfet", "tt", 27)
    kept = tables.path_of(folder, "nfet", "ss", 27)
    kept.write_bytes(b"ss table")
    past = time.time() - 3600
    for path in folder.iterdir():
        os.utime(path, (past, past))

    tables.build(folder, corners=("tt",), temps=(27,), lengths=(1.0,), log=lambda line: None)
    names = ["earlier.npz", "nfet_ss_27.npz", "nfet_tt_27.npz", "notes.txt", "pfet_tt_27.npz"]
    names += ["substrate_tt_27.npz", "wells_tt_27.npz"]
    assert sorted(path.name for path in folder.iterdir()) == names
    assert kept.read_bytes() == b"ss table"
    assert (folder / "earlier.npz").read_text() == "kept" and (folder / "notes.txt").read_text() == "notes"
    for name in ("earlier.npz", "nfet_ss_27.npz", "notes.txt"):
        assert (folder / name).stat().st_mtime == pytest.approx(past, abs=1)
    assert rebuilt.stat().st_mtime > past + 60
    assert str(tables.read_arrays(rebuilt, tables.TableError)["kind"]) == "nfet"
    assert wells.load(folder, "tt", 27).corner == "tt"
    assert substrate.load(folder, "tt", 27).corner == "tt"


def test_successful_build_removes_its_run_folders(monkeypatch, tmp_path):
    used = []

    def recording(kind, corner, temp, run_folder, lengths, kit):
        used.append(Path(run_folder))
        return staged_run(kind, corner, temp, run_folder, lengths, kit)

    monkeypatch.setattr(tables, "run", recording)
    stage_junctions(monkeypatch)
    tables.build(tmp_path / "tables", corners=("tt",), temps=(27,), lengths=(1.0,), log=lambda line: None)
    assert sorted(used) == [tmp_path / "tables-runs" / name for name in ("nfet_tt_27", "pfet_tt_27")]
    assert [path.name for path in tmp_path.iterdir()] == ["tables"]


def test_run_folder_is_chosen_and_kept_when_it_existed(monkeypatch, tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "other").mkdir()
    used = []

    def recording(kind, corner, temp, run_folder, lengths, kit):
        used.append(Path(run_folder))
        return staged_run(kind, corner, temp, run_folder, lengths, kit)

    monkeypatch.setattr(tables, "run", recording)
    stage_junctions(monkeypatch)
    tables.build(tmp_path / "tables", corners=("tt",), temps=(27,), lengths=(1.0,), log=lambda line: None, run_folder=runs)
    assert sorted(used) == [runs / "nfet_tt_27", runs / "pfet_tt_27"]
    assert [path.name for path in runs.iterdir()] == ["other"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["runs", "tables"]


def test_failed_run_leaves_the_folder_and_its_log(monkeypatch, tmp_path):
    folder = earlier_folder(tmp_path)
    before = contents(folder)
    calls = []

    def failing(kind, corner, temp, run_folder, lengths, kit):
        calls.append(kind)
        # the log as spice.run leaves it before it finds the failure
        (Path(run_folder) / "table.log").write_text("Warning: singular matrix:  check node b\n")
        raise spice.SpiceError("ngspice failed: Warning: singular matrix:  check node b")

    monkeypatch.setattr(tables, "run", failing)
    stage_junctions(monkeypatch)
    with pytest.raises(tables.TableError) as caught:
        tables.build(folder, corners=("tt",), temps=(27,), lengths=(1.0,), log=lambda line: None)
    message = str(caught.value)
    assert calls and "\n" not in message
    assert re.fullmatch(r"[np]fet_tt_27: ngspice failed: Warning: singular matrix: check node b; log in \S+", message)
    log = Path(message.rsplit("; log in ", 1)[1])
    assert log.is_file() and log.name == "table.log"
    assert contents(folder) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tables", "tables-runs"]
    assert list((tmp_path / "tables-runs").iterdir()) == [log.parent]


@pytest.mark.parametrize(
    "element, failure",
    [("m1 d d 0 0 nosuchmodel w=1u l=1u", "ngspice exited"), ("c1 a b 1p", "ngspice failed: Warning: singular matrix")],
)
def test_failed_ngspice_run_names_its_log(monkeypatch, tmp_path, element, failure):
    folder = earlier_folder(tmp_path)
    before = contents(folder)
    deck = f"failing table\nvd d 0 1\nr1 d 0 1k\n{element}\n.control\nop\n.endc\n.end\n"

    def failing(kind, corner, temp, run_folder, lengths, kit):
        if kind == "nfet":
            spice.run(deck, run_folder, "table")
        return staged_run(kind, corner, temp, run_folder, lengths, kit)

    monkeypatch.setattr(tables, "run", failing)
    stage_junctions(monkeypatch)
    with pytest.raises(tables.TableError) as caught:
        tables.build(folder, corners=("tt",), temps=(27,), lengths=(1.0,), log=lambda line: None)
    message = str(caught.value)
    log = tmp_path / "tables-runs" / "nfet_tt_27" / "table.log"
    assert message.startswith(f"nfet_tt_27: {failure}") and "\n" not in message
    assert message.count(str(log)) == 1 and log.is_file()
    assert contents(folder) == before
    assert list((tmp_path / "tables-runs").iterdir()) == [log.parent]


def test_failure_without_a_log_leaves_nothing(monkeypatch, tmp_path):
    folder = earlier_folder(tmp_path)
    before = contents(folder)

    def failing(kind, corner, temp, run_folder, lengths, kit):
        if kind == "pfet":
            raise spice.SpiceError("ngspice is not on PATH")
        return staged_run(kind, corner, temp, run_folder, lengths, kit)

    monkeypatch.setattr(tables, "run", failing)
    stage_junctions(monkeypatch)
    with pytest.raises(tables.TableError, match=r"^pfet_tt_27: ngspice is not on PATH$"):
        tables.build(folder, corners=("tt",), temps=(27,), lengths=(1.0,), log=lambda line: None)
    assert contents(folder) == before
    assert [path.name for path in tmp_path.iterdir()] == ["tables"]


def test_corner_and_temperature_given_twice_run_once(monkeypatch, tmp_path):
    used = []

    def recording(kind, corner, temp, run_folder, lengths, kit):
        used.append(kind)
        return staged_run(kind, corner, temp, run_folder, lengths, kit)

    monkeypatch.setattr(tables, "run", recording)
    stage_junctions(monkeypatch)
    tables.build(tmp_path / "tables", corners=("tt", "tt"), temps=(27, 27.0), lengths=(1.0,), log=lambda line: None)
    assert sorted(used) == ["nfet", "pfet"]


def test_job_given_twice_fails_before_any_run(tmp_path):
    work = [("nfet_tt_27", lambda *args: pytest.fail("a run started"))] * 2
    with pytest.raises(tables.TableError, match="nfet_tt_27 given more than once"):
        archive.build(tmp_path / "tables", work, tables.TableError, log=lambda line: None)
    assert list(tmp_path.iterdir()) == []


def test_run_folder_that_is_a_file_fails_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setattr(tables, "run", lambda *args: pytest.fail("a run started"))
    runs = tmp_path / "runs"
    runs.write_text("not a folder")
    with pytest.raises(tables.TableError, match="runs is not a folder"):
        tables.build(tmp_path / "tables", corners=("tt",), temps=(27,), log=lambda line: None, run_folder=runs)
    assert [path.name for path in tmp_path.iterdir()] == ["runs"]


def package_imports(module):
    """Modules of the package that a module imports anywhere in its text."""
    tree = ast.parse((ROOT / "blubuffersizer" / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            source = "." * node.level + (node.module or "")
            if source in (".", "blubuffersizer"):
                found |= {alias.name for alias in node.names}
            elif source.startswith("."):
                found.add(source[1:].split(".")[0])
            elif source.startswith("blubuffersizer."):
                found.add(source.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("blubuffersizer.")}
    return found


def test_tables_and_wells_import_without_a_circle():
    assert {"archive", "wells", "substrate"} <= package_imports("tables")
    for module in ("wells", "substrate"):
        assert "archive" in package_imports(module) and "tables" not in package_imports(module)
    assert not {"tables", "wells", "substrate"} & package_imports("archive")
    for module in ("wells", "substrate", "tables", "archive"):
        result = subprocess.run(
            [sys.executable, "-c", f"import blubuffersizer.{module}"], capture_output=True, text=True, cwd=ROOT
        )
        assert result.returncode == 0, result.stderr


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
