import csv
import io
import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ROOT, archive, spice

COMMAND = "python -m blubuffersizer margins"
BENCHES = ROOT / "study" / "sram8t"
CELL = ROOT / "cells" / "sram8t_cell.spice"
FOLDER = ROOT / "build" / "margins"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
VDD = 1.8
RAIL_LEVELS = (1.8, 1.5, 1.4, 1.3, 1.2, 1.1)

# the buffered rail at the bottom of the buffer's input range, less its follower error
RAIL_FLOOR = 1.1 - 0.040

# both states hold from this hold SNM up, V
HOLD_THRESHOLD = 0.005

# differences of the rotated curves below this are taken as a crossing, V
FLOOR = 1e-4

# a falling curve may rise by this much between points, V
RIPPLE = 1e-4

# butterfly and noise-source readings of the hold SNM at tt, 27 C, 1.8 V, V
AGREEMENT = 0.005

MIN_POINTS = 11
SQRT2 = math.sqrt(2.0)
NODES = ["v(vdda)", "v(xa.q)", "v(xa.qb)", "v(xb.qb)", "v(xb.q)"]


class MarginError(RuntimeError):
    pass


# transfer curves and the butterfly


def transfer(inputs, outputs, vdda, name="curve"):
    """One checked voltage-transfer curve: input strictly rising over 0 to vdda, output falling."""
    try:
        x = np.asarray(inputs, dtype=float)
        y = np.asarray(outputs, dtype=float)
    except (TypeError, ValueError) as error:
        raise MarginError(f"{name}: values are not numbers ({error})") from error
    if x.ndim != 1 or x.shape != y.shape:
        raise MarginError(f"{name}: input and output are not two lists of one length")
    if x.size < MIN_POINTS:
        raise MarginError(f"{name}: {x.size} points, fewer than {MIN_POINTS}")
    if not (math.isfinite(vdda) and vdda > 0):
        raise MarginError(f"{name}: rail {vdda} V is not a positive voltage")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MarginError(f"{name}: holds values that are not finite")
    if not np.all(np.diff(x) > 0):
        raise MarginError(f"{name}: input does not rise at every point")
    span = 1e-3 * vdda
    if abs(x[0]) > span or abs(x[-1] - vdda) > span:
        raise MarginError(f"{name}: input covers {x[0]:.4g} V to {x[-1]:.4g} V, not 0 to {vdda:g} V")
    if y.min() < -10 * span or y.max() > vdda + 10 * span:
        raise MarginError(f"{name}: output leaves the rails 0 to {vdda:g} V")
    rise = np.diff(y)
    if rise.max() > RIPPLE or np.any(rise >= np.diff(x)):
        index = int(np.argmax(rise))
        raise MarginError(f"{name}: output rises by {rise[index] * 1e3:.3g} mV at {x[index + 1]:.4g} V")
    return x, y


@dataclass(frozen=True)
class Lobe:
    side: float
    corner: tuple = (math.nan, math.nan)


@dataclass(frozen=True)
class Butterfly:
    """Largest squares of both lobes, V, with their lower-left corners in the (q, qb) plane."""

    q_low: Lobe
    q_high: Lobe
    vdda: float

    @property
    def snm(self):
        return min(self.q_low.side, self.q_high.side)


def rotated(x, y):
    return (y - x) / SQRT2, (x + y) / SQRT2


