import argparse
import sys

from . import design


def command_netlist(args):
    from . import netlist

    for path in netlist.write_all(args.design):
        print(f"wrote {path}")
    return 0


def command_layout(args):
    from .layout import cells

    for path in cells.write_all(args.design, names=args.cells or None):
        print(f"wrote {path}")
    return 0


def command_gate(args):
    from . import gate

    text, verdict = gate.report(gate.run(args.design, folder=args.folder))
    print(text)
    return 0 if verdict or not args.strict else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blubuffersizer")
    parser.add_argument("--design", default=str(design.DEFAULT), help="sizing TOML file")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write cells/*.spice from the sizing").set_defaults(run=command_netlist)
    layout = commands.add_parser("layout", help="draw build/gds/*.gds from the sizing")
    layout.add_argument("cells", nargs="*")
    layout.set_defaults(run=command_layout)
    check = commands.add_parser("gate", help="sweep the core alone and judge the sizing gates")
    check.add_argument("--folder", help="run folder (default build/gate)")
    check.add_argument("--strict", action="store_true", help="exit 1 when a gate fails")
    check.set_defaults(run=command_gate)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design.DesignError, FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"blubuffersizer: {error}", file=sys.stderr)
        return 2
