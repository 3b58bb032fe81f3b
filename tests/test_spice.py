import re
from pathlib import Path

import pytest

from blubuffersizer import spice

CASES = Path(__file__).parent / "cases"


def test_singular_run_exiting_zero_is_a_failure(tmp_path):
    deck = (CASES / "singular_core.sp").read_text()
    with pytest.raises(spice.SpiceError, match="singular matrix|gmin|source stepping"):
        spice.run(deck, tmp_path, "singular")


@pytest.mark.parametrize(
    "line",
    [
        "Warning: singular matrix:  check node 2",
        "Warning: Dynamic gmin stepping failed",
        "Warning: source stepping failed",
        "Error: RHS \"x\" invalid",
        "could not find a valid modelname",
    ],
)
def test_log_messages_fail(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log(f"Circuit: x\n{line}\nv(1) = 1.0\n")


def test_clean_log_passes():
    spice.check_log("Circuit: x\nNo. of Data Rows : 12\nbinary raw file \"base.raw\"\n")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not written"):
        spice.read_raw(tmp_path / "absent.raw", ["out"])


def test_garbled_raw_fails():
    # a raw header whose binary section stops after three bytes
    with pytest.raises(spice.SpiceError, match="unreadable raw file"):
        spice.read_raw(CASES / "garbled_raw.bin", ["out"])


def test_missing_trace_fails(tmp_path):
    deck = "one node\nv1 out 0 1\nr1 out 0 1k\n.control\nop\nwrite one.raw out\n.endc\n.end\n"
    spice.run(deck, tmp_path, "one")
    assert spice.read_raw(tmp_path / "one.raw", ["out"])["out"] == [1.0]
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_raw(tmp_path / "one.raw", ["out", "absent"])


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.kit_library()


# ngspice-45 lines, each with the pattern of FAILURES it must trip
NGSPICE_LINES = [
    (
        "timestep too small",
        'doAnalyses: TRAN:  Timestep too small; time = 2.5e-07, timestep = 1.25e-20: trouble with node "2"',
    ),
    ("timestep too small", "Error: Transient op failed, timestep too small"),
    ("no simulations run", "no simulations run!"),
    ("simulation interrupted", "    Simulation interrupted due to error!"),
    (r"\berror on line\b", "Error on line 3 or its substitute:"),
    (r"unknown (subckt|model|parameter)", "Error: unknown subckt: x1 1 0 nokit_cell"),
    (r"unknown (subckt|model|parameter)", "  unknown parameter (nokit) "),
    # no deck here reached this one, so it is written as the model parser formats it
    (r"unknown (subckt|model|parameter)", "Unknown model type nokit - ignored"),
    (r"doAnalyses: .*", "doAnalyses: Too many iterations without convergence"),
    ("iteration limit reached", "Warning: Pole-zero iteration limit reached; giving up after 201 trials"),
]


@pytest.mark.parametrize("pattern, line", NGSPICE_LINES, ids=[line.strip() for _, line in NGSPICE_LINES])
def test_ngspice_lines_fail(pattern, line):
    matching = [failure for failure in spice.FAILURES if failure.pattern == pattern]
    assert matching and matching[0].search(line)
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.check_log(f"Circuit: x\n{line}\nv(1) = 1.0\n")


def test_pole_zero_iteration_limit_fails_at_exit_zero(tmp_path):
    # ngspice prints the warning and still exits 0
    deck = (CASES / "pz_notch.sp").read_text()
    with pytest.raises(spice.SpiceError, match="iteration limit reached"):
        spice.run(deck, tmp_path, "notch")


@pytest.mark.parametrize(
    "deck, code",
    [
        ("one resistor\nv1 1 0 1\nr1 1 0 1k\n.control\nop\nquit 3\n.endc\n.end\n", 3),
        ("source without a value\nv1 1\n.end\n", 1),
    ],
    ids=["quit 3", "garbled"],
)
def test_nonzero_exit_names_the_log(tmp_path, deck, code):
    log = tmp_path / "exit.log"
    with pytest.raises(spice.SpiceError, match=f"ngspice exited {code}; see {re.escape(str(log))}$"):
        spice.run(deck, tmp_path, "exit")
    assert log.read_text()


def test_error_inside_names_passes(tmp_path):
    deck = (
        "divider with an errors node\nv1 in 0 1\nr1 in errors_out 1k\nr2 errors_out 0 1k\n"
        ".control\nop\nprint v(errors_out)\necho no errors\n.endc\n.end\n"
    )
    text = spice.run(deck, tmp_path, "names")
    assert "v(errors_out) = 5.000000e-01" in text and "no errors" in text


# print output that starts a line with the word error is taken for an ngspice error
@pytest.mark.xfail(
    strict=True,
    raises=spice.SpiceError,
    reason="pattern ^\\s*error\\b fails a clean run whose print output starts a line with the word error",
)
@pytest.mark.parametrize(
    "deck",
    [
        "error amplifier with a resistor load\nv1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 in out 1k\nc1 out 0 1p\n"
        ".control\ntran 1n 4n\nprint v(out)\n.endc\n.end\n",
        "divider and its error\nv1 in 0 1\nr1 in out 1k\nr2 out 0 1k\n"
        ".control\nop\nlet error = v(out) - v(in)\nprint error\n.endc\n.end\n",
    ],
    ids=["title in print header", "vector named error"],
)
def test_clean_line_starting_with_error_passes(tmp_path, deck):
    spice.run(deck, tmp_path, "clean")
