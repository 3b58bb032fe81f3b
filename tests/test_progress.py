import re
import threading

import pytest

from blubuffersizer import agreement, bdfvf, cli, gate, plots, scheme_d, spice
from blubuffersizer.scheme_d import Condition, Finger

LINE = re.compile(r"\[(\d+)/(\d+)\] (\S+) +\d+\.\d s")


def counted(lines, total):
    """Names of the runs in counted lines, which must count from [1/total] up."""
    found = [LINE.fullmatch(line) for line in lines]
    assert all(found), lines
    assert [(int(match[1]), int(match[2])) for match in found] == [(done, total) for done in range(1, len(lines) + 1)]
    return [match[3] for match in found]


def point(current):
    return {"current_ua": current, "g_v": 0.3, "headroom_mv": 100.0, "drain_mv": 1.0, "error_mv": 1.0, "sigma_mv": 1.0}


# gate


CONDITIONS = (*gate.CONDITIONS, gate.Condition("tt_room", "tt", 27, 1.3))


@pytest.fixture
def gate_runs(monkeypatch):
    failing = []

    def run_condition(sizing, sizing_path, condition, *args):
        if condition.name in failing:
            raise gate.GateError(f"{condition.name}: no convergence")
        return [point(1.0)]

    monkeypatch.setattr(gate, "run_condition", run_condition)
    monkeypatch.setattr(gate, "matching_constants", lambda **_: {})
    return failing


def test_gate_counts_every_condition(gate_runs, tmp_path):
    lines = []
    results = gate.run(folder=tmp_path, conditions=CONDITIONS, log=lines.append)
    assert sorted(counted(lines, 3)) == sorted(condition.name for condition in CONDITIONS)
    assert list(results) == [condition.name for condition in CONDITIONS]


def test_failed_gate_condition_raises_without_its_line(gate_runs, tmp_path):
    gate_runs.append("ff_hot")
    lines = []
    with pytest.raises(gate.GateError, match="ff_hot"):
        gate.run(folder=tmp_path, conditions=CONDITIONS, log=lines.append)
    assert "ff_hot" not in counted(lines, 3)