def butterfly(right, left, vdda):
    """Lobes of the butterfly of two halves.

    right is (q, qb) of the half that drives qb from q, left is (qb, q) of the
    half that drives q from qb. In coordinates turned by 45 degrees the side of
    a square between the curves is their distance along the diagonal over sqrt 2.
    A lobe counts only when the curves cross at both its ends.
    """
    q, qb = transfer(*right, vdda, "right half")
    qb_in, q_out = transfer(*left, vdda, "left half")
    v_right, w_right = rotated(q, qb)
    v_left, w_left = rotated(q_out, qb_in)

    # qb - q falls along the right curve and rises along the left one
    v_right, w_right = v_right[::-1], w_right[::-1]
    low, high = max(v_right[0], v_left[0]), min(v_right[-1], v_left[-1])
    if not low < high:
        raise MarginError("the two halves share no stretch of the diagonal")
    v = np.union1d(v_right, v_left)
    v = np.concatenate(([low], v[(v > low) & (v < high)], [high]))
    upper = np.interp(v, v_right, w_right)
    lower = np.interp(v, v_left, w_left)
    gap = upper - lower

    # runs of one sign of the gap, a run of 0 standing for a crossing
    sign = np.where(gap > FLOOR, 1, np.where(gap < -FLOOR, -1, 0))
    edges = np.nonzero(np.diff(sign))[0] + 1
    runs = [(part[0], part[-1], sign[part[0]]) for part in np.split(np.arange(len(v)), edges)]

    # a state's lobe is the first run past the crossing nearest its own corner, so
    # that a third state between the two (curves that cross five times) is not
    # taken for either. The right curve lies above the left one in the q-low lobe
    def lobe(order, expected):
        found = [run for run in order[1:] if run[2] != 0]
        if not found:
            return Lobe(0.0)
        start, stop, side_sign = found[0]
        closed = start > 0 and stop < len(v) - 1
        beyond = v[stop] if expected > 0 else -v[start]
        if side_sign != expected or not closed or beyond <= 0:
            return Lobe(0.0)
        index = start + int(np.argmax(np.abs(gap[start : stop + 1])))
        w = min(upper[index], lower[index])
        return Lobe(abs(gap[index]) / SQRT2, ((w - v[index]) / SQRT2, (w + v[index]) / SQRT2))

    return Butterfly(lobe(runs[::-1], 1), lobe(runs, -1), vdda)


# write trip, noise sources and retention


def crossing(x, y, level):
    """x where y passes level between the last two points, by linear interpolation."""
    (x0, x1), (y0, y1) = x, y
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def checked(name, *arrays):
    try:
        arrays = [np.asarray(values, dtype=float) for values in arrays]
    except (TypeError, ValueError) as error:
        raise MarginError(f"{name}: values are not numbers ({error})") from error
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < MIN_POINTS:
        raise MarginError(f"{name}: traces are not lists of one length of at least {MIN_POINTS} points")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MarginError(f"{name}: holds values that are not finite")
    return arrays


def write_trip(line, node, vdda, name="write"):
    """Bit-line voltage at which a one on node flips while line falls, V; 0 when it never flips."""
    line, node = checked(name, line, node)
    half = vdda / 2
    falling = np.nonzero(line < vdda * (1 - 1e-6))[0]
    if falling.size == 0 or falling[0] == 0 or not np.all(np.diff(line[falling[0] - 1 :]) <= 1e-9):
        raise MarginError(f"{name}: the bit line does not fall from {vdda:g} V once")
    if line[-1] > 1e-3 * vdda:
        raise MarginError(f"{name}: the bit line stops at {line[-1]:.4g} V, not 0")
    if np.any(node[: falling[0]] <= half):
        raise MarginError(f"{name}: the cell does not hold a one before the write")
    low = np.nonzero(node <= half)[0]
    if low.size == 0:
        return 0.0
    flip = low[0]
    if np.any(node[flip:] > half):
        raise MarginError(f"{name}: the cell flips back after the write")
    return crossing(line[flip - 1 : flip + 1], node[flip - 1 : flip + 1], half)


def noise_margins(noise, q, vdda, name="noise"):
    """Noise voltages at which q flips up on the rising ramp and down on the falling one, as margins, V."""
    noise, q = checked(name, noise, q)
    half = vdda / 2
    peak = int(np.argmax(noise))
    up, down = slice(0, peak + 1), slice(peak, None)
    if not (np.all(np.diff(noise[up]) > 0) and np.all(np.diff(noise[down]) < 0)) or peak == len(noise) - 1:
        raise MarginError(f"{name}: the noise source does not rise and then fall")
    if q[0] >= half:
        raise MarginError(f"{name}: q does not start low")
    margins = []
    for part, flipped in ((up, q[up] > half), (down, q[down] < half)):
        where = np.nonzero(flipped)[0]
        if where.size == 0:
            raise MarginError(f"{name}: the cell does not flip on the {'rising' if part is up else 'falling'} ramp")
        index = part.start + where[0]
        margins.append(crossing(noise[index - 1 : index + 1], q[index - 1 : index + 1], half))
    return margins[0], -margins[1]


