from . import mim
from .draw import pin

CELL = "bdfvf_load"


def draw(sizing):
    load = sizing["load"]
    lib, cell, (met3_pin, met4_pin) = mim.library(CELL, float(load["w"]), float(load["l"]), int(load["units"]))
    pin(cell, "met4", "out", *met4_pin)
    pin(cell, "met3", "vss", *met3_pin)
    return lib
