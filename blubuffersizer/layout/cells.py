import importlib
from pathlib import Path

from .. import ROOT, design, netlist

# module of this package that draws each cell with draw(sizing) -> gdstk.Library
BUILDERS = {
    "bdfvf_pair": "pair",
    "bdfvf_mirror": "mirror",
    "bdfvf_load": "load",
    "iref_resistor": "resistor",
    "bdfvf": "block",
}


class CellError(ValueError):
    pass


def builder(name):
    if name not in BUILDERS:
        raise CellError(f"no cell {name}; the layout knows {', '.join(BUILDERS)}")
    return importlib.import_module(f"{__package__}.{BUILDERS[name]}").draw


def write_all(path=design.DEFAULT, folder=ROOT / "build" / "gds", names=None):
    names = list(names or BUILDERS)
    drawers = {name: builder(name) for name in names}
    sizing = design.load(path)

    # the layout draws what the schematic holds, so the schematic's checks
    # name a missing device before anything is drawn
    for name in names:
        netlist.cell_lines(name, sizing)

    libraries = {name: draw(sizing) for name, draw in drawers.items()}

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, library in libraries.items():
        target = folder / f"{name}.gds"
        library.write_gds(str(target))
        written.append(target)
    return written
