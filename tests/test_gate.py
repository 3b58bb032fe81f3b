import math
import statistics

import pytest

from blubuffersizer import design, gate, netlist


def point(current, **figures):
    values = {"current_ua": current, "g_v": 0.3, "headroom_mv": 100.0, "drain_mv": 1.0, "error_mv": 1.0, "sigma_mv": 1.0}
    values.update(figures)
    return values


@pytest.mark.parametrize(
    "figure, inside, outside",
    [
        ("headroom_mv", 50.01, 49.99),
        ("drain_mv", 49.99, 50.01),
        ("error_mv", 9.99, 10.01),
        ("sigma_mv", 5.99, 6.01),
    ],
)
def test_just_past_each_limit(figure, inside, outside):
    assert gate.passes(inside, figure)
    assert not gate.passes(outside, figure)


def test_nan_never_passes():
    for figure in gate.LIMITS:
        assert not gate.passes(math.nan, figure)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_same_point_in_both_orders(order):
    points = [
        point(1.0, headroom_mv=80.0, error_mv=9.0, drain_mv=3.0, sigma_mv=2.0),
        point(2.0, headroom_mv=40.0, error_mv=2.0, drain_mv=7.0, sigma_mv=5.0),
    ][::order]
    worst = gate.worst(points)
    assert worst["headroom_mv"] == (40.0, 2.0)
    assert worst["error_mv"] == (9.0, 1.0)
    assert worst["drain_mv"] == (7.0, 2.0)
    assert worst["sigma_mv"] == (5.0, 2.0)


def test_empty_sweep_fails():
    with pytest.raises(gate.GateError):
        gate.worst([])


def test_evaluate_by_hand():
    sizing = design.load()
    constants = {netlist.PFET: 5.856e-3, netlist.NFET: 3.356e-3}
    base = {
        "current": [1e-6],
        "out": [1.104],
        "in": [1.1],
        "g": [0.30],
        "y": [0.65],
        "a": [0.090],
        "b": [0.080],
        "vdsat5": [0.060],
        "vdsat5c": [0.040],
    }
    # only MN5 moves the output: 3 mV per mV
    shifted = {name: [1.104] for name in gate.CORE}
    shifted["mn5"] = [1.104 + 3 * gate.STEP_V]
    (result,) = gate.evaluate(base, shifted, sizing, constants)
    mn5 = sizing["devices"]["mn5"]
    assert result["error_mv"] == pytest.approx(4.0)
    assert result["drain_mv"] == pytest.approx(10.0)
    assert result["headroom_mv"] == pytest.approx((0.30 - 0.080 - 0.040) * 1e3)
    assert result["sigma_mv"] == pytest.approx(3 * 3.356 / math.sqrt(mn5.width * mn5.l))


def test_headroom_takes_the_larger_of_cascode_source_and_mn5_saturation():
    sizing = design.load()
    constants = {netlist.PFET: 5.856e-3, netlist.NFET: 3.356e-3}
    base = {"current": [1e-6], "out": [1.1], "in": [1.1], "g": [0.3], "y": [0.6], "a": [0.05], "b": [0.05], "vdsat5": [0.12], "vdsat5c": [0.04]}
    shifted = {name: [1.1] for name in gate.CORE}
    (result,) = gate.evaluate(base, shifted, sizing, constants)
    assert result["headroom_mv"] == pytest.approx((0.3 - 0.12 - 0.04) * 1e3)


def test_matching_constants_of_the_kit():
    constants = gate.matching_constants()
    assert constants[netlist.PFET] == pytest.approx(5.856e-3)
    assert constants[netlist.NFET] == pytest.approx(3.356e-3)


def test_garbled_matching_constants_fail(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(gate.GateError):
        gate.matching_constants(path)


def test_deck_steps_every_finger_and_restores_it():
    sizing = design.load()
    text = gate.deck(sizing, gate.CONDITIONS[0], "cells")
    fingers = sum(len(paths) for paths in gate.finger_paths(sizing).values())
    assert text.count(f"+ {gate.STEP_V}") == fingers
    assert text.count(f"- {gate.STEP_V}") == fingers
    assert text.count("alter @") == 2 * fingers


@pytest.fixture(scope="module")
def sized_core(tmp_path_factory):
    return gate.run(design.CORE, folder=tmp_path_factory.mktemp("gate"))


@pytest.mark.parametrize("condition", [condition.name for condition in gate.CONDITIONS])
@pytest.mark.parametrize("figure", list(gate.LIMITS))
def test_sized_core_meets_every_gate(sized_core, condition, figure):
    value, current = gate.worst(sized_core[condition])[figure]
    assert gate.passes(value, figure), f"{figure} = {value:.2f} at {current:.1f} uA"


def test_sweep_covers_the_current_range(sized_core):
    for sweep in sized_core.values():
        currents = [point["current_ua"] for point in sweep]
        assert currents[0] == pytest.approx(0.1)
        assert currents[-1] == pytest.approx(11.0)
        assert len(currents) == 110


def test_predicted_sigma_against_thirty_mismatch_samples(sized_core, tmp_path):
    condition = gate.CONDITIONS[0]
    (predicted,) = [p["sigma_mv"] for p in sized_core[condition.name] if abs(p["current_ua"] - 1.0) < 1e-3]
    samples = gate.monte_carlo(design.CORE, condition, 1e-6, 30, tmp_path / "mc")
    measured = statistics.stdev(samples)
    # 30 samples give the sigma to about 13 %, so this bound still catches a factor of 2
    assert 0.6 < measured / predicted < 1.6, (measured, predicted)
