import math
import subprocess
import sys

import pytest

from blubuffersizer import ROOT, bdfvf, cli, design, gate, netlist
from blubuffersizer.layout import cells


def tree(folder):
    """Every file under folder with its bytes, to show that a failed command wrote nothing."""
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def sizing_text(replace=None):
    text = design.DEFAULT.read_text()
    for old, new in (replace or {}).items():
        assert old in text, old
        text = text.replace(old, new, 1)
    return text


def gate_point(current, headroom):
    return {"current_ua": current, "g_v": 0.3, "headroom_mv": headroom, "drain_mv": 1.0, "error_mv": 1.0, "sigma_mv": 1.0}


# gate verdict and exit code


@pytest.mark.parametrize("headroom, code, verdict", [(50.01, 0, "GATE PASS"), (49.99, 1, "GATE FAIL")])
def test_gate_exit_code_follows_its_verdict(monkeypatch, capsys, headroom, code, verdict):
    results = {"ss_cold": [gate_point(0.1, 100.0), gate_point(11.0, headroom)]}
    monkeypatch.setattr(gate, "run", lambda *args, **kwargs: results)
    assert cli.main(["gate"]) == code
    assert capsys.readouterr().out.splitlines()[-1] == verdict


def test_gate_reads_the_design_after_the_command(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(gate, "run", lambda path, **kwargs: seen.append(path) or {"ss_cold": [gate_point(1.0, 99.0)]})
    assert cli.main(["gate", "--design", str(tmp_path / "x.toml")]) == 0
    assert cli.main(["--design", str(tmp_path / "y.toml"), "gate"]) == 0
    assert cli.main(["gate"]) == 0
    assert seen == [tmp_path / "x.toml", tmp_path / "y.toml", design.CORE]


# size: outputs, design, Ib


def stub_sizing(scheme):
    devices, load = bdfvf.core_devices()
    return {"scheme": scheme, "devices": devices, "caps": {}, "load": load, "iref": {"w": 0.35, "l": 10.0}, "notes": {}}


@pytest.fixture
def outputs(monkeypatch, tmp_path):
    paths = {scheme: tmp_path / "designs" / f"{scheme}.toml" for scheme in bdfvf.SIZERS}
    monkeypatch.setattr(bdfvf, "OUTPUTS", paths)
    return paths


@pytest.mark.parametrize("scheme", sorted(bdfvf.SIZERS))
def test_each_scheme_writes_its_own_default(monkeypatch, outputs, scheme):
    monkeypatch.setattr(bdfvf, "size", lambda name, **options: stub_sizing(name))
    assert cli.main(["size", "--scheme", scheme]) == 0
    assert sorted(path.name for path in outputs[scheme].parent.iterdir()) == [f"{scheme}.toml"]
    assert design.load(outputs[scheme])["scheme"] == scheme


def test_no_scheme_writes_the_block_unless_asked():
    assert design.DEFAULT not in bdfvf.OUTPUTS.values()
    assert len(set(bdfvf.OUTPUTS.values())) == len(bdfvf.SIZERS)


def test_size_honours_the_design(monkeypatch, outputs, tmp_path):
    seen = []
    monkeypatch.setattr(bdfvf, "size", lambda name, core, **options: seen.append(core) or stub_sizing(name))
    assert cli.main(["--design", str(tmp_path / "core.toml"), "size", "--scheme", "b"]) == 0
    assert cli.main(["size", "--scheme", "b"]) == 0
    assert seen == [tmp_path / "core.toml", design.CORE]


def test_size_from_a_missing_design_fails(outputs, tmp_path, capsys):
    assert cli.main(["--design", str(tmp_path / "nosuch.toml"), "size", "--scheme", "b"]) == 2
    assert "nosuch.toml" in capsys.readouterr().err
    assert not outputs["b"].parent.exists()


def test_size_from_a_core_without_mn5_fails(tmp_path):
    path = tmp_path / "core.toml"
    path.write_text(design.CORE.read_text().replace("[devices.mn5]", "[devices.mn9]"))
    with pytest.raises(bdfvf.SizingError, match="the core lacks mn5"):
        bdfvf.core_devices(path)


@pytest.mark.parametrize("value", ["0", "-1", "inf", "nan", "0.001", "100"])
def test_size_refuses_an_ib_out_of_range(outputs, capsys, value):
    assert cli.main(["size", "--scheme", "b", "--ib", value]) == 2
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert error.startswith("blubuffersizer: Ib of ")
    assert "is outside 0.375 uA to 18 uA" in error
    assert not outputs["b"].parent.exists()


@pytest.mark.parametrize("ib", [0.0, -1e-6, math.inf, -math.inf, math.nan, "1e-6", True, None])
def test_ib_that_is_not_a_current_fails(ib):
    with pytest.raises(bdfvf.SizingError, match="Ib of"):
        bdfvf.check_ib(ib, 18e-6, 7.2, 0.15)


def test_ib_just_past_each_end_of_its_range():
    low, high = bdfvf.ib_range(18e-6, 7.2, 0.15)
    assert (low, high) == pytest.approx((0.375e-6, 18e-6))
    for inside in (low * 1.001, high * 0.999):
        bdfvf.check_ib(inside, 18e-6, 7.2, 0.15)
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(bdfvf.SizingError, match="is outside"):
            bdfvf.check_ib(outside, 18e-6, 7.2, 0.15)


# netlist and layout write nothing on an error


@pytest.fixture
def written(tmp_path):
    folder = tmp_path / "out"
    assert cli.main(["netlist", "--folder", str(folder)]) == 0
    assert cli.main(["layout", "--folder", str(folder)]) == 0
    return folder


@pytest.mark.parametrize("device", ["mn4", "mp3", "mp1c", "mnr5"])
@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_a_design_without_a_device_writes_nothing(written, tmp_path, capsys, device, command):
    path = tmp_path / "lacking.toml"
    path.write_text(sizing_text({f"[devices.{device}]": "[devices.nosuch]"}))
    before = tree(written)
    assert cli.main(["--design", str(path), command, "--folder", str(written)]) == 2
    error = capsys.readouterr().err
    assert f"needs device {device}" in error and "Traceback" not in error
    assert tree(written) == before


def test_layout_of_an_unknown_cell_writes_nothing(written, capsys):
    before = tree(written)
    assert cli.main(["layout", "bdfvf_pair", "nosuch", "--folder", str(written)]) == 2
    assert "no cell nosuch" in capsys.readouterr().err
    assert tree(written) == before


def test_layout_of_one_cell_writes_only_that_cell(tmp_path):
    folder = tmp_path / "gds"
    assert cli.main(["layout", "bdfvf_mirror", "--folder", str(folder)]) == 0
    assert [path.name for path in folder.iterdir()] == ["bdfvf_mirror.gds"]


# design loader


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("[devices.mp3]\nw = 2", "[devices.mp3]\nw = nan", "device mp3 has w = nan"),
        ("[devices.mp3]\nw = 2", "[devices.mp3]\nw = inf", "device mp3 has w = inf"),
        ("[devices.mp3]\nw = 2", "[devices.mp3]\nw = true", "device mp3 has w = True, not a number"),
        ("[devices.mp3]\nw = 2", '[devices.mp3]\nw = "2"', "device mp3 has w = '2', not a number"),
        ("l = 0.6\nfingers = 12", "l = 0.6\nfingers = 6.7", "device mp3 has fingers = 6.7"),
        ("l = 0.6\nfingers = 12", "l = 0.6\nfingers = 0", "device mp3 has fingers = 0"),
        ("l = 0.6\nfingers = 12", "l = 0.6", "device mp3 has no fingers"),
        ("[load]\nw = 14", "[load]\nw = 0", r"\[load\] has w = 0"),
        ("units = 25", "units = 0", r"\[load\] has units = 0"),
        ("[iref]\nw = 0.35", "[iref]\nw = -0.35", r"\[iref\] has w = -0.35"),
        ("segments = 4", "segments = 2.5", r"\[iref\] has segments = 2.5"),
        ("[load]", "[nolload]", r"\[load\] is missing"),
        ("[load]", "[load", "Expected ']'"),
    ],
)
def test_design_loader_refuses(tmp_path, old, new, message):
    path = tmp_path / "bad.toml"
    path.write_text(sizing_text({old: new}))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)


