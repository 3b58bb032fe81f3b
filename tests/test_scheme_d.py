import math
import re

import pytest

from blubuffersizer import bdfvf, design, netlist, plots, scheme_d, spice
from blubuffersizer.scheme_d import Condition, Finger

TARGETS = scheme_d.TARGETS.read_text()


def targets(tmp_path, replace=None):
    text = TARGETS
    for old, new in (replace or {}).items():
        assert re.search(old, text, re.M), old
        text = re.sub(old, new, text, count=1, flags=re.M)
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


# named targets


def test_committed_targets_load():
    goal = scheme_d.load_targets()
    assert goal[("loop", "finger_l")] == 0.6
    assert ("ss", -40.0) in goal[("push", "conditions")]


@pytest.mark.parametrize(
    "old, new, message",
    [
        (r"^load_ua = .*$", "", r"push\.load_ua is missing"),
        (r"^load_ua = .*$", 'load_ua = "ten"', r"push\.load_ua = 'ten' is not a number"),
        (r"^load_ua = .*$", "load_ua = nan", r"push\.load_ua = nan is not a number"),
        (r"^load_ua = .*$", "load_ua = true", r"push\.load_ua = True is not a number"),
        (r"^load_ua = .*$", "load_ua = -10.0", r"push\.load_ua = -10.0 is outside its range"),
        (r"^margin = .*$", "margin = 0.99", r"push\.margin = 0.99 is outside its range"),
        (r"^floor = .*$", "floor = 1.5", r"bias\.floor = 1.5 is outside its range"),
        (r"^bodies = .*$", "bodies = 2.5", r"bias\.bodies = 2.5 is outside its range"),
        (r'^conditions = .*$', 'conditions = ["ss cold"]', r"'ss cold' is not a corner and a temperature"),
        (r'^conditions = .*$', 'conditions = ["nokit -40"]', r"'nokit -40' is not a corner"),
        (r'^conditions = .*$', "conditions = []", r"must list corners"),
        (r"^\[quiescent\]$", "[quiescent]\nspare = 1", r"unknown targets quiescent\.spare"),
        (r"^\[loop\]$", "[loop", r"Expected"),
    ],
)
def test_garbled_or_missing_target_fails(tmp_path, old, new, message):
    with pytest.raises(bdfvf.SizingError, match=message):
        scheme_d.load_targets(targets(tmp_path, {old: new}))


def test_missing_targets_file_fails(tmp_path):
    with pytest.raises(bdfvf.SizingError, match="nosuch.toml"):
        scheme_d.load_targets(tmp_path / "nosuch.toml")


# arithmetic


def test_resting_current_by_hand():
    # m rho (Ib - a I1) = 2 I1 + floor with m = 19, a m = 10.45, rho = 1,
    # Ib = 0.9 uA, floor = 0.015 uA: I1 = (17.1 - 0.015) / 12.45 uA
    assert scheme_d.resting(19, 10.45, 0.9e-6, 0.015e-6, 1.0) == pytest.approx(17.085e-6 / 12.45)


def test_finger_interpolates_between_sweep_points():
    finger = Finger((1e-6, 2e-6), (0.8e-6, 1.8e-6), (1.0e-6, 2.2e-6), (10e-6, 20e-6), (1e-15, 3e-15))
    assert finger.ratio(1.5e-6) == pytest.approx(1.3e-6 / 1.5e-6)
    assert finger.rest_ratio(2e-6) == pytest.approx(1.1)
    assert finger.pole(1.5e-6, 9) == pytest.approx(15e-6 / (2 * math.pi * 10 * 2e-15))
    for outside in (0.99e-6, 2.01e-6):
        with pytest.raises(bdfvf.SizingError, match="outside the probe"):
            finger.ratio(outside)


