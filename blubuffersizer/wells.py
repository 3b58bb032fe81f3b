import math
from collections import Counter
from pathlib import Path

import gdstk
import numpy as np

from . import archive, spice
from .layout.layers import LAYERS

# n-well to substrate junction of the kit, anode on the substrate and cathode on the well
MODEL = "sky130_fd_pr__model__parasitic__diode_pd2nw"
MODEL_FILE = "libs.tech/combined/continuous/models_diodes.spice"

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)

# well voltage against the substrate, V, negative in forward bias
#
# A DTMOS well sits at the follower's input, which never falls below vss, so it is never
# forward biased against the substrate and needs no more forward range than the others.
SWEEP = (-0.3, 2.0, 0.05)

# (area um2, perimeter um) of the two diodes the per-unit values are solved from
PROBES = ((1000.0, 10.0), (10.0, 1000.0))

TABLES = ("current_area", "current_perimeter", "capacitance_area", "capacitance_perimeter")
LABELS = ("corner", "temp", "model")


class WellError(RuntimeError):
    pass


def voltages():
    start, stop, step = SWEEP
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)


def table_path(folder, corner, temp):
    return Path(folder) / f"wells_{corner}_{temp:g}.npz"


def deck(corner, temp, kit=None, name="wells"):
    start, stop, step = SWEEP
    lines = [
        f"n-well junction {MODEL} at {corner} {temp:g} C",
        f'.lib "{spice.kit_library(kit)}" {corner}',
        "* gmin, 1e-12 S by default across every junction, would pass 1.3 pA at 1.3 V against fA of leakage",
        ".option gmin=1e-20",
        f".temp {temp:g}",
        "vwell well 0 0",
    ]
    for index, (area, perimeter) in enumerate(PROBES, 1):
        lines += [
            f"vsense{index} well c{index} 0",
            f"x{index} 0 c{index} {MODEL} area={area:g} perim={perimeter:g}",
        ]
    capacitances = [f"@d.x{index}.d{MODEL}[cd]" for index in (1, 2)]
    lines += [
        ".control",
        f"save well i(vsense1) i(vsense2) {capacitances[0]} {capacitances[1]}",
        f"dc vwell {start} {stop + step / 10} {step}",
        "let i1 = i(vsense1)",
        "let i2 = i(vsense2)",
        f"let c1 = {capacitances[0]}",
        f"let c2 = {capacitances[1]}",
        "set filetype=binary",
        f"write {name}.raw well i1 i2 c1 c2",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(corner, temp, folder, kit=None):
    """Per-unit junction current and capacitance against well voltage, from one ngspice sweep.

    The current is the one drawn into the well node from outside, so it is positive in
    reverse bias, where it leaks from the well into the substrate.
    """
    if corner not in CORNERS:
        raise WellError(f"unknown corner {corner}; the table covers {', '.join(CORNERS)}")
    folder = Path(folder)
    name = f"wells_{corner}_{temp:g}"
    spice.run(deck(corner, temp, kit, name), folder, name)
    traces = spice.read_raw(folder / f"{name}.raw", ["well", "i1", "i2", "c1", "c2"])

    axis = voltages()
    swept = np.array(traces["well"])
    if swept.shape != axis.shape or not np.allclose(swept, axis, rtol=0, atol=1e-6):
        raise WellError(f"{folder / name}.raw: sweep of {swept.size} points does not match {axis.size} from {SWEEP}")

    # per um2 and per um at every voltage from the two diodes
    matrix = np.array(PROBES)
    current = np.linalg.solve(matrix, np.array([traces["i1"], traces["i2"]]))
    capacitance = np.linalg.solve(matrix, np.array([traces["c1"], traces["c2"]]))

    return {
        "v": axis,
        "current_area": current[0],
        "current_perimeter": current[1],
        "capacitance_area": capacitance[0],
        "capacitance_perimeter": capacitance[1],
        "corner": np.array(corner),
        "temp": np.array(float(temp)),
        "model": np.array(MODEL),
    }


class Junction(archive.PerUnitTable):
    TABLES = TABLES
    MODEL = MODEL
    NOUN = "junction table"
    ERROR = WellError


    def at(self, area_um2, perimeter_um, v):
        """Current into the well, A, and its capacitance, F, at well voltage v against the substrate."""
        if not (area_um2 >= 0 and perimeter_um >= 0):
            raise WellError(f"{self.source}: area {area_um2} um2 and perimeter {perimeter_um} um must not be negative")
        voltage = np.asarray(v, dtype=float)
        low, high = self.v[0], self.v[-1]
        if not np.all((voltage >= low) & (voltage <= high)):
            raise WellError(f"{self.source}: well voltage {v} V is outside the table, {low:g} to {high:g} V")

        def value(key):
            return np.interp(voltage, self.v, getattr(self, key))

        current = area_um2 * value("current_area") + perimeter_um * value("current_perimeter")
        capacitance = area_um2 * value("capacitance_area") + perimeter_um * value("capacitance_perimeter")
        if voltage.ndim == 0:
            return float(current), float(capacitance)
        return current, capacitance


def write(arrays, path):
    Junction.write(arrays, path)


def load(folder, corner, temp):
    return Junction.load(table_path(folder, corner, temp), corner, temp)


def outline(polygon):
    # boolean joins a hole to the outer edge by a cut traversed both ways, which is no junction edge
    points = [tuple(np.round(point, 6)) for point in polygon.points]
    edges = [(start, end) for start, end in zip(points, points[1:] + points[:1]) if start != end]
    present = Counter(edges)
    return sum(math.dist(start, end) for start, end in edges if not present[(end, start)])


def drawn(cell):
    """Area, um2, and perimeter, um, of every merged n-well of a cell drawn in um, references included."""
    layer, datatype = LAYERS["nwell"]
    flat = cell.copy(f"{cell.name}_flat", deep_copy=True)
    flat.flatten()
    shapes = flat.get_polygons(layer=layer, datatype=datatype)
    return [(polygon.area(), outline(polygon)) for polygon in gdstk.boolean(shapes, [], "or")]


def report(folder, area_um2, perimeter_um, corners=CORNERS, temps=TEMPS, voltages=(1.1, 1.5)):
    """Per-unit figures at the highest voltage and the prediction for one drawn well."""
    head = f"{'corner':<6} {'temp':>5} {'V':>5} {'A/um2':>10} {'A/um':>10} {'F/um2':>10} {'F/um':>10} {'well A':>10} {'well F':>10}"
    lines = [f"n-well of {area_um2:.1f} um2 and {perimeter_um:.1f} um against the substrate, {MODEL}", head]
    for corner in corners:
        for temp in temps:
            junction = load(folder, corner, temp)
            for voltage in voltages:
                area_current, area_capacitance = junction.at(1.0, 0.0, voltage)
                edge_current, edge_capacitance = junction.at(0.0, 1.0, voltage)
                current, capacitance = junction.at(area_um2, perimeter_um, voltage)
                lines.append(
                    f"{corner:<6} {temp:5g} {voltage:5.2f} {area_current:10.3e} {edge_current:10.3e}"
                    f" {area_capacitance:10.3e} {edge_capacitance:10.3e} {current:10.3e} {capacitance:10.3e}"
                )
    return "\n".join(lines)
