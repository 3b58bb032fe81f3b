import time
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from . import ROOT, archive, spice

COMMAND = "python -m blubuffersizer plots"
CELLS_FOLDER = ROOT / "cells"
CELLS = ("bdfvf", "bdfvf_pair", "bdfvf_mirror", "bdfvf_load", "iref_resistor")
EXTRACTED = ROOT / "build" / "extracted" / "bdfvf.spice"
BENCHES = ROOT / "benches"
FOLDER = ROOT / "build" / "plots"
OUT = ROOT / "doc"
NETLISTS = ("schematic", "extracted")

CORNER = "tt"
TEMP = 27
VDD = 1.8
VIN = 1.3
RELTOL = 1e-5
LEVELS = tuple(round(1.1 + 0.025 * step, 3) for step in range(17))

# the load of the chart: -10 uA, a step to +10 uA at 10 us, held to 30 us,
# and a ramp back to -10 uA, in place of the DC levels of benches/load.sp
STEP_SOURCE = "iload out 0 dc 0 pwl(0 0 2u -10u 10u -10u 10.1u 10u 30u 10u 70u -10u 75u -10u)"

# windows of that load, in seconds; the first starts at the edge of the step
STEP = (10e-6, 25e-6)
SETTLED = (25e-6, 30e-6)
RAMP = (30e-6, 75e-6)

# deviation shown in the detail panel of the load step, in mV
DETAIL = 20

STYLES = {"schematic": {"color": "tab:blue", "linestyle": "-"}, "extracted": {"color": "tab:red", "linestyle": "--"}}
CONDITION = f"{CORNER}, {TEMP} C, VDD {VDD:g} V"


class PlotError(RuntimeError):
    pass


@dataclass
class Run:
    netlist: str
    seconds: float
    traces: dict = field(default_factory=dict)
    warnings: list = field(default_factory=list)


def includes(netlist, cells_folder=CELLS_FOLDER, extracted=None):
    if netlist == "schematic":
        return [f'.include "{Path(cells_folder) / f"{cell}.spice"}"' for cell in CELLS]
    if netlist == "extracted":
        extracted = Path(extracted or EXTRACTED)
        if not extracted.is_file():
            raise PlotError(
                f"the extracted netlist {extracted} is missing; run `signoff extract signoff/bdfvf.toml bdfvf` first"
            )
        return [f'.include "{extracted}"']
    raise PlotError(f"unknown netlist {netlist}; the plots know {', '.join(NETLISTS)}")


def bench_circuit(name, benches=BENCHES):
    """The circuit of a bench, without its title line and its control block."""
    path = Path(benches) / f"{name}.sp"
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise PlotError(f"{path} has no .control block")
    return lines[1 : starts[0]]


def header(title, netlist, params, cells_folder, extracted, kit):
    lines = [title, f'.lib "{spice.kit_library(kit)}" {CORNER}', *includes(netlist, cells_folder, extracted)]
    lines += [f".temp {TEMP}", ".param " + " ".join(f"{name}={value:g}" for name, value in params.items())]

    # from the nodeset of the benches, Newton stops about 0.08 mV short of the
    # operating point at the default reltol, so the tolerance is tightened
    lines.append(f".option reltol={RELTOL:g}")
    return lines


