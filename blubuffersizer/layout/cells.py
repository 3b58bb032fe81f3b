from pathlib import Path

from .. import ROOT, design
import importlib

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
    sizing = design.load(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names or BUILDERS:
        library = builder(name)(sizing)
        target = folder / f"{name}.gds"
        library.write_gds(str(target))
        written.append(target)
    return written
