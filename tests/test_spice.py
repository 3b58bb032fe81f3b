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
