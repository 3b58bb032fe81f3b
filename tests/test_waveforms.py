import math

import numpy as np
import pytest

from blubuffersizer import cli, spice, waveforms

FREQUENCY = 100e3
PERIOD = 1 / FREQUENCY


def sine(harmonics, periods=8, step=PERIOD / 500, phase=0.3):
    time = np.arange(0, periods * PERIOD + step / 2, step)
    value = 1.3 + 0.2 * np.sin(2 * np.pi * FREQUENCY * time + phase)
    for order, amplitude in harmonics.items():
        value += amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + order * phase)
    return time, value


def judged(fails, match, function, *args):
    """Call function, which must raise a WaveformError matching match when fails is set."""
    if fails:
        with pytest.raises(waveforms.WaveformError, match=match):
            function(*args)
    else:
        function(*args)


def write(path, columns, names):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# distortion

def test_thd_of_known_harmonics():
    time, value = sine({2: 0.002, 3: 0.001})
    expected = 100 * math.hypot(0.002, 0.001) / 0.2
    assert waveforms.thd(time, value, FREQUENCY) == pytest.approx(expected, rel=0.02)


def test_thd_same_with_the_harmonics_in_the_other_order():
    one = waveforms.thd(*sine({2: 0.002, 3: 0.001}), FREQUENCY)
    other = waveforms.thd(*sine({2: 0.001, 3: 0.002}), FREQUENCY)
    assert one == pytest.approx(other, rel=0.02)
    assert one != pytest.approx(waveforms.thd(*sine({2: 0.002, 3: 0.002}), FREQUENCY), rel=0.1)


def test_thd_counts_the_tenth_harmonic_and_not_the_eleventh():
    assert waveforms.thd(*sine({10: 0.002}), FREQUENCY) == pytest.approx(1.0, rel=0.02)
    assert waveforms.thd(*sine({11: 0.002}), FREQUENCY) < 0.01


def test_thd_against_a_square_law_by_hand():
    # sin + c sin^2 = sin + c/2 - c/2 cos(2wt), so the second harmonic is c/2 of the fundamental
    time = np.arange(0, 8 * PERIOD, PERIOD / 500)
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    value = 0.2 * wave + 0.2 * 0.01 * wave**2
    assert waveforms.thd(time, value, FREQUENCY) == pytest.approx(0.5, rel=0.02)


def test_thd_judges_only_the_last_periods():
    time, value = sine({})
    value = np.where(time < 2 * PERIOD, value + 0.05 * np.sin(4 * np.pi * FREQUENCY * time), value)
    assert waveforms.thd(time, value, FREQUENCY) < 0.01


def test_thd_record_length_limit():
    step = PERIOD / 500
    enough = np.arange(0, 6 * PERIOD + step / 2, step)
    wave = 0.2 * np.sin(2 * np.pi * FREQUENCY * enough)
    assert waveforms.thd(enough, wave, FREQUENCY) < 0.01
    short = enough[enough <= 5.99 * PERIOD]
    with pytest.raises(waveforms.WaveformError, match="periods"):
        waveforms.thd(short, wave[: short.size], FREQUENCY)


def test_thd_sampling_limit():
    # harmonic 10 wants 20 samples per period, a step of PERIOD / 200
    for step, fails in ((PERIOD / 200, False), (PERIOD / 199, True)):
        time = np.arange(0, 8 * PERIOD + step / 2, step)
        value = 0.2 * np.sin(2 * np.pi * FREQUENCY * time)
        judged(fails, "step", waveforms.thd, time, value, FREQUENCY)


@pytest.mark.parametrize("frequency", [0, -1e5, math.inf, math.nan])
def test_thd_refuses_a_frequency(frequency):
    with pytest.raises(waveforms.WaveformError, match="frequency"):
        waveforms.thd(*sine({}), frequency)


def test_thd_refuses_a_flat_record():
    time = np.arange(0, 8 * PERIOD, PERIOD / 500)
    with pytest.raises(waveforms.WaveformError, match="fundamental"):
        waveforms.thd(time, np.full(time.size, 1.3), FREQUENCY)