def transfer_deck(netlist, levels=LEVELS, cells_folder=CELLS_FOLDER, extracted=None, kit=None, benches=BENCHES):
    title = f"bdfvf transfer of the {netlist} netlist at {CORNER}, {TEMP} C"
    lines = header(title, netlist, {"vdd": VDD}, cells_folder, extracted, kit)
    lines += bench_circuit("dc", benches)
    lines += [".control", "set num_threads=1", "alterparam tn = $temp"]
    for index, level in enumerate(levels):
        lines += [f"alterparam level = {level:g}", "reset", "op", f"write point{index:02d}.raw v(in) v(out)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def load_deck(netlist, cells_folder=CELLS_FOLDER, extracted=None, kit=None, benches=BENCHES):
    title = f"bdfvf load step of the {netlist} netlist at {CORNER}, {TEMP} C"
    lines = header(title, netlist, {"vdd": VDD, "vin": VIN}, cells_folder, extracted, kit)
    circuit = bench_circuit("load", benches)
    sources = [index for index, line in enumerate(circuit) if line.lower().startswith("iload ")]
    if len(sources) != 1:
        raise PlotError(f"the load bench in {benches} has {len(sources)} lines of iload, where the chart needs one")
    circuit[sources[0]] = STEP_SOURCE
    lines += circuit
    lines += [".control", "set num_threads=1", "alterparam tn = $temp", "reset", "op", "write rest.raw v(out)"]
    lines += ["save v(out) @iload[current]", "tran 200n 75u", "let il = @iload[current]", "write step.raw v(out) il"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def warnings(text):
    return sorted({line.strip() for line in text.splitlines() if line.strip().lower().startswith("warning")})


def run_transfer(netlist, folder, levels=LEVELS, **options):
    folder = Path(folder)
    deck = transfer_deck(netlist, levels, **options)
    start = time.monotonic()
    text = spice.run(deck, folder, "transfer")
    seconds = time.monotonic() - start
    vin, vout = [], []
    for index in range(len(levels)):
        point = spice.read_raw(folder / f"point{index:02d}.raw", ["in", "out"])
        vin.append(point["in"][0])
        vout.append(point["out"][0])

    # a level that did not take would repeat the last point
    for level, value in zip(levels, vin):
        if abs(level - value) > 1e-9:
            raise PlotError(f"{netlist} transfer ran at Vin = {value:g} V where {level:g} V was set")
    error = [(out - into) * 1e3 for into, out in zip(vin, vout)]
    return Run(netlist, seconds, {"vin": vin, "vout": vout, "error_mv": error}, warnings(text))


def run_load(netlist, folder, **options):
    folder = Path(folder)
    deck = load_deck(netlist, **options)
    start = time.monotonic()
    text = spice.run(deck, folder, "load")
    seconds = time.monotonic() - start
    rest = spice.read_raw(folder / "rest.raw", ["out"])["out"][0]
    step = spice.read_raw(folder / "step.raw", ["time", "out", "il"])
    deviation = [(value - rest) * 1e3 for value in step["out"]]
    traces = {"time": step["time"], "load": step["il"], "rest": rest, "deviation_mv": deviation}
    return Run(netlist, seconds, traces, warnings(text))


def worst_in(run, window):
    start, stop = window
    values = [value for time_s, value in zip(run.traces["time"], run.traces["deviation_mv"]) if start <= time_s <= stop]
    if not values:
        raise PlotError(f"{run.netlist} load step has no point between {start * 1e6:g} and {stop * 1e6:g} us")
    return max(values, key=abs)


def summary(transfers, loads):
    lines = []
    for run in transfers:
        errors = run.traces["error_mv"]
        index = max(range(len(errors)), key=lambda position: abs(errors[position]))
        lines.append(
            f"{run.netlist:10} transfer: worst error {errors[index]:+.3f} mV at Vin = {run.traces['vin'][index]:g} V"
            f" ({run.seconds:.1f} s)"
        )
    for run in loads:
        lines.append(
            f"{run.netlist:10} load step: rest {run.traces['rest']:.5f} V, peak {worst_in(run, STEP):+.1f} mV,"
            f" settled {worst_in(run, SETTLED):+.3f} mV, ramp {worst_in(run, RAMP):+.3f} mV ({run.seconds:.1f} s)"
        )
    for run in [*transfers, *loads]:
        for line in run.warnings:
            lines.append(f"{run.netlist:10} ngspice: {line}")
    return "\n".join(lines)


def table_csv(runs, header, columns):
    """One line per point of every run; columns are (trace, scale, format)."""
    lines = [f"# generated by `{COMMAND}`; do not edit", header]
    for run in runs:
        for values in zip(*(run.traces[name] for name, _, _ in columns)):
            fields = [f"{value * scale:{form}}" for value, (_, scale, form) in zip(values, columns)]
            lines.append(",".join([run.netlist, *fields]))
    return "\n".join(lines) + "\n"


def transfer_csv(runs):
    columns = (("vin", 1, ".4f"), ("vout", 1, ".6f"), ("error_mv", 1, ".4f"))
    return table_csv(runs, "netlist,vin_v,vout_v,error_mv", columns)


def load_csv(runs):
    columns = (("time", 1e6, ".4f"), ("load", 1e6, ".4f"), ("deviation_mv", 1, ".4f"))
    return table_csv(runs, "netlist,time_us,load_ua,deviation_mv", columns)


def transfer_chart(runs, path):
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5.5), sharex=True, constrained_layout=True)
    top.plot([LEVELS[0], LEVELS[-1]], [LEVELS[0], LEVELS[-1]], color="0.6", linewidth=0.8, label="Vout = Vin")
    for run in runs:
        style = STYLES[run.netlist]
        top.plot(run.traces["vin"], run.traces["vout"], marker="o", markersize=3, label=run.netlist, **style)
        bottom.plot(run.traces["vin"], run.traces["error_mv"], marker="o", markersize=3, label=run.netlist, **style)
    top.set_title(f"bdfvf output against input, no load ({CONDITION})")
    top.set_ylabel("Vout (V)")
    top.legend()
    bottom.axhline(0, color="0.6", linewidth=0.8)
    bottom.set_xlabel("Vin (V)")
    bottom.set_ylabel("Vout - Vin (mV)")
    bottom.legend()
    for axis in (top, bottom):
        axis.grid(True, color="0.9")
    figure.savefig(path, dpi=110, metadata={"Description": f"generated by {COMMAND}"})
    pyplot.close(figure)


