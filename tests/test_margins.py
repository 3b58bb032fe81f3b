import math
import re

import numpy as np
import pytest

from blubuffersizer import cli, margins
from blubuffersizer.margins import Butterfly, Condition, Lobe, MarginError, Result, Study

POINTS = np.linspace(0.0, 1.0, 1001)


def inverter(low, high, top=1.0, x=POINTS):
    """Piecewise-linear inverter: top up to low, falling to 0 at high."""
    return x, np.interp(x, [0.0, low, high, x[-1]], [top, top, 0.0, 0.0])


# butterfly of piecewise-linear halves


def test_symmetric_halves_give_the_square_worked_by_hand():
    # the square of each lobe runs from a corner of one curve to the other: side 0.4
    lobes = margins.butterfly(inverter(0.4, 0.6), inverter(0.4, 0.6), 1.0)
    assert lobes.q_low.side == pytest.approx(0.4, abs=1e-9)
    assert lobes.q_high.side == pytest.approx(0.4, abs=1e-9)
    assert lobes.snm == pytest.approx(0.4, abs=1e-9)


def test_unequal_halves_give_both_lobes_worked_by_hand():
    # q low: the diagonal from (0, 0.6) meets the right half's slope at s = 0.38 / 1.2;
    # q high: the diagonal from (0.5, 0) meets the left half's slope at s = 2.5 / 6
    lobes = margins.butterfly(inverter(0.3, 0.5), inverter(0.4, 0.6), 1.0)
    assert lobes.q_low.side == pytest.approx(19 / 60, abs=1e-9)
    assert lobes.q_high.side == pytest.approx(5 / 12, abs=1e-9)
    assert lobes.snm == pytest.approx(19 / 60, abs=1e-9)
    assert lobes.q_low.corner == pytest.approx((0.0, 0.6), abs=1e-9)
    assert lobes.q_high.corner == pytest.approx((0.5, 0.0), abs=1e-9)


def test_swapped_halves_swap_the_lobes():
    lobes = margins.butterfly(inverter(0.4, 0.6), inverter(0.3, 0.5), 1.0)
    assert lobes.q_low.side == pytest.approx(5 / 12, abs=1e-9)
    assert lobes.q_high.side == pytest.approx(19 / 60, abs=1e-9)


def test_margin_scales_with_the_rail():
    x = POINTS * 1.8
    lobes = margins.butterfly(inverter(0.72, 1.08, 1.8, x), inverter(0.72, 1.08, 1.8, x), 1.8)
    assert lobes.snm == pytest.approx(0.72, abs=1e-9)


def test_third_state_between_the_two_is_taken_for_neither():
    # a plateau at half the rail puts a stable point at (0.5, 0.5); its lobes
    # (0.25) are larger than those of the two states at the corners (0.2)
    plateau = (POINTS, np.interp(POINTS, [0.0, 0.2, 0.25, 0.75, 0.8, 1.0], [1.0, 1.0, 0.5, 0.5, 0.0, 0.0]))
    lobes = margins.butterfly(plateau, plateau, 1.0)
    assert lobes.q_low.side == pytest.approx(0.2, abs=1e-9)
    assert lobes.q_high.side == pytest.approx(0.2, abs=1e-9)


# a state that barely holds and one that barely no longer does


def steep(top, x=POINTS):
    return inverter(0.4999, 0.5001, top, x)


def test_weak_half_that_still_reaches_past_the_threshold_holds_a_small_lobe():
    lobes = margins.butterfly(steep(1.0), steep(0.51), 1.0)
    assert 0.0098 < lobes.q_high.side < 0.0101
    assert lobes.q_low.side > 0.45


def test_weak_half_just_short_of_the_threshold_holds_no_state():
    # the curves cross once, so neither open region is a lobe
    lobes = margins.butterfly(steep(1.0), steep(0.49), 1.0)
    assert lobes.q_high.side == 0.0
    assert lobes.snm == 0.0


