import argparse
import sys
from pathlib import Path

from . import ROOT, design


def command_netlist(args):
    from . import netlist

    for path in netlist.write_all(args.design, args.folder):
        print(f"wrote {path}")
    return 0


def command_layout(args):
    from .layout import cells

    for path in cells.write_all(args.design, names=args.cells or None):
        print(f"wrote {path}")
    return 0


def command_gate(args):
    from . import gate

    text, verdict = gate.report(gate.run(args.design, folder=args.folder, kit=args.kit))
    print(text)
    return 0 if verdict or not args.strict else 1


def command_tables(args):
    from . import tables

    tables.build(args.folder, corners=args.corner or tables.CORNERS, temps=args.temp or tables.TEMPS, kit=args.kit)
    return 0


def command_fit(args):
    import os

    from . import level1

    fits = level1.fit_all(args.folder)
    junction = wells_report(args)
    chart = Path(args.chart)
    report = Path(args.csv)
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
    area, perimeter = wells.drawn(cells.builder("bdfvf_pair")(design.load(args.design)).top_level()[0])[0]
    return wells.report(args.folder, area, perimeter)


def command_check(args):
    from . import agreement

    rows = agreement.run(args.design, folder=args.run_folder, table_folder=args.folder, kit=args.kit)
    text, verdict = agreement.report(rows)
    print(text)
    return 0 if verdict else 1


def command_size(args):
    from . import bdfvf

    options = {"ib": args.ib * 1e-6} if args.ib is not None else {}
    sizing = bdfvf.size(args.scheme, table_folder=args.folder, kit=args.kit, **options)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(bdfvf.text(sizing, f"size --scheme {args.scheme}"))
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

    for path in plots.build(args.out, args.folder, kit=args.kit):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blubuffersizer")
    parser.add_argument("--design", default=str(design.DEFAULT), help="sizing TOML file")
    parser.add_argument("--kit", help="process kit under PDK_ROOT (default sky130A)")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("netlist", help="write cells/*.spice from the sizing")
    writer.add_argument("--folder", default=str(ROOT / "cells"), help="folder of the schematics (default cells)")
    writer.set_defaults(run=command_netlist)
    layout = commands.add_parser("layout", help="draw build/gds/*.gds from the sizing")
    layout.add_argument("cells", nargs="*")
    layout.set_defaults(run=command_layout)
    check = commands.add_parser("gate", help="sweep the core alone and judge the sizing gates")
    check.add_argument("--folder", help="run folder (default build/gate)")
    check.add_argument("--strict", action="store_true", help="exit 1 when a gate fails")
    check.set_defaults(run=command_gate)
    tables_folder = str(ROOT / "build" / "tables")
    build = commands.add_parser("tables", help="build the device and junction tables from ngspice sweeps")
    build.add_argument("--folder", default=tables_folder, help="table folder, replaced when every run succeeds")
    build.add_argument("--corner", action="append", help="one corner (repeat for more; default tt, ss and ff)")
    build.add_argument("--temp", action="append", type=float, help="one temperature in C (default -40, 27 and 125)")
    build.set_defaults(run=command_tables)
    fit = commands.add_parser("fit", help="fit eq. 1 to the tables and chart gmb/ID against VBS")
    fit.add_argument("--folder", default=tables_folder, help="table folder")
    fit.add_argument("--chart", default=str(ROOT / "build" / "fit" / "level1.png"), help="PNG chart")
    fit.add_argument("--csv", default=str(ROOT / "build" / "fit" / "level1.csv"), help="fit parameters")
    fit.set_defaults(run=command_fit)
    agree = commands.add_parser("check", help="compare the tables with ngspice operating points of the core")
    agree.add_argument("--folder", default=tables_folder, help="table folder")
    agree.add_argument("--run-folder", help="run folder (default build/agreement)")
    agree.set_defaults(run=command_check)
    size = commands.add_parser("size", help="size the whole block for one bias scheme from the tables")
    size.add_argument("--scheme", default="b", help="bias scheme of the study: a, b or c (default b)")
    size.add_argument("--ib", type=float, help="bias current Ib of scheme b in uA (default 1.6)")
    size.add_argument("--folder", default=tables_folder, help="table folder")
    size.add_argument("--out", default=str(ROOT / "designs" / "bdfvf.toml"), help="sizing TOML to write")
    size.set_defaults(run=command_size)
    ring = commands.add_parser("ringcheck", help="check the substrate guard ring of a GDS against its netlist")
    ring.add_argument("gds", help="GDS of the block")
    ring.add_argument("netlist", help="SPICE netlist of the block; its subcircuits are read from the same folder")
    ring.set_defaults(run=command_ringcheck)
    figures = commands.add_parser("plots", help="chart the transfer and the load step, schematic beside extracted")
    figures.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG and CSV files (default doc)")
    figures.add_argument("--folder", default=str(ROOT / "build" / "plots"), help="run folder (default build/plots)")
    figures.set_defaults(run=command_plots)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design.DesignError, FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"blubuffersizer: {error}", file=sys.stderr)
        return 2