def load_chart(runs, path):
    from matplotlib import pyplot

    figure, (top, middle, bottom) = pyplot.subplots(
        3, 1, figsize=(6, 7), sharex=True, constrained_layout=True, gridspec_kw={"height_ratios": [1, 2, 2]}
    )

    # the stimulus is the same on both netlists
    first = runs[0]
    top.plot([t * 1e6 for t in first.traces["time"]], [i * 1e6 for i in first.traces["load"]], color="0.3")
    top.set_ylabel("IL (uA)")
    top.set_title(f"bdfvf load step, Vin {VIN:g} V ({CONDITION})")
    for run in runs:
        times = [t * 1e6 for t in run.traces["time"]]
        label = f"{run.netlist}, rest {run.traces['rest']:.4f} V"
        for axis in (middle, bottom):
            axis.plot(times, run.traces["deviation_mv"], label=label, **STYLES[run.netlist])
    middle.set_ylabel("Vout - Vout at rest (mV)")
    middle.legend()
    bottom.set_ylim(-DETAIL, DETAIL)
    bottom.set_ylabel("detail (mV)")
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.axhline(0, color="0.6", linewidth=0.8)
        axis.grid(True, color="0.9")
    figure.savefig(path, dpi=110, metadata={"Description": f"generated by {COMMAND}"})
    pyplot.close(figure)


def build(out=OUT, folder=FOLDER, cells_folder=CELLS_FOLDER, extracted=None, kit=None, log=print):
    """Both figures and their CSV files, written only once every run has succeeded."""
    import matplotlib

    matplotlib.use("Agg")

    # fail before any run when a netlist is missing
    for netlist in NETLISTS:
        includes(netlist, cells_folder, extracted)
    spice.kit_library(kit)

    folder = Path(folder)
    options = {"cells_folder": cells_folder, "extracted": extracted, "kit": kit}
    jobs = [
        (f"{name}_{netlist}", partial(function, netlist, folder / f"{name}_{netlist}", **options))
        for name, function in (("transfer", run_transfer), ("load", run_load))
        for netlist in NETLISTS
    ]
    runs = archive.run_all(jobs, log)
    transfers, loads = runs[: len(NETLISTS)], runs[len(NETLISTS) :]

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = [out / "bdfvf_transfer.png", out / "bdfvf_transfer.csv", out / "bdfvf_load_step.png", out / "bdfvf_load_step.csv"]
    transfer_chart(transfers, paths[0])
    paths[1].write_text(transfer_csv(transfers))
    load_chart(loads, paths[2])
    paths[3].write_text(load_csv(loads))
    log(summary(transfers, loads))
    return paths