def test_single_crossing_at_a_low_rail_is_no_margin():
    # neither half pulls its output low, so both nodes sit near the rail at one crossing
    x = POINTS * 0.1
    half = (x, 0.1 - 0.005 * (x / 0.1) ** 4)
    lobes = margins.butterfly(half, half, 0.1)
    assert lobes.q_low.side == 0.0 and lobes.q_high.side == 0.0


# inputs that must fail


def test_nan_fails():
    x, y = inverter(0.4, 0.6)
    y = y.copy()
    y[500] = math.nan
    with pytest.raises(MarginError, match="not finite"):
        margins.butterfly((x, y), inverter(0.4, 0.6), 1.0)


def test_truncated_sweep_fails():
    x, y = inverter(0.4, 0.6)
    with pytest.raises(MarginError, match="covers"):
        margins.butterfly((x[:800], y[:800]), inverter(0.4, 0.6), 1.0)


def test_garbled_curve_fails():
    x, y = inverter(0.4, 0.6)
    garbled = np.random.default_rng(7).permutation(y)
    with pytest.raises(MarginError, match="rises"):
        margins.butterfly(inverter(0.4, 0.6), (x, garbled), 1.0)


def test_input_out_of_order_fails():
    x, y = inverter(0.4, 0.6)
    with pytest.raises(MarginError, match="does not rise"):
        margins.butterfly((x[::-1], y[::-1]), inverter(0.4, 0.6), 1.0)


@pytest.mark.parametrize("length", [0, 5])
def test_short_or_empty_curve_fails(length):
    with pytest.raises(MarginError, match="fewer than"):
        margins.transfer(POINTS[:length], POINTS[:length], 1.0)


def test_unequal_lengths_fail():
    with pytest.raises(MarginError, match="one length"):
        margins.transfer(POINTS, POINTS[:-1], 1.0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MarginError, match="not written"):
        margins.traces(tmp_path, "hold", margins.NODES)


# data-retention voltage


LEVELS = [0.10, 0.11, 0.12, 0.13, 0.14]


def test_retention_voltage_just_past_the_threshold():
    assert margins.retention_voltage(LEVELS, [0.0, 0.0049, 0.0051, 0.008, 0.012], 0.005) == pytest.approx(0.115)


def test_retention_voltage_just_short_of_the_threshold_moves_up():
    assert margins.retention_voltage(LEVELS, [0.0, 0.0049, 0.00499, 0.008, 0.012], 0.005) > 0.12


def test_a_level_at_the_threshold_holds():
    assert margins.retention_voltage(LEVELS, [0.0, 0.004, 0.005, 0.008, 0.012], 0.005) == pytest.approx(0.12)


def test_retention_voltage_is_taken_above_the_last_failing_level():
    # the level at 0.11 V holds, but 0.12 V does not
    assert margins.retention_voltage(LEVELS, [0.0, 0.006, 0.004, 0.008, 0.012], 0.005) == pytest.approx(0.1225)


def test_retention_voltage_below_the_sweep_fails():
    with pytest.raises(MarginError, match="lowest level"):
        margins.retention_voltage(LEVELS, [0.006, 0.007, 0.008, 0.009, 0.01], 0.005)


def test_retention_voltage_above_the_sweep_fails():
    with pytest.raises(MarginError, match="highest level"):
        margins.retention_voltage(LEVELS, [0.0, 0.001, 0.006, 0.008, 0.004], 0.005)


def test_retention_sweep_with_nan_fails():
    with pytest.raises(MarginError, match="not finite"):
        margins.retention_voltage(LEVELS, [0.0, math.nan, 0.006, 0.008, 0.01], 0.005)


# write trip and noise sources


def bit_line(points=361):
    line = np.concatenate((np.full(100, 1.8), np.linspace(1.8, 0.0, points)))
    return line


