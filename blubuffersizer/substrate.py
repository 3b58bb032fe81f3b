from pathlib import Path

import numpy as np

from . import archive, spice

# The kit's vertical pnp (p+ emitter, n-well base, p-substrate collector) comes as two
# fixed cells, emitters 0.68 um and 3.4 um square, with no geometry parameters. The
# collector current per um2 and per um of emitter edge is solved from the two at every
# voltage, as for the well diode. The large cell carries 5.6 to 10 times the current of
# the small one from 0.1 V to 0.7 V, against an area ratio of 25 and an edge ratio of 5,
# so neither term can be dropped. Above about 0.8 V at 27 C both cells are in high
# injection, and the split then only interpolates between the two drawn emitters.
CELLS = {
    "sky130_fd_pr__pnp_05v5_W0p68L0p68": (0.68, 0.68),
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": (3.4, 3.4),
}

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)

# emitter-base forward voltage, V, up to the forward edge of the pfet tables
SWEEP = (0.0, 1.1, 0.01)

TABLES = ("current_area", "current_perimeter")
LABELS = ("corner", "temp", "models")


class SubstrateError(RuntimeError):
    pass


def voltages():
    start, stop, step = SWEEP
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)


def emitter(width, length):
    return width * length, 2 * (width + length)


def table_path(folder, corner, temp):
    return Path(folder) / f"substrate_{corner}_{temp:g}.npz"


def deck(corner, temp, kit=None, name="substrate"):
    start, stop, step = SWEEP
    lines = [
        f"vertical pnp into the substrate at {corner} {temp:g} C",
        # the saturation current scales with the p+ sheet resistance, so the resistor
        # corner is the one the specification pairs with the process corner
        *spice.corner_lines(corner, kit=kit),
        "* gmin across the junctions would swamp the attoamperes at low emitter voltage",
        ".option gmin=1e-20",
        f".temp {temp:g}",
        "vemitter e 0 0",
    ]
    # collector held on the base, so only the injected current is read and the
    # well's own leakage to the substrate stays in the junction tables
    for index, cell in enumerate(CELLS, 1):
        lines += [f"vsense{index} c{index} 0 0", f"x{index} c{index} 0 e {cell}"]
    lines += [
        ".control",
        "save e i(vsense1) i(vsense2)",
        f"dc vemitter {start} {stop + step / 10} {step}",
        "let i1 = i(vsense1)",
        "let i2 = i(vsense2)",
        "set filetype=binary",
        f"write {name}.raw e i1 i2",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(corner, temp, folder, kit=None):
    """Collector current per um2 and per um of emitter against emitter-base voltage, from one ngspice sweep."""
    if corner not in CORNERS:
        raise SubstrateError(f"unknown corner {corner}; the table covers {', '.join(CORNERS)}")
    folder = Path(folder)
    name = f"substrate_{corner}_{temp:g}"
    spice.run(deck(corner, temp, kit, name), folder, name)
    traces = spice.read_raw(folder / f"{name}.raw", ["e", "i1", "i2"])

    axis = voltages()
    swept = np.array(traces["e"])
    if swept.shape != axis.shape or not np.allclose(swept, axis, rtol=0, atol=1e-6):
        raise SubstrateError(f"{folder / name}.raw: sweep of {swept.size} points, not {axis.size} from {SWEEP}")

    matrix = np.array([emitter(*size) for size in CELLS.values()])
    current = np.linalg.solve(matrix, np.array([traces["i1"], traces["i2"]]))
    return {
        "v": axis,
        "current_area": current[0],
        "current_perimeter": current[1],
        "corner": np.array(corner),
        "temp": np.array(float(temp)),
        "models": np.array(" ".join(CELLS)),
    }


class Collector(archive.PerUnitTable):
    TABLES = TABLES
    MODEL_KEY = "models"
    MODEL = " ".join(CELLS)
    NOUN = "substrate table"
    ERROR = SubstrateError


    def at(self, area_um2, perimeter_um, veb):
        """Current into the substrate, A, of an emitter of that area and edge at emitter-base voltage veb."""
        if not (area_um2 >= 0 and perimeter_um >= 0):
            raise SubstrateError(f"{self.source}: area {area_um2} um2 and edge {perimeter_um} um must not be negative")
        voltage = np.asarray(veb, dtype=float)
        low, high = self.v[0], self.v[-1]
        if not np.all((voltage >= low - 1e-9) & (voltage <= high + 1e-9)):
            raise SubstrateError(f"{self.source}: emitter-base {veb} V is outside the table, {low:g} to {high:g} V")
        voltage = np.clip(voltage, low, high)

        # geometric between grid points where both carry forward current, linear elsewhere
        total = area_um2 * self.current_area + perimeter_um * self.current_perimeter
        index = np.clip(np.searchsorted(self.v, voltage, side="right") - 1, 0, self.v.size - 2)
        below, above = total[index], total[index + 1]
        fraction = (voltage - self.v[index]) / (self.v[index + 1] - self.v[index])
        forward = (below > 0) & (above > 0)
        ratio = np.where(forward, above, 1.0) / np.where(forward, below, 1.0)
        current = np.where(forward, below * ratio**fraction, below + (above - below) * fraction)
        return float(current) if current.ndim == 0 else current


def write(arrays, path):
    Collector.write(arrays, path)


def load(folder, corner, temp):
    return Collector.load(table_path(folder, corner, temp), corner, temp)
