import math

import numpy as np
import pytest

from blubuffersizer import spice, substrate, tables

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("substrate")
    for corner in ("tt", "ss"):
        substrate.write(substrate.run(corner, 27, folder / corner), substrate.table_path(folder, corner, 27))
    return folder


@pytest.fixture(scope="module")
def typical(built):
    return substrate.load(built, "tt", 27)


def collector_by_hand(saturation, emission, xti, eg, var, veb, temp=27.0, tref=30.0):
    """Gummel-Poon collector current with the collector on the base, low injection."""
    kelvin, reference = temp + 273.15, tref + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    scale = math.exp((kelvin / reference - 1) * eg / thermal) * (kelvin / reference) ** xti
    return saturation * scale * math.exp(veb / (emission * thermal)) * (1 - veb / var)


# is, nf, xti, eg and var of the two model cards at tt, with their dkis and dknf factors
CARDS = {
    "sky130_fd_pr__pnp_05v5_W0p68L0p68": (1.5075e-18 * 0.9284, 1.028, 1.1, 1.2, 4.3),
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": (7.1190e-18 * 1.0046, 1.0009, 5.0, 1.125, 4.3),
}


@pytest.mark.parametrize("cell", list(CARDS))
def test_collector_current_by_hand(typical, cell):
    area, perimeter = substrate.emitter(*substrate.CELLS[cell])
    assert typical.at(area, perimeter, 0.5) == pytest.approx(collector_by_hand(*CARDS[cell], 0.5), rel=0.02)


def test_slow_corner_takes_the_high_resistor_corner(built, typical):
    # the kit divides is by sw_rdp / 197, and the high corner puts sw_rdp at 228
    slow = substrate.load(built, "ss", 27)
    assert typical.at(1.0, 4.0, 0.5) / slow.at(1.0, 4.0, 0.5) == pytest.approx(228 / 197, rel=0.01)


def test_between_grid_points_the_current_grows_geometrically(typical):
    low, high = typical.at(2.9, 20.58, 0.5), typical.at(2.9, 20.58, 0.51)
    assert typical.at(2.9, 20.58, 0.505) == pytest.approx(math.sqrt(low * high), rel=1e-6)
    assert high / low == pytest.approx(math.exp(0.01 / 0.0259), rel=0.05)


def test_table_reaches_the_forward_edge_of_the_pfet_tables():
    assert substrate.voltages()[-1] >= tables.KINDS["pfet"].vbs[-1] - 1e-9
    assert substrate.voltages()[0] <= 0.0


@pytest.mark.parametrize("veb, inside", [(1.1, True), (1.101, False), (0.0, True), (-0.001, False)])
def test_table_edges(typical, veb, inside):
    if inside:
        typical.at(2.9, 20.58, veb)
    else:
        with pytest.raises(substrate.SubstrateError, match="outside"):
            typical.at(2.9, 20.58, veb)


def test_negative_size_fails(typical):
    with pytest.raises(substrate.SubstrateError, match="negative"):
        typical.at(-1.0, 4.0, 0.5)


def refusal(folder, corner="tt", temp=27):
    with pytest.raises(substrate.SubstrateError) as caught:
        substrate.load(folder, corner, temp)
    message = str(caught.value)
    assert "\n" not in message
    return message


def test_missing_table_fails(tmp_path):
    assert "substrate_tt_27.npz: substrate table is missing" in refusal(tmp_path)


def test_garbled_table_fails(built, tmp_path):
    source = substrate.table_path(built, "tt", 27).read_bytes()
    substrate.table_path(tmp_path, "tt", 27).write_bytes(source[: len(source) // 2])
    assert "unreadable substrate table" in refusal(tmp_path)


def test_table_of_another_corner_fails(built, tmp_path):
    substrate.table_path(tmp_path, "ff", 27).write_bytes(substrate.table_path(built, "tt", 27).read_bytes())
    assert "holds tt 27 C, not ff 27 C" in refusal(tmp_path, "ff")


@pytest.mark.parametrize("change", ["drop", "reshape", "model"])
def test_incomplete_table_fails(typical, tmp_path, change):
    arrays = {key: getattr(typical, key) for key in ("v",) + substrate.TABLES + substrate.LABELS}
    if change == "drop":
        del arrays["current_perimeter"]
    elif change == "reshape":
        arrays["current_perimeter"] = arrays["current_perimeter"][:-1]
    else:
        arrays["models"] = "sky130_fd_pr__npn_05v5_W1p00L1p00"
    np.savez(substrate.table_path(tmp_path, "tt", 27), **arrays)
    assert "substrate_tt_27.npz" in refusal(tmp_path)


def test_unknown_corner_and_kit_fail(tmp_path):
    with pytest.raises(substrate.SubstrateError, match="unknown corner fs"):
        substrate.run("fs", 27, tmp_path)
    with pytest.raises(spice.SpiceError, match="unknown kit nokit"):
        substrate.run("tt", 27, tmp_path, kit="nokit")