def retention_voltage(levels, snms, threshold=HOLD_THRESHOLD):
    """Lowest vdda from which the hold SNM stays at or above threshold, interpolated between levels, V."""
    try:
        levels, snms = np.asarray(levels, dtype=float), np.asarray(snms, dtype=float)
    except (TypeError, ValueError) as error:
        raise MarginError(f"retention sweep: values are not numbers ({error})") from error
    if levels.ndim != 1 or levels.shape != snms.shape or levels.size < 2:
        raise MarginError("retention sweep: levels and margins are not two lists of one length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(snms))):
        raise MarginError("retention sweep: holds values that are not finite")
    if not np.all(np.diff(levels) > 0):
        raise MarginError("retention sweep: levels do not rise")
    failing = np.nonzero(snms < threshold)[0]
    if failing.size == 0:
        raise MarginError(
            f"retention sweep: the cell holds at {levels[0]:g} V, the lowest level, so the DRV lies below it"
        )
    last = failing[-1]
    if last == len(levels) - 1:
        raise MarginError(f"retention sweep: the cell does not hold at {levels[-1]:g} V, the highest level")
    return crossing(levels[last : last + 2], snms[last : last + 2], threshold)


def least(rows, key):
    return min(rows, key=lambda row: row[key])


def greatest(rows, key):
    return max(rows, key=lambda row: row[key])


# benches


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: int

    @property
    def name(self):
        return f"{self.corner} {self.temp} C"

    @property
    def folder(self):
        return f"{self.corner}_{self.temp}"


def deck(bench, condition, cell=CELL, kit=None, benches=BENCHES):
    """A bench of the study at one corner and temperature, with absolute paths to the models and the cell."""
    path = Path(benches) / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror or error}") from error
    cell = Path(cell).absolute()
    if not cell.is_file():
        raise MarginError(
            f"the schematic {cell} is missing; write it with"
            " 'python -m blubuffersizer --design designs/sram8t.toml netlist'"
        )
    library = spice.kit_root(kit) / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not library.is_file():
        raise MarginError(f"kit model library {library} is missing")
    if condition.corner not in CORNERS:
        raise MarginError(f"unknown corner {condition.corner}; the study has {', '.join(CORNERS)}")
    models = r'^\.lib\s+"\$PDK_ROOT/sky130A/libs\.tech/ngspice/sky130\.lib\.spice"\s+tt\s*$'
    for pattern, line in (
        (models, f'.lib "{library}" {condition.corner}'),
        (r"^\.include\s+cells/sram8t_cell\.spice\s*$", f'.include "{cell}"'),
        (r"^\.temp\s+27\s*$", f".temp {condition.temp}"),
    ):
        text, count = re.subn(pattern, lambda match: line, text, flags=re.M)
        if count != 1:
            raise MarginError(f"{path}: {count} lines match {pattern}, not one")
    return text


def traces(folder, name, names):
    try:
        found = spice.read_raw(Path(folder) / f"{name}.raw", names)
    except spice.SpiceError as error:
        raise MarginError(str(error)) from error
    return {key: np.asarray(values) for key, values in found.items()}


def by_level(found):
    """Sweeps of a nested dc run, one per vdda level, as (level, traces)."""
    rail = found["v(vdda)"]
    edges = np.nonzero(np.abs(np.diff(rail)) > 1e-9)[0] + 1
    parts = []
    for part in np.split(np.arange(rail.size), edges):
        level = float(rail[part[0]])
        parts.append((round(level, 6), {key: values[part] for key, values in found.items()}))
    levels = [level for level, _ in parts]
    if len(set(levels)) != len(levels):
        raise MarginError("the rail returns to a level it was swept at")
    return parts


def halves(found, level, right=("v(xa.q)", "v(xa.qb)"), left=("v(xb.qb)", "v(xb.q)")):
    return butterfly((found[right[0]], found[right[1]]), (found[left[0]], found[left[1]]), level)


@dataclass
class Result:
    condition: Condition
    bench: str
    figures: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)


def run_hold(condition, folder, cell=CELL, kit=None):
    spice.run(deck("hold", condition, cell, kit), folder, "hold")
    result = Result(condition, "hold")
    levels = {}
    for level, found in by_level(traces(folder, "hold", NODES)):
        levels[level] = halves(found, level)
        result.curves[level] = found
    missing = [level for level in RAIL_LEVELS if level not in levels]
    if missing:
        raise MarginError(f"hold bench swept no rail at {', '.join(f'{level:g}' for level in missing)} V")
    result.figures["hold"] = {level: levels[level] for level in RAIL_LEVELS}

    sweep = by_level(traces(folder, "retention", NODES))
    retention = [(level, halves(found, level).snm) for level, found in sweep]
    result.figures["retention"] = retention
    result.figures["drv"] = retention_voltage(*zip(*retention))
    result.curves["retention"] = dict(sweep)
    return result


