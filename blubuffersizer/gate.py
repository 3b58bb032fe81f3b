import math
import re
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from . import ROOT, archive, design, netlist, spice

PFET_PATH = "msky130_fd_pr__pfet_01v8"
NFET_PATH = "msky130_fd_pr__nfet_01v8"
CELLS = {"bdfvf_pair": ("xpair", "in out g y vss"), "bdfvf_mirror": ("xmirror", "y g vss")}
STEP_V = 0.002

# the devices that the gate sweeps, whatever bias the sizing adds
CORE = (*netlist.PAIR, *netlist.MIRROR)


@dataclass(frozen=True)
class Condition:
    name: str
    corner: str
    temp: float
    vin: float


CONDITIONS = (
    Condition("ss_cold", "ss", -40, 1.1),
    Condition("ff_hot", "ff", 125, 1.5),
)

# sweep of the ideal current into out, A
SWEEP = (0.1e-6, 11e-6, 0.1e-6)

LIMITS = {
    "headroom_mv": ("min", 50.0),
    "drain_mv": ("max", 50.0),
    "error_mv": ("max", 10.0),
    "sigma_mv": ("max", 6.0),
}


class GateError(RuntimeError):
    pass


def currents():
    start, stop, step = SWEEP
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


def matching_constants(path=None, kit=None):
    """Threshold matching constants of the kit, V um, keyed by model name."""
    path = Path(path) if path else spice.kit_library(kit).parent / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise GateError(f"{path}: {error}") from error
    found = {}
    for model in (netlist.PFET, netlist.NFET):
        match = re.search(rf"sw_mm_vth0_{model}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise GateError(f"{path}: no matching constant for {model}")
        found[model] = float(match.group(1))
    return found


def finger_paths(sizing):
    """Device paths of every finger, as ngspice names them, per device."""
    paths = {}
    for name in netlist.PAIR:
        device = sizing["devices"][name]
        paths[name] = [f"m.xpair.x{name}_{index}.{PFET_PATH}" for index in range(device.fingers)]
    for name in netlist.MIRROR:
        device = sizing["devices"][name]
        paths[name] = [f"m.xmirror.x{name}_{index}.{NFET_PATH}" for index in range(device.fingers)]
    return paths


def core_circuit(title, section, temp, vin, current, cells_folder, kit=None):
    """Title, models and the core alone, fed by an ideal current into out."""
    return [
        title,
        f'.lib "{spice.kit_library(kit)}" {section}',
        f'.include "{Path(cells_folder) / "bdfvf_pair.spice"}"',
        f'.include "{Path(cells_folder) / "bdfvf_mirror.spice"}"',
        f".temp {temp}",
        f"vin in 0 {vin}",
        "vss vss 0 0",
        f"iout 0 out {current}",
        "xpair in out g y vss bdfvf_pair",
        "xmirror y g vss bdfvf_mirror",
    ]


def deck(sizing, condition, cells_folder, kit=None):
    paths = finger_paths(sizing)
    mn5 = paths["mn5"][0]
    mn5c = paths["mn5c"][0]
    start, stop, step = SWEEP
    sweep = f"dc iout {start} {stop + step / 10} {step}"
    title = f"core sizing gate at {condition.name}"
    lines = core_circuit(title, condition.corner, condition.temp, condition.vin, "1u", cells_folder, kit)
    lines += [
        ".control",
        "set num_threads=1",
        f"save all @{mn5}[vdsat] @{mn5c}[vdsat]",
        sweep,
        "let a = v(xmirror.a)",
        "let b = v(xmirror.b)",
        f"let vdsat5 = @{mn5}[vdsat]",
        f"let vdsat5c = @{mn5c}[vdsat]",
        "write base.raw out in g y a b vdsat5 vdsat5c",
    ]

    # one threshold step on every finger of a device at a time
    for name, fingers in paths.items():
        for finger in fingers:
            lines += [f"let shift = @{finger}[delvto] + {STEP_V}", f"alter @{finger}[delvto] = $&shift"]
        lines += [sweep, f"write shift_{name}.raw out"]
        for finger in fingers:
            lines += [f"let shift = @{finger}[delvto] - {STEP_V}", f"alter @{finger}[delvto] = $&shift"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def evaluate(base, shifted, sizing, constants):
    """Gate figures at every sweep point from the base sweep and the threshold steps."""
    sigma = {}
    for name in CORE:
        device = sizing["devices"][name]
        model = netlist.PFET if name in netlist.PAIR else netlist.NFET
        sigma[name] = constants[model] / math.sqrt(device.width * device.l)
    points = []
    for index, current in enumerate(base["current"]):
        variance = 0.0
        for name, trace in shifted.items():
            sensitivity = (trace[index] - base["out"][index]) / STEP_V
            variance += (sensitivity * sigma[name]) ** 2
        # the cascode must stay saturated above its own source and above MN5's saturation voltage
        floor = max(base["b"][index], base["vdsat5"][index]) + base["vdsat5c"][index]
        points.append(
            {
                "current_ua": current * 1e6,
                "g_v": base["g"][index],
                "headroom_mv": (base["g"][index] - floor) * 1e3,
                "drain_mv": abs(base["a"][index] - base["b"][index]) * 1e3,
                "error_mv": abs(base["out"][index] - base["in"][index]) * 1e3,
                "sigma_mv": math.sqrt(variance) * 1e3,
            }
        )
    return points


def worst(points):
    """Worst value of every gate figure over a sweep, with the current where it occurs."""
    if not points:
        raise GateError("no sweep points")
    result = {}
    for figure, (sense, _) in LIMITS.items():
        pick = min if sense == "min" else max
        chosen = pick(points, key=lambda point: point[figure])
        result[figure] = (chosen[figure], chosen["current_ua"])
    return result


def passes(value, figure):
    sense, limit = LIMITS[figure]
    if math.isnan(value):
        return False
    return value >= limit if sense == "min" else value <= limit


def run_condition(sizing, sizing_path, condition, folder, constants, cells_folder=None, kit=None):
    where = Path(folder) / condition.name
    if cells_folder is None:
        netlist.write_all(sizing_path, where / "cells")
        cells = where / "cells"
    else:
        cells = Path(cells_folder)
    spice.run(deck(sizing, condition, cells, kit), where, "gate")
    base = spice.read_raw(where / "base.raw", ["out", "in", "g", "y", "a", "b", "vdsat5", "vdsat5c"])
    shifted = {
        name: spice.read_raw(where / f"shift_{name}.raw", ["out"])["out"] for name in CORE
    }
    lengths = {len(trace) for trace in shifted.values()} | {len(base["out"])}
    if lengths != {len(currents())}:
        raise GateError(f"{where}: sweeps of {sorted(lengths)} points, {len(currents())} expected")
    base["current"] = currents()
    return evaluate(base, shifted, sizing, constants)


def run(sizing_path=design.CORE, folder=None, conditions=CONDITIONS, cells_folder=None, kit=None, log=print):
    sizing = design.load(sizing_path)
    folder = Path(folder or ROOT / "build" / "gate")
    constants = matching_constants(kit=kit)

    # one ngspice process, in its own folder, for each condition
    jobs = [
        (condition.name, partial(run_condition, sizing, sizing_path, condition, folder, constants, cells_folder, kit))
        for condition in conditions
    ]
    sweeps = archive.run_all(jobs, log, pool_size=max(1, len(jobs)))
    return {condition.name: sweep for condition, sweep in zip(conditions, sweeps)}


def report(results, points=(0.1, 1.0, 2.0, 5.0, 8.0, 11.0)):
    lines = []
    verdict = True
    for name, sweep in results.items():
        lines.append(f"{name}")
        lines.append(f"  {'I uA':>6} {'g V':>7} {'headroom mV':>12} {'drain mV':>9} {'error mV':>9} {'sigma mV':>9}")
        for point in sweep:
            if any(abs(point["current_ua"] - wanted) < 1e-3 for wanted in points):
                lines.append(
                    f"  {point['current_ua']:6.1f} {point['g_v']:7.3f} {point['headroom_mv']:12.1f}"
                    f" {point['drain_mv']:9.1f} {point['error_mv']:9.1f} {point['sigma_mv']:9.2f}"
                )
        for figure, (value, current) in worst(sweep).items():
            ok = passes(value, figure)
            verdict &= ok
            sense, limit = LIMITS[figure]
            bound = ">=" if sense == "min" else "<="
            lines.append(
                f"  worst {figure} = {value:.2f} at {current:.1f} uA ({bound} {limit:g}) {'pass' if ok else 'FAIL'}"
            )
    lines.append(f"GATE {'PASS' if verdict else 'FAIL'}")
    return "\n".join(lines), verdict


def monte_carlo(sizing_path=design.CORE, condition=CONDITIONS[0], current=1e-6, samples=30, folder=None, log=print):
    """Output errors in mV of the core over fixed-seed mismatch samples of the kit."""
    folder = Path(folder or ROOT / "build" / "gate" / f"mc_{condition.name}")
    progress = archive.Progress(1, log)
    netlist.write_all(sizing_path, folder / "cells")
    title = f"core mismatch at {condition.name}"
    lines = core_circuit(title, f"{condition.corner}_mm", condition.temp, condition.vin, current, folder / "cells")
    lines += [
        ".control",
        "set num_threads=1",
        "let sample = 1",
        f"while sample <= {samples}",
        "  setseed $&sample",
        "  mc_source",
        "  op",
        "  let error = (v(out) - v(in)) * 1000",
        '  echo "sample $&sample error_mv = $&error"',
        "  let sample = sample + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    text = spice.run("\n".join(lines), folder, "mc")
    values = [float(match) for match in re.findall(r"^sample \d+ error_mv = (\S+)", text, re.M)]
    if len(values) != samples:
        raise GateError(f"{folder}: {len(values)} of {samples} mismatch samples printed")
    progress(f"mc_{condition.name}")
    return values