def test_design_without_devices_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("[devices]\n[load]\nw = 1\nl = 1\nunits = 1\n[iref]\nw = 1\nl = 1\n")
    with pytest.raises(design.DesignError, match=r"\[devices\] is empty"):
        design.load(path)


def test_toml_syntax_error_fails_the_command(tmp_path, capsys):
    path = tmp_path / "bad.toml"
    path.write_text("[devices.mp1\nw = 1\n")
    assert cli.main(["--design", str(path), "netlist", "--folder", str(tmp_path / "out")]) == 2
    assert "bad.toml" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# output paths


@pytest.mark.parametrize(
    "argv",
    [
        ["size", "--out", "{file}/x.toml"],
        ["netlist", "--folder", "{file}/cells"],
        ["layout", "--folder", "{file}"],
        ["fit", "--chart", "{file}/x.png"],
        ["gate", "--folder", "{file}/gate"],
        ["plots", "--out", "{file}/doc"],
        ["tables", "--folder", "{file}"],
        ["size", "--out", "{folder}"],
    ],
)
def test_an_output_that_cannot_be_written_fails_before_any_work(monkeypatch, tmp_path, capsys, argv):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder is wanted")
    work = lambda *args, **kwargs: pytest.fail("work started")
    for module, name in ((bdfvf, "size"), (netlist, "write_all"), (cells, "write_all"), (gate, "run")):
        monkeypatch.setattr(module, name, work)
    from blubuffersizer import level1, plots, tables

    monkeypatch.setattr(level1, "fit_all", work)
    monkeypatch.setattr(plots, "build", work)
    monkeypatch.setattr(tables, "build", work)
    argv = [word.format(file=blocker, folder=tmp_path) for word in argv]
    assert cli.main(argv) == 2
    assert capsys.readouterr().err.startswith("blubuffersizer: cannot ")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocker"]


