import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

from . import ROOT, design


class OutputError(ValueError):
    pass


def writable(path, folder=False):
    """Fail before any work when path cannot be written: a file in the way or a folder that cannot be created."""
    path = Path(path).absolute()
    if path.exists() and folder != path.is_dir():
        kind = "a folder" if path.is_dir() else "a file"
        raise OutputError(f"cannot write {path}: it is {kind}")
    base = path if folder and path.exists() else path.parent
    while not base.exists():
        base = base.parent
    if not base.is_dir():
        raise OutputError(f"cannot create {path}: {base} is a file, not a folder")

    # a probe file, because permission bits do not tell for every user and file system
    try:
        handle, probe = tempfile.mkstemp(prefix=".probe", dir=base)
    except OSError as error:
        raise OutputError(f"cannot write {path}: {base} does not take files ({error.strerror})") from error
    os.close(handle)
    os.unlink(probe)


def design_of(args, default):
    return Path(args.design) if getattr(args, "design", None) else default


def kit_of(args):
    return getattr(args, "kit", None)


def command_netlist(args):
    from . import netlist, sram

    writable(args.folder, folder=True)
    path = design_of(args, design.DEFAULT)
    writer = sram.write_all if sram.owns(path) else netlist.write_all
    for path in writer(path, args.folder):
        print(f"wrote {path}")
    return 0


def command_layout(args):
    from .layout import cells

    writable(args.folder, folder=True)
    for path in cells.write_all(design_of(args, design.DEFAULT), args.folder, names=args.cells or None):
        print(f"wrote {path}")
    return 0


def command_gate(args):
    from . import gate

    if args.folder:
        writable(args.folder, folder=True)
    text, verdict = gate.report(gate.run(design_of(args, design.CORE), folder=args.folder, kit=kit_of(args)))
    print(text)
    return 0 if verdict else 1


def command_tables(args):
    from . import tables

    writable(args.folder, folder=True)
    corners = args.corner or tables.CORNERS
    temps = args.temp or tables.TEMPS
    for temp in temps:
        if not math.isfinite(temp):
            raise ValueError(f"temperature {temp} is not a number of degrees")
    tables.build(args.folder, corners=corners, temps=temps, kit=kit_of(args), kinds=tuple(tables.ALL_KINDS))
    return 0


def command_fit(args):
    from . import level1

    chart = Path(args.chart)
    report = Path(args.csv)
    for path in (chart, report):
        writable(path)
    fits = level1.fit_all(args.folder)
    junction = wells_report(args)
    for path in (chart, report):
        path.parent.mkdir(parents=True, exist_ok=True)

    # outputs appear only once both are complete
    staged_chart = chart.with_name(f".{chart.name}.part.png")
    staged_report = report.with_name(f".{report.name}.part")
    try:
        level1.chart(args.folder, staged_chart, fits)
        staged_report.write_text(level1.csv(fits))
    except BaseException:
        for path in (staged_chart, staged_report):
            path.unlink(missing_ok=True)
        raise
    os.replace(staged_chart, chart)
    os.replace(staged_report, report)
    print(level1.report(fits))
    print(junction)
    print(f"wrote {chart} and {report}")
    return 0


def wells_report(args):
    from . import wells
    from .layout import cells

    # the two wells of the pair are drawn alike; the first is MP1's
    sizing = design.load(design_of(args, design.DEFAULT))
    area, perimeter = wells.drawn(cells.builder("bdfvf_pair")(sizing).top_level()[0])[0]
    return wells.report(args.folder, area, perimeter)


def command_check(args):
    from . import agreement

    if args.run_folder:
        writable(args.run_folder, folder=True)
    rows = agreement.run(design_of(args, design.CORE), folder=args.run_folder, table_folder=args.folder, kit=kit_of(args))
    text, verdict = agreement.report(rows)
    print(text)
    return 0 if verdict else 1


def command_size_neighbour(args):
    from . import design as designs
    from . import neighbours

    for name in ("ib", "targets"):
        if getattr(args, name) is not None:
            raise neighbours.SizingError(f"neighbour {args.scheme} takes no --{name}")
    out = Path(args.out) if args.out else neighbours.OUTPUTS[args.scheme]
    writable(out)
    core = design_of(args, designs.CORE)
    sizing = neighbours.size(args.scheme, table_folder=args.folder, core=core)
    print(neighbours.summary(sizing))

    # the sizing must draw its target on an ngspice operating point before it is written
    with tempfile.TemporaryDirectory(prefix="neighbour.") as scratch:
        staged = Path(scratch) / out.name
        staged.write_text(neighbours.text(sizing, f"size --scheme {args.scheme}"))
        middle = sizing["inputs"][1]
        current = neighbours.operating_current(staged, middle, Path(scratch) / "op", kit=kit_of(args))
        miss = neighbours.check_current(current, sizing["target_ua"] * 1e-6)
        print(f"ngspice at tt, 27 C, 1.8 V, Vin = {middle:g} V: {current * 1e6:.4g} uA ({miss:+.2%} from the target)")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(staged.read_text())
    print(f"wrote {out}")
    return 0


