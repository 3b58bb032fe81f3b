import math

import pytest

from blubuffersizer import agreement, cli, tables


def row(simulated, predicted, device="mp1", figure="gm"):
    return agreement.Row("core", device, figure, -0.6, -0.1, 0.0, simulated, predicted)


def test_error_by_hand():
    assert row(2.0e-6, 2.3e-6).error == pytest.approx(0.15)
    assert row(-2.0e-6, -1.7e-6).error == pytest.approx(0.15)
    assert row(0.0, 1e-9).error == math.inf


@pytest.mark.parametrize("predicted, verdict", [(1.1999, True), (0.8001, True), (1.2001, False), (0.7999, False)])
def test_just_inside_and_past_the_tolerance(predicted, verdict):
    assert agreement.passes(row(1.0, predicted)) is verdict


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_same_in_both_orders(order):
    rows = [row(1.0, 1.05, "mn4", "id"), row(1.0, 0.85, "mp2", "gmb")][::order]
    chosen = agreement.worst(rows)
    assert (chosen.device, chosen.figure) == ("mp2", "gmb")


def test_report_fails_on_one_figure_past_the_tolerance():
    text, verdict = agreement.report([row(1.0, 1.05), row(1.0, 1.2001, "mn5", "id")])
    assert not verdict
    assert text.splitlines()[-1].startswith("AGREEMENT FAIL: 1 of 2 figures outside 20%, worst mn5 id")
    text, verdict = agreement.report([row(1.0, 1.05), row(1.0, 1.1999, "mn5", "id")])
    assert verdict and text.splitlines()[-1].startswith("AGREEMENT PASS")


def test_row_off_the_table_fails():
    off = row(1.0, math.nan, "dtmos", "ib")
    assert off.error == math.inf and not agreement.passes(off)
    text, verdict = agreement.report([row(1.0, 1.05), off])
    assert not verdict
    assert "off table" in text
    assert text.splitlines()[-1] == "AGREEMENT FAIL: 1 of 2 figures outside 20%, worst dtmos ib (core) off the table"


class Outside:
    def at(self, *args):
        raise tables.RangeError("VBS = -0.6 V (pfet sense) is outside the table, -0.3 V to 1.1 V")


class Unknown:
    def at(self, *args):
        raise tables.TableError("L = 0.17 um is not in the pfet table")


def test_point_off_the_table_predicts_nothing():
    found = agreement.predict(Outside(), 0.2, 10.0, -0.6, -1.6, -0.6)
    assert set(found) == set(tables.QUANTITIES) and all(math.isnan(value) for value in found.values())
    with pytest.raises(tables.TableError, match="not in the pfet table"):
        agreement.predict(Unknown(), 0.17, 10.0, -0.6, -1.6, -0.6)


def test_empty_comparison_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.worst([])


def test_core_and_bulk_driven_mp1_agree_with_ngspice(tt_tables, tmp_path):
    rows = agreement.run(folder=tmp_path, table_folder=tt_tables)
    text, verdict = agreement.report(rows)
    assert verdict, text
    devices = {item.device for item in rows if item.case == "core"}
    assert devices == {"mp1", "mp1c", "mp2", "mp2c", "mn4", "mn4c", "mn5", "mn5c"}
    bulk = sorted({item.vbs for item in rows if item.case.startswith("bulk")})
    assert bulk == list(agreement.BULK_STEPS)

    # forward bias of MP1 lowers its threshold, so the current rises
    current = {item.vbs: item.simulated for item in rows if item.case.startswith("bulk") and item.figure == "id"}
    assert current[-0.2] > current[-0.1] > current[0.1] > current[0.2]

    # the DTMOS finger's source junction is forward biased by more than half a volt
    dtmos = {(item.device, item.figure): item for item in rows if item.case == "dtmos"}
    expected = [("dtmos", figure) for figure in ("id", "gm", "gmb", "ib")] + [("q0.68", "isub"), ("q3.4", "isub")]
    assert sorted(dtmos) == sorted(expected)
    point = dtmos[("dtmos", "id")]
    assert point.vbs == pytest.approx(point.vgs) and point.vbs < -0.5
    assert point.simulated == pytest.approx(agreement.DTMOS_CURRENT, rel=0.1)
    assert 0 < dtmos[("dtmos", "ib")].simulated < 0.1 * point.simulated
    assert dtmos[("q3.4", "isub")].simulated > dtmos[("q0.68", "isub")].simulated > 0
    assert "dtmos        dtmos" in text and "isub" in text


def test_check_command_without_tables_fails(tmp_path, capsys):
    assert cli.main(["check", "--folder", str(tmp_path / "none"), "--run-folder", str(tmp_path / "run")]) == 2
    captured = capsys.readouterr()
    assert "missing" in captured.err and captured.out == ""


def test_check_command_with_a_garbled_table_fails(tt_tables, tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for kind in tables.KINDS:
        target = tables.path_of(folder, kind, "tt", 27)
        target.write_bytes(tables.path_of(tt_tables, kind, "tt", 27).read_bytes()[:5000])
    assert cli.main(["check", "--folder", str(folder), "--run-folder", str(tmp_path / "run")]) == 2
    captured = capsys.readouterr()
    assert "unreadable" in captured.err and captured.out == ""


def test_check_command_without_the_substrate_table_fails(tt_tables, tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for kind in tables.KINDS:
        tables.path_of(folder, kind, "tt", 27).symlink_to(tables.path_of(tt_tables, kind, "tt", 27))
    assert cli.main(["check", "--folder", str(folder), "--run-folder", str(tmp_path / "run")]) == 2
    captured = capsys.readouterr()
    assert "substrate_tt_27.npz: substrate table is missing" in captured.err and captured.out == ""
    assert not (tmp_path / "run").exists()


def test_check_command_without_ngspice_fails(tt_tables, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["check", "--folder", str(tt_tables), "--run-folder", str(tmp_path / "run")]) == 2
    captured = capsys.readouterr()
    assert "ngspice is not on PATH" in captured.err and captured.out == ""