# options and help


@pytest.mark.parametrize("argv", [["--design", "x.toml", "ringcheck", "a", "b"], ["--kit", "sky130A", "netlist"], ["plots", "--design", "x.toml"]])
def test_an_option_that_a_command_does_not_read_is_refused(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert "takes no --" in error or "unrecognized arguments: --design" in error


def test_kit_after_the_command(capsys):
    assert cli.main(["size", "--kit", "nokit", "--out", "/nonexistent/x.toml"]) == 2


@pytest.mark.parametrize("command", ["size", "netlist", "layout", "ringcheck", "gate", "tables", "fit", "check", "plots"])
def test_every_command_has_a_description(command):
    text = subprocess.run(
        [sys.executable, "-m", "blubuffersizer", command, "--help"], capture_output=True, text=True, cwd=ROOT
    ).stdout
    description = text.split("\n\n")[1]
    assert description[0].isupper() and description.rstrip().endswith(".")
    assert "(default None)" not in text


def test_help_shows_defaults_and_the_cells():
    text = subprocess.run(
        [sys.executable, "-m", "blubuffersizer", "layout", "--help"], capture_output=True, text=True, cwd=ROOT
    ).stdout
    for name in cells.BUILDERS:
        assert name in text
    assert "(default build/gds)" in text and "(default designs/bdfvf.toml)" in text
    text = subprocess.run(
        [sys.executable, "-m", "blubuffersizer", "check", "--help"], capture_output=True, text=True, cwd=ROOT
    ).stdout
    assert "(default designs/core.toml)" in text and "(default build/tables)" in text