def command_size_sram(args):
    from . import sram

    for name in ("ib", "design"):
        if getattr(args, name, None) is not None:
            raise sram.SizingError(f"the bitcell takes no --{name}")
    out = Path(args.out) if args.out else sram.DEFAULT
    writable(out)
    targets = Path(args.targets) if args.targets else sram.TARGETS
    sizing = sram.size(args.folder, targets)
    text = sram.text(sizing, f"size --scheme {args.scheme}")

    # the text must read back as a sizing before it replaces the old one
    with tempfile.TemporaryDirectory(prefix="sram.") as scratch:
        staged = Path(scratch) / out.name
        staged.write_text(text)
        sram.load(staged)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(sram.summary(sizing))
    print(f"wrote {out}")
    return 0


def command_size(args):
    from . import bdfvf
    from . import design as designs

    if args.scheme == "sram8t":
        return command_size_sram(args)
    if args.scheme in designs.NEIGHBOURS:
        return command_size_neighbour(args)
    if args.scheme not in bdfvf.SIZERS:
        raise bdfvf.SizingError(f"unknown bias scheme {args.scheme}; the tool sizes {', '.join(bdfvf.SIZERS)}")
    out = Path(args.out) if args.out else bdfvf.OUTPUTS[args.scheme]
    writable(out)
    options = {"ib": args.ib * 1e-6} if args.ib is not None else {}
    if args.targets is not None:
        options["targets"] = Path(args.targets)
    sizing = bdfvf.size(
        args.scheme, table_folder=args.folder, kit=kit_of(args), core=design_of(args, design.CORE), **options
    )
    out.parent.mkdir(parents=True, exist_ok=True)
    source = f"size --scheme {args.scheme}" + (f" --targets {args.targets}" if args.targets else "")
    out.write_text(bdfvf.text(sizing, source))
    print(bdfvf.summary(sizing))
    print(f"wrote {out}")
    return 0


def command_ringcheck(args):
    from . import ringcheck

    try:
        text, verdict = ringcheck.report(ringcheck.run(args.gds, args.netlist))
    except ringcheck.RingCheckError as error:
        print(f"RING FAIL: {error}")
        return 2
    print(text)
    return 0 if verdict else 1


def command_plots(args):
    from . import plots

    writable(args.out, folder=True)
    writable(args.folder, folder=True)
    for path in plots.build(args.out, args.folder, kit=kit_of(args)):
        print(f"wrote {path}")
    return 0


def command_thd(args):
    from . import waveforms

    time, (value,) = waveforms.read(args.wave, [args.trace])
    figure = waveforms.thd(time, value, args.frequency, periods=args.periods, harmonics=args.harmonics)
    print(f"thd_pct = {figure:.6g}")
    return 0


def command_slew(args):
    from . import waveforms

    time, (drive, response) = waveforms.read(args.wave, [args.drive, args.trace])
    rising, falling, slower = waveforms.slew(time, drive, response)
    print(f"rise_v_us = {rising * 1e-6:.6g}")
    print(f"fall_v_us = {falling * 1e-6:.6g}")
    print(f"slew_v_us = {slower * 1e-6:.6g}")
    return 0


def command_datasheet(args):
    from . import datasheet

    writable(args.out)
    values = Path(args.values).absolute()
    shown = values.relative_to(ROOT) if values.is_relative_to(ROOT) else values
    source = f"python -m blubuffersizer datasheet from {shown}"
    rows = datasheet.write(args.limits, args.values, args.out, args.made_by, source)
    missed = [row.name for row in rows if row.status.startswith("missed")]
    print(f"wrote {args.out}: {len(rows)} rows, missed: {', '.join(missed) or 'none'}")
    return 0


def command_benches(args):
    from . import neighbours

    writable(args.folder, folder=True)
    for path in neighbours.write_benches(args.folder):
        print(f"wrote {path}")
    return 0