def test_write_trip_is_the_bit_line_voltage_at_the_flip():
    line = bit_line()
    node = np.where(line > 0.6 + 1e-9, 1.8, 0.0)
    # the line falls in steps of 5 mV, and the node between 0.605 V and 0.6 V
    assert margins.write_trip(line, node, 1.8) == pytest.approx(0.6025, abs=1e-9)


def test_no_flip_is_a_zero_write_margin():
    line = bit_line()
    assert margins.write_trip(line, np.full(line.size, 1.7), 1.8) == 0.0


def test_flip_back_fails():
    line = bit_line()
    node = np.where((line > 0.6) | (line < 0.2), 1.8, 0.0)
    with pytest.raises(MarginError, match="flips back"):
        margins.write_trip(line, node, 1.8)


def test_write_from_the_wrong_state_fails():
    line = bit_line()
    with pytest.raises(MarginError, match="does not hold a one"):
        margins.write_trip(line, np.zeros(line.size), 1.8)


def test_noise_margins_of_both_states():
    noise = np.concatenate((np.linspace(-1.0, 1.0, 2001), np.linspace(1.0, -1.0, 2001)[1:]))
    rising = np.arange(noise.size) <= 2000
    q = np.where(rising, np.where(noise > 0.7, 1.8, 0.0), np.where(noise < -0.6, 0.0, 1.8))
    low, high = margins.noise_margins(noise, q, 1.8)
    assert low == pytest.approx(0.7, abs=1e-3)
    assert high == pytest.approx(0.6, abs=1e-3)


def test_noise_without_a_flip_fails():
    noise = np.concatenate((np.linspace(-1.0, 1.0, 201), np.linspace(1.0, -1.0, 201)[1:]))
    with pytest.raises(MarginError, match="does not flip"):
        margins.noise_margins(noise, np.zeros(noise.size), 1.8)


# worst over corners


def rows(values):
    return [{"corner": corner, "value": value} for corner, value in values]


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(order):
    chosen = rows([("ss", 0.2), ("ff", 0.3)][::order])
    assert margins.least(chosen, "value")["corner"] == "ss"
    assert margins.greatest(chosen, "value")["corner"] == "ff"


def lobes(side):
    return Butterfly(Lobe(side), Lobe(side + 0.01), 1.8)


def hold_result(corner, snm, drv):
    figures = {"hold": {level: lobes(snm * level / 1.8) for level in margins.RAIL_LEVELS}, "drv": drv}
    return Result(Condition(corner, 27), "hold", figures)


def synthetic_study(order=1):
    results = [hold_result("ss", 0.70, 0.30), hold_result("ff", 0.65, 0.20)][::order]
    results += [
        Result(Condition("ss", 27), "write", {"write": {"bl": 0.5, "blb": 0.45}}),
        Result(Condition("ff", 27), "write", {"write": {"bl": 0.6, "blb": 0.6}}),
        Result(Condition("ss", 27), "half_select", {"half_select": lobes(0.25)}),
        Result(Condition("ff", 27), "half_select", {"half_select": lobes(0.35)}),
    ]
    return Study(results, margins.CELL)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_margin_and_the_greatest_retention_voltage(order):
    worst = synthetic_study(order).worst()
    assert (worst["hold_1v8"]["corner"], worst["hold_1v8"]["value"]) == ("ff", pytest.approx(0.65))
    assert worst["hold_1v1"]["corner"] == "ff"
    assert (worst["drv"]["corner"], worst["drv"]["value"]) == ("ss", 0.30)
    assert (worst["write_margin"]["corner"], worst["write_margin"]["value"]) == ("ss", 0.45)
    assert (worst["half_select_snm"]["corner"], worst["half_select_snm"]["value"]) == ("ss", 0.25)


def test_second_reading_that_disagrees_fails():
    noise = Result(Condition("tt", 27), "noise", {"noise": (0.717 / 2, 0.727)})
    study = Study([hold_result("tt", 0.717, 0.2), noise], margins.CELL)
    with pytest.raises(MarginError, match="noise sources"):
        study.check()