def run_half_select(condition, folder, cell=CELL, kit=None):
    spice.run(deck("half_select", condition, cell, kit), folder, "half_select")
    found = traces(folder, "half_select", NODES)
    result = Result(condition, "half_select", curves={VDD: found})
    result.figures["half_select"] = halves(found, VDD)
    return result


def run_write(condition, folder, cell=CELL, kit=None):
    spice.run(deck("write", condition, cell, kit), folder, "write")
    trip = traces(folder, "write_trip", ["v(fall)", "v(xl.q)", "v(xr.qb)"])
    sides = {
        "bl": write_trip(trip["v(fall)"], trip["v(xl.q)"], VDD, f"{condition.name} write through bl"),
        "blb": write_trip(trip["v(fall)"], trip["v(xr.qb)"], VDD, f"{condition.name} write through blb"),
    }

    # a write that flipped must leave no lobe of the old state with the bit line at 0
    names = [f"v(x{copy}.{node})" for copy in "abcd" for node in ("q", "qb")]
    found = traces(folder, "write_butterfly", ["v(vdda)", *names])
    old = {
        "bl": halves(found, VDD).q_high.side,
        "blb": halves(found, VDD, ("v(xc.q)", "v(xc.qb)"), ("v(xd.qb)", "v(xd.q)")).q_low.side,
    }
    for side, trip_level in sides.items():
        if (trip_level > 0) != (old[side] == 0):
            raise MarginError(
                f"{condition.name} write through {side}: the trip at {trip_level * 1e3:.1f} mV disagrees with the"
                f" write butterfly, whose old state has a lobe of {old[side] * 1e3:.1f} mV"
            )
    result = Result(condition, "write", curves={VDD: found})
    result.figures["write"] = sides
    return result


def run_noise(condition, folder, cell=CELL, kit=None):
    spice.run(deck("noise", condition, cell, kit), folder, "noise")
    found = traces(folder, "noise", ["v(noise)", "v(xb.q)"])
    result = Result(condition, "noise")
    result.figures["noise"] = noise_margins(found["v(noise)"], found["v(xb.q)"], VDD, f"{condition.name} noise")
    return result


RUNS = {"hold": run_hold, "write": run_write, "half_select": run_half_select, "noise": run_noise}


def mv(value):
    return f"{value * 1e3:.0f} mV"


def line(result):
    figures = result.figures
    if result.bench == "hold":
        hold = figures["hold"]
        low = min(RAIL_LEVELS)
        text = f"hold  SNM {mv(hold[VDD].snm)} at 1.8 V, {mv(hold[low].snm)} at {low:g} V  DRV {mv(figures['drv'])}"
    elif result.bench == "write":
        text = f"write  trip {mv(figures['write']['bl'])} on bl, {mv(figures['write']['blb'])} on blb"
    elif result.bench == "half_select":
        text = f"half-select 1.8 V  SNM {mv(figures['half_select'].snm)}"
    else:
        low, high = figures["noise"]
        text = f"noise sources 1.8 V  flips at +{mv(low)} and -{mv(high)}"
    return f"{result.condition.name} {text}"


# the study