# slopes

def steps(rise, fall, hold=10e-6, edge=1e-9, low=1.1, high=1.5, tau=None):
    """Output that slews at rise and fall (V/s), or settles with time constant tau, after input steps."""
    step = 2e-9
    time = np.arange(0, 2e-6 + 2 * hold + step / 2, step)
    first, second = 2e-6, 2e-6 + hold
    drive = np.interp(time, [0, first, first + edge, second, second + edge, time[-1]], [low, low, high, high, low, low])
    if tau is None:
        up = np.clip(low + rise * (time - first), low, high)
        down = np.clip(high - fall * (time - second), low, high)
    else:
        up = high - (high - low) * np.exp(-np.clip(time - first, 0, None) / tau)
        down = low + (high - low) * np.exp(-np.clip(time - second, 0, None) / tau)
    response = np.where(time < first, low, np.where(time < second, up, down))
    return time, drive, response


def test_slew_of_known_slopes_in_both_orders():
    rising, falling, slower = waveforms.slew(*steps(2e6, 1e6))
    assert rising == pytest.approx(2e6, rel=0.01) and falling == pytest.approx(1e6, rel=0.01)
    assert slower == pytest.approx(1e6, rel=0.01)
    rising, falling, slower = waveforms.slew(*steps(1e6, 2e6))
    assert rising == pytest.approx(1e6, rel=0.01) and falling == pytest.approx(2e6, rel=0.01)
    assert slower == pytest.approx(1e6, rel=0.01)


def test_slew_of_a_first_order_step_by_hand():
    # 10 % to 90 % of exp(-t/tau) takes tau ln 9
    tau = 0.5e-6
    _, _, slower = waveforms.slew(*steps(None, None, tau=tau))
    assert slower == pytest.approx(0.8 * 0.4 / (tau * math.log(9)), rel=0.01)


def test_slew_judges_from_before_the_coupled_kick():
    time, drive, response = steps(1e6, 1e6)
    kick = (time > 2e-6 + 10e-6) & (time < 2e-6 + 10e-6 + 5e-9)
    response = response.copy()
    response[kick] += 0.03
    _, falling, _ = waveforms.slew(time, drive, response)
    assert falling == pytest.approx(1e6, rel=0.02)


def test_slew_follow_limit():
    time, drive, response = steps(1e6, 1e6)
    for share, fails in ((0.51, False), (0.49, True)):
        scaled = 1.1 + share * (response - 1.1)
        judged(fails, "moves", waveforms.slew, time, drive, scaled)


def test_slew_settle_limit():
    time, drive, response = steps(1e6, 1e6)
    stop = time[-1]
    for spread, fails in ((0.0077, False), (0.0081, True)):
        # a ramp over the last tenth of the falling step, so its spread is the given value
        tail = time >= stop - 0.1 * (stop - (2e-6 + 10e-6))
        drifted = response + np.where(tail, spread * (time - time[tail][0]) / (stop - time[tail][0]), 0.0)
        judged(fails, "not settled", waveforms.slew, time, drive, drifted)


def test_slew_needs_both_senses():
    time, drive, response = steps(1e6, 1e6)
    half = time < 2e-6 + 9e-6
    with pytest.raises(waveforms.WaveformError, match="both"):
        waveforms.slew(time[half], drive[half], response[half])
    with pytest.raises(waveforms.WaveformError, match="does not step"):
        waveforms.slew(time, np.full(time.size, 1.1), response)


# files