def test_gate_command_prints_progress_before_its_report(gate_runs, tmp_path, capsys):
    assert cli.main(["gate", "--folder", str(tmp_path / "gate")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sorted(counted(lines[:2], 2)) == ["ff_hot", "ss_cold"]
    assert lines[2] == "ss_cold" and lines[-1] == "GATE PASS"


def test_mismatch_run_is_counted(monkeypatch, tmp_path):
    text = "\n".join(f"sample {sample} error_mv = 0.5" for sample in (1, 2, 3))
    monkeypatch.setattr(spice, "run", lambda *args: text)
    lines = []
    assert gate.monte_carlo(samples=3, folder=tmp_path, log=lines.append) == [0.5, 0.5, 0.5]
    assert counted(lines, 1) == ["mc_ss_cold"]

    lines.clear()
    monkeypatch.setattr(spice, "run", lambda *args: text.rsplit("\n", 1)[0])
    with pytest.raises(gate.GateError, match="2 of 3"):
        gate.monte_carlo(samples=3, folder=tmp_path, log=lines.append)
    assert lines == []


# check


@pytest.fixture
def agreement_runs(monkeypatch):
    failing = []

    def bulk_rows(*args):
        if "bulk" in failing:
            raise agreement.AgreementError("bulk: no operating point")
        return []

    monkeypatch.setattr(agreement.tables, "load", lambda *args: None)
    monkeypatch.setattr(agreement.substrate, "load", lambda *args: None)
    monkeypatch.setattr(agreement, "simulate_core", lambda *args: {})
    monkeypatch.setattr(agreement, "core_rows", lambda *args: [])
    monkeypatch.setattr(agreement, "bulk_rows", bulk_rows)
    return failing


def test_check_counts_the_core_and_bulk_runs(agreement_runs, tmp_path):
    lines = []
    agreement.run(folder=tmp_path, log=lines.append)
    assert counted(lines, 2) == ["core", "bulk"]


def test_failed_bulk_run_raises_without_its_line(agreement_runs, tmp_path):
    agreement_runs.append("bulk")
    lines = []
    with pytest.raises(agreement.AgreementError, match="bulk"):
        agreement.run(folder=tmp_path, log=lines.append)
    assert counted(lines, 2) == ["core"]


# size


@pytest.fixture
def probes(monkeypatch):
    answer = {"text": "-i(vtop) = 2.5e-06\n-i(vsink) = 1e-07\n"}

    def run(deck, folder, name="run"):
        if isinstance(answer["text"], Exception):
            raise answer["text"]
        return answer["text"]

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(bdfvf, "push_ratio", lambda *args, **kwargs: 0.8)
    monkeypatch.setattr(bdfvf.tables, "load", lambda *args: None)
    monkeypatch.setattr(bdfvf, "gate_voltage", lambda *args, **kwargs: 0.5)
    return answer


@pytest.mark.parametrize("scheme, names", [("a", ["resistor"]), ("b", ["reference"]), ("c", [])])
def test_sizing_counts_its_probes(probes, scheme, names):
    lines = []
    bdfvf.size(scheme, log=lines.append)
    assert counted(lines, len(names)) == names


@pytest.mark.parametrize("scheme", ["a", "b"])
@pytest.mark.parametrize("problem", ["-i(vtop) = -1\n-i(vsink) = -1\n", spice.SpiceError("ngspice exited 1")])
def test_failed_probe_raises_without_its_line(probes, scheme, problem):
    probes["text"] = problem
    lines = []
    with pytest.raises((bdfvf.SizingError, spice.SpiceError)):
        bdfvf.size(scheme, log=lines.append)
    assert lines == []


def test_size_command_prints_progress_before_its_summary(probes, tmp_path, capsys):
    out = tmp_path / "b.toml"
    assert cli.main(["size", "--scheme", "b", "--out", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert counted(lines[:1], 1) == ["reference"]
    assert lines[1].startswith("scheme b:") and lines[-1] == f"wrote {out}"
    assert "[1/1]" not in out.read_text()


@pytest.fixture
def scheme_d_runs(monkeypatch):
    currents = tuple(step * 0.02e-6 for step in range(1, 201))
    finger = Finger(
        currents,
        tuple(0.85 * current for current in currents),
        currents,
        tuple(current / 0.04 for current in currents),
        tuple(2e-15 for _ in currents),
    )
    calls = []
    lock = threading.Lock()
    failing = []

    def probe(condition, *args):
        with lock:
            calls.append(scheme_d.run_name("reference", condition))
        scale = {-40.0: 1.1, 27.0: 1.0, 125.0: 0.9}[condition.temp]
        return {"unit": 0.06e-6 * scale, "supply": 0.6e-6 * scale, "copy": 0.04}

    def finger_probe(condition, *args):
        name = scheme_d.run_name("finger", condition)
        with lock:
            calls.append(name)
        if name in failing:
            raise bdfvf.SizingError(f"{name}: 12 sweep points, 200 expected")
        return finger

    monkeypatch.setattr(scheme_d, "probe", probe)
    monkeypatch.setattr(scheme_d, "finger_probe", finger_probe)
    return calls, failing


def test_scheme_d_probes_count_both_runs_at_every_condition(scheme_d_runs, tmp_path):
    calls, _ = scheme_d_runs
    conditions = [Condition(corner, 27.0, vdd) for corner in ("ss", "ff") for vdd in (1.62, 1.98)]
    lines = []
    found = scheme_d.probes(conditions, 6, {}, (1.0, 0.6), 0.12, tmp_path, log=lines.append)
    assert sorted(counted(lines, 8)) == sorted(calls)
    assert list(found) == conditions


def test_scheme_d_sizing_counts_every_probe(scheme_d_runs):
    calls, _ = scheme_d_runs
    lines = []
    bdfvf.size("d", log=lines.append)
    assert len(calls) > 2
    assert sorted(counted(lines, len(calls))) == sorted(calls)


def test_failed_finger_probe_raises_without_its_line(scheme_d_runs, tmp_path):
    _, failing = scheme_d_runs
    failing.append("finger_ss_125_1.8")
    conditions = [Condition(corner, temp, 1.8) for corner in ("ss", "ff") for temp in (-40.0, 125.0)]
    lines = []
    with pytest.raises(bdfvf.SizingError, match="finger_ss_125_1.8"):
        scheme_d.probes(conditions, 6, {}, (1.0, 0.6), 0.12, tmp_path, log=lines.append)
    assert "finger_ss_125_1.8" not in counted(lines, 8)


# plots


@pytest.fixture
def plot_runs(monkeypatch, tmp_path):
    failing = []

    def run_transfer(netlist, folder, **options):
        traces = {"vin": [1.1, 1.3], "vout": [1.101, 1.3], "error_mv": [1.0, 0.0]}
        return plots.Run(netlist, 0.1, traces)

    def run_load(netlist, folder, **options):
        if netlist in failing:
            raise spice.SpiceError(f"ngspice exited 1; see {folder}/load.log")
        times = [step * 1e-6 for step in range(76)]
        traces = {"time": times, "load": [0.0] * 76, "rest": 1.3, "deviation_mv": [0.0] * 76}
        return plots.Run(netlist, 0.1, traces)

    monkeypatch.setattr(plots, "run_transfer", run_transfer)
    monkeypatch.setattr(plots, "run_load", run_load)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt bdfvf in out vdd vss\n.ends bdfvf\n")
    return extracted, failing


def test_plots_count_four_runs_before_the_summary(plot_runs, tmp_path):
    extracted, _ = plot_runs
    lines = []
    plots.build(tmp_path / "out", tmp_path / "runs", extracted=extracted, log=lines.append)
    expected = [f"{kind}_{netlist}" for kind in ("transfer", "load") for netlist in plots.NETLISTS]
    assert sorted(counted(lines[:4], 4)) == sorted(expected)
    assert len(lines) == 5 and lines[4].startswith("schematic  transfer:")


def test_failed_plot_run_raises_without_its_line(plot_runs, tmp_path):
    extracted, failing = plot_runs
    failing.append("extracted")
    lines = []
    with pytest.raises(spice.SpiceError, match="load.log"):
        plots.build(tmp_path / "out", tmp_path / "runs", extracted=extracted, log=lines.append)
    assert "load_extracted" not in counted(lines, 4)
    assert not (tmp_path / "out").exists()
