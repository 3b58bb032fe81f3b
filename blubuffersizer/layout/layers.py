import os
import re
from pathlib import Path

# (layer, datatype) of the sky130 drawing, pin and label purposes used here
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
    "capm": (89, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly.res": (66, 13),
    "prboundary": (235, 4),
}

# names of the same layers in the kit's KLayout layer properties
KIT_NAMES = {
    "nwell": "nwell.drawing",
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "psdm": "psdm.drawing",
    "nsdm": "nsdm.drawing",
    "poly": "poly.drawing",
    "licon1": "licon1.drawing",
    "npc": "npc.drawing",
    "li1": "li1.drawing",
    "li1.pin": "li1.pin",
    "li1.label": "li1.label",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1.pin": "met1.pin",
    "met1.label": "met1.label",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "met2.pin": "met2.pin",
    "met2.label": "met2.label",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3.pin": "met3.pin",
    "met3.label": "met3.label",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "met4.pin": "met4.pin",
    "met4.label": "met4.label",
    "capm": "capm.drawing",
    "rpm": "rpm.drawing",
    "urpm": "urpm",
    "poly.res": "poly.res",
    "prboundary": "prBoundary.boundary",
}


def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path


def read_kit_layers(path=None):
    text = Path(path or kit_layer_file()).read_text()
    found = {}
    for match in re.finditer(r"<name>([^<]*)</name>.*?<source>(\d+)/(\d+)@", text, re.S):
        name = match.group(1).split(" - ")[0].strip()
        found.setdefault(name, (int(match.group(2)), int(match.group(3))))
    if not found:
        raise ValueError(f"{path}: no layer entries")
    return found


def layer(name):
    return LAYERS[name]