def command_margins(args):
    from . import margins

    writable(args.folder, folder=True)
    for path in filter(None, (args.csv, args.plot)):
        writable(path)
    study = margins.study(args.folder, cell=args.cell, kit=kit_of(args), pool_size=args.jobs)
    paths = margins.write_outputs(study, args.csv, args.plot)
    print(margins.summary(study))
    print(f"wrote {' and '.join(str(path) for path in paths)}")
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (see {self.prog} --help)\n")


class Formatter(argparse.HelpFormatter):
    """Help that shows each default that is a value, paths from the project's root."""

    def _get_help_string(self, action):
        text = action.help or ""
        default = action.default
        if default in (None, False, argparse.SUPPRESS) or "default" in text:
            return text
        shown = str(default)
        if shown.startswith(f"{ROOT}/"):
            shown = shown[len(str(ROOT)) + 1 :]
        return f"{text} (default {shown})".replace("%", "%%")


def parser():
    from .layout.cells import BUILDERS

    tables_folder = str(ROOT / "build" / "tables")

    # --design and --kit stand before or after the command, and a command
    # that reads no sizing or runs no kit refuses them
    top = Parser(
        prog="blubuffersizer",
        description="Sizes flipped-voltage-follower buffers on SKY130 from ngspice device tables.",
    )
    top.add_argument("--design", default=argparse.SUPPRESS, help="sizing TOML file (default: the command's own)")
    top.add_argument("--kit", default=argparse.SUPPRESS, help="process kit under PDK_ROOT (default sky130A)")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    def command(name, summary, run, sizing=None, kit=False):
        sub = commands.add_parser(name, help=summary, description=summary, formatter_class=Formatter)
        if sizing:
            sub.add_argument("--design", default=argparse.SUPPRESS, help=f"sizing TOML file (default {sizing})")
        if kit:
            sub.add_argument("--kit", default=argparse.SUPPRESS, help="process kit under PDK_ROOT (default sky130A)")
        sub.set_defaults(run=run, takes_design=bool(sizing), takes_kit=kit)
        return sub

    size = command(
        "size",
        "Size the whole block for one bias scheme from the tables around the core of a sizing.",
        command_size,
        sizing="designs/core.toml",
        kit=True,
    )
    size.add_argument(
        "--scheme",
        default="b",
        help="bias scheme of the study (a, b, c or d), neighbour (class_a, sf or dtmos), or sram8t for the bitcell and"
        " the sleep switch",
    )
    size.add_argument("--ib", type=float, help="bias current Ib of scheme b in uA (the sizing's own 1.6 when not given)")
    size.add_argument(
        "--targets",
        help="named targets of scheme d (designs/targets/d.toml, attempt d, when not given) or of sram8t"
        " (designs/targets/sram8t.toml)",
    )
    size.add_argument("--folder", default=tables_folder, help="table folder")
    size.add_argument(
        "--out",
        help="sizing TOML to write (designs/attempts/SCHEME.toml, designs/neighbours/SCHEME.toml for a neighbour,"
        " or designs/sram8t.toml, when not given)",
    )

    writer = command("netlist", "Write the schematic of every cell of a sizing.", command_netlist, sizing="designs/bdfvf.toml")
    writer.add_argument("--folder", default=str(ROOT / "cells"), help="folder of the schematics")

    layout = command("layout", "Draw the cells of a sizing into GDS files.", command_layout, sizing="designs/bdfvf.toml")
    layout.add_argument("cells", nargs="*", metavar="CELL", help=f"cells to draw, of {', '.join(BUILDERS)} (default all)")
    layout.add_argument("--folder", default=str(ROOT / "build" / "gds"), help="folder of the GDS files")

    ring = command(
        "ringcheck", "Check the substrate guard ring of a GDS against its netlist; ends in RING PASS or RING FAIL.", command_ringcheck
    )
    ring.add_argument("gds", help="GDS of the block")
    ring.add_argument("netlist", help="SPICE netlist of the block; its subcircuits are read from the same folder")

    gate_command = command(
        "gate",
        "Sweep the core alone at ss, -40 C and ff, 125 C and judge the sizing gates; exits 1 on GATE FAIL.",
        command_gate,
        sizing="designs/core.toml",
        kit=True,
    )
    gate_command.add_argument("--folder", help="run folder (default build/gate)")

    build = command("tables", "Build the device and junction tables from ngspice sweeps.", command_tables, kit=True)
    build.add_argument(
        "--folder",
        default=tables_folder,
        help="table folder; the tables built replace their old copies once every run succeeded, other files stay,"
        " and the runs happen in FOLDER-runs, where a failed run leaves its log",
    )
    build.add_argument("--corner", action="append", help="one corner, repeat for more (default tt, ss and ff)")
    build.add_argument("--temp", action="append", type=float, help="one temperature in C, repeat for more (default -40, 27 and 125)")

    fit = command(
        "fit",
        "Fit eq. 1 of the paper to the tables, chart gmb/ID against VBS and predict the junction of the drawn n-well.",
        command_fit,
        sizing="designs/bdfvf.toml",
    )
    fit.add_argument("--folder", default=tables_folder, help="table folder")
    fit.add_argument("--chart", default=str(ROOT / "build" / "fit" / "level1.png"), help="PNG chart")
    fit.add_argument("--csv", default=str(ROOT / "build" / "fit" / "level1.csv"), help="fit parameters")

    agree = command(
        "check",
        "Compare ID, gm and gmb from the tables with ngspice operating points of the core;"
        " ends in AGREEMENT PASS or AGREEMENT FAIL.",
        command_check,
        sizing="designs/core.toml",
        kit=True,
    )
    agree.add_argument("--folder", default=tables_folder, help="table folder")
    agree.add_argument("--run-folder", help="run folder (default build/agreement)")

    figures = command(
        "plots",
        "Chart the transfer and the load step of the schematic beside the R/C-extracted block"
        " (run 'signoff extract signoff/bdfvf.toml bdfvf' first).",
        command_plots,
        kit=True,
    )
    figures.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG and CSV files")
    figures.add_argument("--folder", default=str(ROOT / "build" / "plots"), help="run folder")

    distortion = command(
        "thd",
        "Print the total harmonic distortion of the last periods of an ngspice wrdata waveform as thd_pct.",
        command_thd,
    )
    distortion.add_argument("wave", help="wrdata file written with wr_singlescale and wr_vecnames")
    distortion.add_argument("--frequency", type=float, required=True, help="frequency of the fundamental in Hz")
    distortion.add_argument("--trace", default="v(out)", help="trace to judge")
    distortion.add_argument("--periods", type=int, default=5, help="periods judged at the end of the record")
    distortion.add_argument("--harmonics", type=int, default=9, help="harmonics above the fundamental")

    slope = command(
        "slew",
        "Print the slopes between 10 and 90 percent of the output's rising and falling steps in an ngspice"
        " wrdata waveform, and the slower as slew_v_us.",
        command_slew,
    )
    slope.add_argument("wave", help="wrdata file written with wr_singlescale and wr_vecnames")
    slope.add_argument("--drive", default="v(in)", help="trace of the input steps")
    slope.add_argument("--trace", default="v(out)", help="trace to judge")

    decks = command(
        "benches",
        "Write the dc, psrr and ac benches that compare the block with its neighbours at 1.8 V.",
        command_benches,
    )
    decks.add_argument("--folder", default=str(ROOT / "benches" / "neighbours"), help="folder of the decks")

    sheet = command(
        "datasheet",
        "Write the table of every row of the specification with its figure at tt, 27 C, 1.8 V and its worst,"
        " from the figures of a signoff run.",
        command_datasheet,
    )
    sheet.add_argument("--config", dest="limits", default=str(ROOT / "signoff" / "bdfvf.toml"), help="signoff configuration, with the limits it includes")
    sheet.add_argument(
        "--values", default=str(ROOT / "build" / "signoff" / "bdfvf" / "spec" / "values.csv"), help="values.csv of the run"
    )
    sheet.add_argument("--out", default=str(ROOT / "doc" / "bdfvf_rows.rst"), help="reStructuredText table to write")
    sheet.add_argument("--run", dest="made_by", required=True, help="the run that made the figures, as the table names it")

    bitcell = command(
        "margins",
        "Run the hold, write and half-select margins and the data-retention voltage of the 8T bitcell at every corner.",
        command_margins,
        kit=True,
    )
    bitcell.add_argument("--folder", default=str(ROOT / "build" / "margins"), help="run folder")
    bitcell.add_argument("--csv", default=str(ROOT / "build" / "margins" / "margins.csv"), help="CSV of the figures")
    bitcell.add_argument("--plot", help="PNG of the butterflies to write (none when not given)")
    bitcell.add_argument("--cell", default=str(ROOT / "cells" / "sram8t_cell.spice"), help="schematic of the bitcell")
    bitcell.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    return top


def main(argv=None):
    options = parser()
    args = options.parse_args(argv)
    for name, taken in (("design", args.takes_design), ("kit", args.takes_kit)):
        if hasattr(args, name) and not taken:
            options.error(f"{args.command} takes no --{name}")
    try:
        return args.run(args)
    except (design.DesignError, OSError, ValueError, RuntimeError) as error:
        message = " ".join(str(error).split())
        print(f"blubuffersizer: {message}", file=sys.stderr)
        return 2