@pytest.mark.parametrize(
    "text",
    [
        "unit = 1e-7\nsupply = 1e-6\n",
        "supply = 1e-6\ncopy = 0.04\n",
        "unit = -1e-7\nsupply = 1e-6\ncopy = 0.04\n",
        "unit = 1e-7\nsupply = 1e-6\ncopy = nan\n",
        "",
    ],
)
def test_garbled_reference_probe_fails(text):
    with pytest.raises(bdfvf.SizingError, match="reference probe"):
        scheme_d.read_probe(text, "tt, 27 C, 1.8 V")


def synthetic(ratio=0.85, rest=1.0):
    """Probes of a made-up cell: the unit falls 10 % at 125 C and rises 10 % at -40 C."""
    currents = tuple(step * 0.02e-6 for step in range(1, 201))
    finger = Finger(
        currents,
        tuple(ratio * current for current in currents),
        tuple(rest * current for current in currents),
        tuple(current / 0.04 for current in currents),
        tuple(2e-15 for _ in currents),
    )

    def probes(conditions, *args, **kwargs):
        found = {}
        for condition in conditions:
            scale = {-40.0: 1.1, 27.0: 1.0, 125.0: 0.9}[condition.temp]
            reference = {"unit": 0.06e-6 * scale, "supply": 0.6e-6 * scale, "copy": 0.04}
            found[condition] = {"reference": reference, "finger": finger}
        return found

    return probes


def test_synthetic_sizing_by_hand(monkeypatch):
    monkeypatch.setattr(scheme_d, "probes", synthetic())
    sizing = scheme_d.size_d()
    notes = sizing["notes"]
    goal = scheme_d.load_targets()
    m, ib = notes["m"], notes["ib_ua"] * 1e-6
    need = (goal[("push", "load_ua")] + goal[("push", "core_ua")]) * 1e-6
    # the weakest push condition is at 125 C, where the unit is 0.9 of nominal
    assert m * ib * 0.9 * 0.85 / need == pytest.approx(notes["push_margin"])
    assert notes["push_margin"] >= goal[("push", "margin")]
    assert (m - 1) * ib * 0.9 * 0.85 / need < goal[("push", "margin")] * (1 + 1 / 16)
    assert sizing["devices"]["mn10"]["fingers"] == round(ib / 0.06e-6)
    assert sizing["devices"]["mp9"]["fingers"] == round(goal[("loop", "gain")] / m / goal[("bias", "copy")])
    assert sizing["devices"]["mn12"]["l"] == pytest.approx(4.0 / goal[("bias", "floor")])
    # by hand at -40 C, 1.98 V, where the unit is highest, with the copy
    # probed at 0.04 in place of the drawn 0.05
    a = sizing["devices"]["mp9"]["fingers"] * 0.04
    current = ib * 1.1
    i1 = (m * current - goal[("bias", "floor")] * 0.066e-6) / (2 + m * a)
    expected = 2 * i1 + goal[("bias", "floor")] * 0.066e-6 + current + 0.04 * i1 + 0.66e-6
    assert notes["iq_worst_ua"] == pytest.approx(expected * 1e6)
    assert sizing["where"]["iq_worst_ua"].endswith("-40 C, 1.98 V")


def predicted_worst():
    return scheme_d.size_d()["notes"]["iq_worst_ua"]


# each bound just past what the made-up probes give: ratio 0.85, rest ratio 1.1
LIMITS = {
    "least_ratio": (dict(ratio=0.85), lambda: 0.85, +1, "under the least ratio"),
    "max_ua": ({}, predicted_worst, -1, "predicted quiescent current"),
    "most_rest_ratio": (dict(rest=1.1), lambda: 1.1, -1, "over the most rest ratio"),
}


@pytest.mark.parametrize("key", sorted(LIMITS))
@pytest.mark.parametrize("past", [False, True])
def test_a_bound_just_past_the_probes(monkeypatch, tmp_path, key, past):
    probes, edge, sense, message = LIMITS[key]
    monkeypatch.setattr(scheme_d, "probes", synthetic(**probes))
    value = edge() + (sense if past else -sense) * 0.001
    path = targets(tmp_path, {rf"^{key} = .*$": f"{key} = {value:.6f}"})
    if past:
        with pytest.raises(bdfvf.SizingError, match=message):
            scheme_d.size_d(targets=path)
    else:
        scheme_d.size_d(targets=path)