# benches


@pytest.mark.parametrize("bench", sorted(margins.RUNS))
def test_every_bench_renders_at_a_corner_with_one_thread(bench):
    text = margins.deck(bench, Condition("ss", -40))
    control = text[text.index(".control") : text.index(".endc")]
    assert "set num_threads=1" in control
    assert re.search(r'^\.lib "/.*/libs\.tech/ngspice/sky130\.lib\.spice" ss$', text, re.M)
    assert re.search(r"^\.temp -40$", text, re.M)
    assert f'.include "{margins.CELL}"' in text


def test_bench_without_its_temperature_line_fails(tmp_path):
    text = (margins.BENCHES / "hold.sp").read_text().replace(".temp 27\n", "")
    (tmp_path / "hold.sp").write_text(text)
    with pytest.raises(MarginError, match="temp"):
        margins.deck("hold", Condition("tt", 27), benches=tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(MarginError, match="missing"):
        margins.deck("hold", Condition("tt", 27), cell=tmp_path / "sram8t_cell.spice")


def test_half_select_bench_of_the_real_cell(tmp_path):
    result = margins.run_half_select(Condition("tt", 27), tmp_path)
    lobes = result.figures["half_select"]
    assert "TEMP = 27.000000" in (tmp_path / "half_select.log").read_text()
    assert 0.1 < lobes.snm < 0.9
    # the core is symmetric and both bit lines sit at vdda
    assert lobes.q_low.side == pytest.approx(lobes.q_high.side, abs=1e-3)


# the study and the command


def test_failed_run_keeps_its_log_and_removes_the_others(monkeypatch, tmp_path):
    def good(condition, folder, cell, kit):
        assert cell == folder / "sram8t_cell.spice" and cell.is_file()
        (folder / "hold.log").write_text("fine\n")
        return hold_result(condition.corner, 0.7, 0.2)

    def bad(condition, folder, cell, kit):
        (folder / "write.log").write_text("broken\n")
        raise margins.spice.SpiceError("ngspice exited 1")

    monkeypatch.setattr(margins, "RUNS", {"hold": good, "write": bad})
    folder = tmp_path / "margins"
    jobs = [("hold", Condition("tt", 27)), ("write", Condition("tt", 27))]
    with pytest.raises(MarginError, match="tt 27 C write: ngspice exited 1; log in"):
        margins.study(folder, jobs=jobs, pool_size=1, log=lambda text: None)
    assert sorted(path.name for path in folder.iterdir()) == ["tt_27_write"]


def test_command_that_fails_writes_nothing(monkeypatch, capsys, tmp_path):
    def broken(*args, **kwargs):
        raise MarginError("tt 27 C hold: ngspice exited 1")

    monkeypatch.setattr(margins, "study", broken)
    table = tmp_path / "out" / "margins.csv"
    plot = tmp_path / "out" / "butterfly.png"
    code = cli.main(["margins", "--folder", str(tmp_path / "runs"), "--csv", str(table), "--plot", str(plot)])
    assert code == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "ngspice exited 1" in error
    assert not (tmp_path / "out").exists()


def test_command_writes_the_table_and_no_plot_unless_asked(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(margins, "study", lambda *args, **kwargs: synthetic_study())
    table = tmp_path / "margins.csv"
    assert cli.main(["margins", "--folder", str(tmp_path / "runs"), "--csv", str(table)]) == 0
    lines = table.read_text().splitlines()
    assert lines[0] == "corner,temp_c,vdda_v,figure,value_mv"
    assert "ss,27,,drv,300.0" in lines
    assert "ss,27,1.8,write_margin,450.0" in lines
    assert sorted(path.name for path in tmp_path.iterdir()) == ["margins.csv"]
    assert "greatest DRV: 300.0 mV at ss 27 C" in capsys.readouterr().out
