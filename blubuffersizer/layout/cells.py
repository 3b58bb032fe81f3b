from pathlib import Path

from .. import ROOT, design
from . import load, mirror, pair, resistor

BUILDERS = {
    "bdfvf_pair": pair.draw,
    "bdfvf_mirror": mirror.draw,
    "bdfvf_load": load.draw,
    "iref_resistor": resistor.draw,
}


def write_all(path=design.DEFAULT, folder=ROOT / "build" / "gds", names=None):
    sizing = design.load(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names or BUILDERS:
        library = BUILDERS[name](sizing)
        target = folder / f"{name}.gds"
        library.write_gds(str(target))
        written.append(target)
    return written