@dataclass
class Study:
    results: list
    cell: Path
    schematic: str = ""

    def of(self, bench):
        return [result for result in self.results if result.bench == bench]

    def find(self, bench, corner, temp):
        for result in self.of(bench):
            if (result.condition.corner, result.condition.temp) == (corner, temp):
                return result
        raise MarginError(f"the study has no {bench} run at {corner} {temp} C")

    def rows(self):
        rows = []
        for result in self.results:
            base = {"corner": result.condition.corner, "temp_c": result.condition.temp}
            figures = result.figures
            if result.bench == "hold":
                for level, lobes in figures["hold"].items():
                    rows.append({**base, "vdda_v": level, "figure": "hold_snm", "value": lobes.snm})
                rows.append({**base, "vdda_v": "", "figure": "drv", "value": figures["drv"]})
            elif result.bench == "write":
                rows.append({**base, "vdda_v": VDD, "figure": "write_margin", "value": min(figures["write"].values())})
            elif result.bench == "half_select":
                rows.append({**base, "vdda_v": VDD, "figure": "half_select_snm", "value": figures["half_select"].snm})
            else:
                rows.append({**base, "vdda_v": VDD, "figure": "noise_snm", "value": min(figures["noise"])})
        return rows

    def worst(self):
        rows = self.rows()

        def pick(figure, choose, vdda=None):
            chosen = [row for row in rows if row["figure"] == figure and (vdda is None or row["vdda_v"] == vdda)]
            if not chosen:
                raise MarginError(f"the study has no {figure} figure")
            return choose(chosen, "value")

        return {
            "hold_1v8": pick("hold_snm", least, VDD),
            "hold_1v1": pick("hold_snm", least, min(RAIL_LEVELS)),
            "write_margin": pick("write_margin", least),
            "half_select_snm": pick("half_select_snm", least),
            "drv": pick("drv", greatest),
        }

    def check(self):
        """Butterfly and noise-source readings of both lobes at tt, 27 C, 1.8 V."""
        lobes = self.find("hold", "tt", 27).figures["hold"][VDD]
        low, high = self.find("noise", "tt", 27).figures["noise"]
        pairs = {"q low": (lobes.q_low.side, low), "q high": (lobes.q_high.side, high)}
        for state, (square, noise) in pairs.items():
            if abs(square - noise) > AGREEMENT:
                raise MarginError(
                    f"hold SNM of the {state} state at tt 27 C 1.8 V: {square * 1e3:.1f} mV from the butterfly,"
                    f" {noise * 1e3:.1f} mV from the noise sources, more than {AGREEMENT * 1e3:g} mV apart"
                )
        return pairs


def jobs_of(corners=CORNERS, temps=TEMPS):
    benches = ("hold", "write", "half_select")
    jobs = [(bench, Condition(corner, temp)) for corner in corners for temp in temps for bench in benches]
    return jobs + [("noise", Condition("tt", 27))]


def study(folder=FOLDER, cell=CELL, kit=None, pool_size=2, log=print, jobs=None):
    """Every run of the study in its own folder under folder; on a failure the others are removed and its log kept."""
    if pool_size < 1:
        raise MarginError(f"{pool_size} workers; the study needs at least one")
    folder = Path(folder).absolute()
    cell = Path(cell).absolute()
    jobs = jobs if jobs is not None else jobs_of()
    runs = [folder / f"{condition.folder}_{bench}" for bench, condition in jobs]
    existed = folder.exists()
    progress = archive.Progress(len(jobs), log)

    try:
        schematic = cell.read_text()
    except OSError as error:
        raise MarginError(f"the schematic {cell} cannot be read ({error.strerror or error})") from error

    def attempt(bench, condition, run):
        shutil.rmtree(run, ignore_errors=True)
        run.mkdir(parents=True)

        # each run includes its own copy, so a schematic rewritten during the study cannot mix two sizings
        copy = run / cell.name
        copy.write_text(schematic)
        return RUNS[bench](condition, run, copy, kit)

    results = []
    failed = None
    try:
        with ThreadPoolExecutor(max_workers=pool_size) as pool:
            futures = {}
            for (bench, condition), run in zip(jobs, runs):
                futures[pool.submit(attempt, bench, condition, run)] = (bench, condition, run)
            try:
                for future in as_completed(futures):
                    bench, condition, run = futures[future]
                    try:
                        result = future.result()
                    except Exception as problem:
                        name = f"{condition.name} {bench.replace('_', '-')}"
                        wrapped, failed = archive.failure(name, problem, run, MarginError)
                        raise wrapped from problem
                    results.append(result)
                    progress(line(result))
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
    except BaseException:
        # the pool has drained, so no run still writes into what is removed here
        for run in runs:
            if run != failed:
                shutil.rmtree(run, ignore_errors=True)
        if not existed and failed is None:
            shutil.rmtree(folder, ignore_errors=True)
        raise
    order = {job: index for index, job in enumerate(jobs)}
    results.sort(key=lambda result: order[(result.bench, result.condition)])
    finished = Study(results, cell, schematic)
    if any(bench == "noise" for bench, _ in jobs):
        finished.check()
    return finished


