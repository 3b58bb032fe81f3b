"""The load bench's reading against a DC sweep of the load on the same extracted block.

The sweep steps the load by 1 uA from the deck that signoff wrote for the
bench, so the two share the extraction, the models and the nodeset.
"""

import re
import shutil
import subprocess

import pytest

from blubuffersizer import ROOT, plots, spice

CONDITION = ("ff_high_rc", "temp=-40", "vdd=1.98", "vin=1.5")
FOLDER = "ff_high_rc_temp_-40.0_vdd_1.98_vin_1.5"

# the two readings agree within 4 uV at this condition; 0.1 mV is 2% of the figure
TOLERANCE_MV = 0.1

SWEEP = """.control
set num_threads=1
alterparam tn = $temp
reset
dc iload -10u 10u 1u
let deviation = (v(out) - v(out)[10]) * 1e3
let sweep_mv = vecmax(abs(deviation))
print sweep_mv
.endc
.end
"""


def bench_reading(out):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    corner, *conditions = CONDITION
    command = ["signoff", "sim", "signoff/bdfvf.toml", "load", "--corner", corner, "--samples", "0", "--out", str(out)]
    for condition in conditions:
        command += ["--at", condition]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    found = re.findall(r"\breg_mv=([-+0-9.eE]+)", text)
    assert len(found) == 1, text
    return float(found[0]), out / "spec" / "load" / FOLDER


def sweep_deck(run):
    """The deck that signoff wrote for the bench, with a DC sweep in place of its control block."""
    return "\n".join(["load sweep", *plots.bench_circuit("run", run)]) + "\n" + SWEEP


def test_load_bench_agrees_with_a_dc_sweep(tmp_path):
    bench_mv, run = bench_reading(tmp_path / "signoff")
    folder = tmp_path / "sweep"
    folder.mkdir()
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    text = spice.run(sweep_deck(run), folder, "sweep")
    found = re.findall(r"^sweep_mv\s*=\s*([-+0-9.eE]+)", text, re.M)
    assert len(found) == 1, text
    sweep_mv = float(found[0])
    assert sweep_mv > 1.0, f"the sweep moved the output by {sweep_mv} mV; the load did not reach the block"
    assert bench_mv == pytest.approx(sweep_mv, abs=TOLERANCE_MV)


def test_written_deck_without_a_control_block_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\nvdd vdd 0 1.8\n.end\n")
    with pytest.raises(plots.PlotError, match="has no .control block"):
        sweep_deck(tmp_path)