def test_read_an_ngspice_wrdata_file(tmp_path):
    tau = 0.2e-6
    deck = f"""first-order step written by wrdata
vin in 0 pwl(0 1.1 1u 1.1 1.001u 1.5 6u 1.5 6.001u 1.1 11u 1.1)
r1 in out 1k
c1 out 0 {tau / 1e3}
.control
set num_threads=1
tran 2n 11u 0 2n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(in) v(out)
.endc
.end
"""
    spice.run(deck, tmp_path, "steps")
    time, (drive, response) = waveforms.read(tmp_path / "steps.txt", ["v(in)", "v(out)"])
    assert time.size > 1000 and drive.size == response.size == time.size
    _, _, slower = waveforms.slew(time, drive, response)
    assert slower == pytest.approx(0.8 * 0.4 / (tau * math.log(9)), rel=0.02)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("v(out) time\n0 1\n1 2\n2 3\n", "first line"),
        ("time\n0\n1\n2\n", "first line"),
        ("time v(out)\n0 1\n1 x\n2 3\n", "not numbers"),
        ("time v(out)\n0 1\n1 2 3\n2 3\n", "columns"),
        ("time v(out)\n0 1\n1 nan\n2 3\n", "not finite"),
        ("time v(out)\n0 1\n2 2\n1 3\n", "does not increase"),
        ("time v(out)\n0 1\n1 2\n", "too few"),
        ("time v(in)\n0 1\n1 2\n2 3\n", "no trace v\\(out\\)"),
    ],
)
def test_read_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(waveforms.WaveformError, match=message):
        waveforms.read(path, ["v(out)"])


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(waveforms.WaveformError, match="no waveform"):
        waveforms.read(tmp_path / "nosuch.txt", ["v(out)"])


# commands

def test_thd_command(tmp_path, capsys):
    time, value = sine({2: 0.002})
    path = write(tmp_path / "thd.txt", [time, value], ["time", "v(out)"])
    assert cli.main(["thd", str(path), "--frequency", "100e3"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["thd_pct", "="] and float(printed[2]) == pytest.approx(1.0, rel=0.02)


def test_slew_command(tmp_path, capsys):
    time, drive, response = steps(2e6, 1e6)
    path = write(tmp_path / "slew.txt", [time, drive, response], ["time", "v(in)", "v(out)"])
    assert cli.main(["slew", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slew_v_us"]) == pytest.approx(1.0, rel=0.01)
    assert float(printed["rise_v_us"]) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("command", [["thd", "--frequency", "1e5"], ["slew"]])
def test_commands_fail_in_one_line_on_a_truncated_file(tmp_path, capsys, command):
    path = tmp_path / "wave.txt"
    path.write_text("time v(in) v(out)\n0 1.1 1.1\n1e-9 1.1")
    assert cli.main([command[0], str(path), *command[1:]]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "columns" in error


# input capacitance bench against a kit capacitor

def cin_of(tmp_path, name, body):
    bench = (cli.ROOT / "benches" / "cin.sp").read_text().splitlines()
    deck = [
        bench[0],
        *spice.corner_lines("tt"),
        ".temp 27",
        ".param vdd=1.8",
        ".subckt bdfvf in out vdd vss",
        *body,
        "rout out vss 1g",
        # the nets that the bench's nodesets name
        *(f"r{net} {net} vss 1g" for net in ("g", "y", "w", "f", "nb", "r", "d", "e")),
        ".ends bdfvf",
        *bench[1:],
    ]
    text = spice.run("\n".join(deck) + "\n", tmp_path / name, "cin")
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith("cin_ff")]
    assert len(values) == 1, text
    return float(values[0])


def test_cin_bench_against_a_kit_capacitor_by_hand(tmp_path):
    # a 25 um square MiM at tt: 2 fF/um2 on sides widened by 0.15 um
    capacitor = 2.0 * (25 + 0.15) ** 2
    with_capacitor = cin_of(tmp_path, "mim", ["xc in vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25"])
    without = cin_of(tmp_path, "bare", [])
    assert with_capacitor - without == pytest.approx(capacitor, rel=0.03)

    # the bench's own well junction at 1.3 V reverse bias, from the kit's pd2nw parameters at tt
    bias = 1.3
    well = 0.09 * 1053.2 / (1 + bias / 0.5348) ** 0.4509 + 0.5822 * 135.1 / (1 + bias / 0.5348) ** 0.2433
    assert without == pytest.approx(well, rel=0.03)
