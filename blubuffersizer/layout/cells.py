import importlib
from pathlib import Path

from .. import ROOT, design, netlist, sram

# module of this package that draws each cell with draw(sizing) -> gdstk.Library
BUILDERS = {
    "bdfvf_pair": "pair",
    "bdfvf_mirror": "mirror",
    "bdfvf_load": "load",
    "iref_resistor": "resistor",
    "bdfvf": "block",
    "sram8t_cell": "sram8t",
    "sleep_switch": "switch",
}

# cells drawn from a sizing of the array rather than of a buffer
SRAM_CELLS = (sram.BITCELL, sram.SWITCH)


class CellError(ValueError):
    pass


def builder(name):
    if name not in BUILDERS:
        raise CellError(f"no cell {name}; the layout knows {', '.join(BUILDERS)}")
    return importlib.import_module(f"{__package__}.{BUILDERS[name]}").draw


def write_all(path=design.DEFAULT, folder=ROOT / "build" / "gds", names=None):
    array = sram.owns(path)
    family = SRAM_CELLS if array else tuple(name for name in BUILDERS if name not in SRAM_CELLS)
    names = list(names or family)
    drawers = {name: builder(name) for name in names}
    strays = [name for name in names if name not in family]
    if strays:
        raise CellError(f"{path} does not size {', '.join(strays)}")
    sizing = sram.load(path) if array else design.load(path)

    # the layout draws what the schematic holds, so the schematic's checks
    # name a missing device before anything is drawn
    for name in names:
        (sram.cell_lines if array else netlist.cell_lines)(name, sizing)

    libraries = {name: draw(sizing) for name, draw in drawers.items()}

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, library in libraries.items():
        target = folder / f"{name}.gds"
        library.write_gds(str(target))
        written.append(target)
    return written