# outputs


def csv_text(study_):
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(["corner", "temp_c", "vdda_v", "figure", "value_mv"])
    for row in study_.rows():
        vdda = f"{row['vdda_v']:g}" if row["vdda_v"] != "" else ""
        writer.writerow([row["corner"], row["temp_c"], vdda, row["figure"], f"{row['value'] * 1e3:.1f}"])
    return handle.getvalue()


def summary(study_):
    worst = study_.worst()
    names = {
        "hold_1v8": "least hold SNM at 1.8 V",
        "hold_1v1": "least hold SNM at 1.1 V",
        "write_margin": "least write-trip bit-line voltage",
        "half_select_snm": "least half-select SNM",
        "drv": "greatest DRV",
    }
    lines = []
    for key, text in names.items():
        row = worst[key]
        lines.append(f"{text}: {row['value'] * 1e3:.1f} mV at {row['corner']} {row['temp_c']} C")
    headroom = RAIL_FLOOR - worst["drv"]["value"]
    lines.append(f"buffered rail {RAIL_FLOOR:.2f} V over the greatest DRV: {headroom * 1e3:.0f} mV")
    if any(result.bench == "noise" for result in study_.results):
        for state, (square, noise) in study_.check().items():
            lines.append(f"tt 27 C 1.8 V {state}: butterfly {square * 1e3:.1f} mV, noise sources {noise * 1e3:.1f} mV")
    return "\n".join(lines)


def chart(study_, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Rectangle

    figure, (nominal, retention) = pyplot.subplots(1, 2, figsize=(10, 5))

    def draw(axes, found, level, colors, label, squares=True):
        lobes = halves(found, level)
        axes.plot(found["v(xa.q)"], found["v(xa.qb)"], color=colors[0], label=f"{label}, qb against q")
        axes.plot(found["v(xb.q)"], found["v(xb.qb)"], color=colors[1], linestyle="--", label=f"{label}, q against qb")
        if squares:
            for lobe in (lobes.q_low, lobes.q_high):
                if lobe.side > 0:
                    axes.add_patch(Rectangle(lobe.corner, lobe.side, lobe.side, fill=False, color="0.4", linewidth=0.8))
        return lobes

    hold = study_.find("hold", "tt", 27)
    lobes = draw(nominal, hold.curves[VDD], VDD, ("tab:blue", "tab:red"), "vdda 1.8 V")
    nominal.set_title(f"tt, 27 C, vdda 1.8 V: hold SNM {lobes.snm * 1e3:.0f} mV")

    worst = max(study_.of("hold"), key=lambda result: result.figures["drv"])
    drv = worst.figures["drv"]
    sweep = worst.curves["retention"]
    levels = sorted(sweep)

    # a level well above the DRV, the first that holds and one where no lobe is left
    above = min(level for level in levels if level >= drv)
    top = min(levels, key=lambda level: abs(level - (drv + 0.05)))
    below = min(levels, key=lambda level: abs(level - (drv - 0.02)))
    shown = ((top, ("tab:blue", "tab:red")), (above, ("tab:green", "tab:purple")), (below, ("0.45", "0.65")))
    for level, colors in shown:
        draw(retention, sweep[level], level, colors, f"vdda {level * 1e3:.0f} mV")
    retention.set_title(f"{worst.condition.corner}, {worst.condition.temp} C: DRV {drv * 1e3:.0f} mV")

    for axes in (nominal, retention):
        axes.set_xlabel("q (V)")
        axes.set_ylabel("qb (V)")
        axes.set_aspect("equal")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Description": f"generated by {COMMAND}"})
    pyplot.close(figure)


def write_outputs(study_, table, plot=None):
    """The CSV and, when asked, the chart, both in place only once both are complete."""
    paths = [Path(table)] + ([Path(plot)] if plot else [])
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
    staged_table = paths[0].with_name(f".{paths[0].name}.part")
    staged_plot = paths[1].with_name(f".{paths[1].name}.part.png") if plot else None
    try:
        staged_table.write_text(csv_text(study_))
        if plot:
            chart(study_, staged_plot)
    except BaseException:
        for path in (staged_table, staged_plot):
            if path is not None:
                path.unlink(missing_ok=True)
        raise
    os.replace(staged_table, paths[0])
    if plot:
        os.replace(staged_plot, paths[1])
    return paths