def test_a_load_past_what_the_quiescent_limit_allows_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(scheme_d, "probes", synthetic())
    with pytest.raises(bdfvf.SizingError, match="predicted quiescent current"):
        scheme_d.size_d(targets=targets(tmp_path, {r"^load_ua = .*$": "load_ua = 40.0"}))


def test_targets_only_for_scheme_d():
    with pytest.raises(bdfvf.SizingError, match="scheme b takes no targets"):
        bdfvf.size("b", targets=scheme_d.TARGETS)


# against ngspice


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scheme_d")
    sizing = scheme_d.size_d(folder=folder / "probes", log=lambda line: None)
    path = folder / "d.toml"
    path.write_text(bdfvf.text(sizing, "test"))
    netlist.write_all(path, folder / "cells")
    return sizing, folder


def test_reference_moves_little_with_the_supply(sized):
    _, folder = sized
    conditions = [Condition(corner, temp, vdd) for corner in ("ss", "ff") for temp in (-40.0, 125.0) for vdd in (1.62, 1.98)]
    stage = {name: (device["w"], device["l"], device["fingers"]) for name, device in sized[0]["devices"].items() if name in ("mn4", "mn4c", "mn6", "mn6c")}
    found = scheme_d.probes(conditions, 6, stage, (1.0, 0.6), 0.12, folder / "supply", log=lambda line: None)
    for corner in ("ss", "ff"):
        for temp in (-40.0, 125.0):
            low = found[Condition(corner, temp, 1.62)]["reference"]["unit"]
            high = found[Condition(corner, temp, 1.98)]["reference"]["unit"]
            assert abs(high / low - 1) <= 0.01, (corner, temp)


def test_predicted_quiescent_current_against_the_dc_bench(sized):
    sizing, folder = sized
    lines = plots.header("dc bench of the sized block", "schematic", {"vdd": 1.8}, folder / "cells", None, None)
    lines += (plots.BENCHES / "dc.sp").read_text().splitlines()[1:]
    text = spice.run("\n".join(lines), folder / "dc", "dc")
    match = re.search(r"^iq_ua\s*=\s*([-+0-9.eE]+)", text, re.M)
    assert match, text[-500:]
    simulated = float(match.group(1))
    assert sizing["notes"]["iq_nominal_ua"] == pytest.approx(simulated, rel=0.10)


@pytest.mark.parametrize("attempt", ["d", "e", "f"])
def test_targets_of_every_attempt_load(attempt):
    goal = scheme_d.load_targets(scheme_d.TARGETS.with_name(f"{attempt}.toml"))
    assert goal[("compensation", "cd_units")] >= 1 and goal[("bias", "sink_l")] > 0


def test_synthetic_caps_follow_the_targets(monkeypatch, tmp_path):
    monkeypatch.setattr(scheme_d, "probes", synthetic())
    path = targets(tmp_path, {r"^cyo_units = .*$": "cyo_units = 7", r"^cd_units = .*$": "cd_units = 1"})
    caps = scheme_d.size_d(targets=path)["caps"]
    assert caps["cyo"]["units"] == 7 and caps["cd"]["units"] == 1


@pytest.mark.parametrize("value, fails", [(1.98, False), (1.99, True)])
def test_supply_just_past_the_specified_range(tmp_path, value, fails):
    path = targets(tmp_path, {r"^vdd = 1\.98$": f"vdd = {value}"})
    if fails:
        with pytest.raises(bdfvf.SizingError, match=r"quiescent\.vdd = 1.99 is outside"):
            scheme_d.load_targets(path)
    else:
        assert scheme_d.load_targets(path)[("quiescent", "vdd")] == value
