import math

import gdstk

from .draw import cut_array, rect, snap

# sky130 capm and via3 rules, um
CAPM_WIDTH = 1.0
CAPM_SPACE = 0.84
MET3_ENCLOSURE = 0.14
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
VIA3_IN_CAPM = 0.14

# met3 beside the array for the bottom plate pin, and met4 straps wide enough
# to count as part of the large plates (met4.5a)
PIN_STRIP = 1.5
STRAP = 4.0


class MimError(ValueError):
    pass


def check(w, l, units):
    if units < 1:
        raise MimError(f"a MIM array needs at least one unit, not {units}")
    if min(w, l) < CAPM_WIDTH:
        raise MimError(f"MIM unit {w} x {l} um is under the capm width of {CAPM_WIDTH} um")


def unit(cell, x, y, w, l):
    """One cap_mim_m3_1 top plate at (x, y): capm, via3 array and met4; w along x."""
    rect(cell, "capm", x, y, x + w, y + l)
    cuts = cut_array(cell, "via3", x, y, x + w, y + l, VIA3_SIZE, VIA3_SPACE, VIA3_IN_CAPM)
    rect(cell, "met4", x, y, x + w, y + l)
    return cuts


def grid(units):
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    return columns, rows


def array(cell, w, l, units, space=CAPM_SPACE, x=0.0, y=0.0):
    """Units on a grid with one met3 bottom plate and the met4 plates strapped together.

    Returns the met3 and met4 boxes that hold the pins, as (x0, y0, x1, y1).
    """
    check(w, l, units)
    columns, rows = grid(units)
    pitch_x = snap(w + space)
    pitch_y = snap(l + space)
    origins = [
        (snap(x + (index % columns) * pitch_x), snap(y + (index // columns) * pitch_y))
        for index in range(units)
    ]
    for ox, oy in origins:
        unit(cell, ox, oy, w, l)

    # met4 straps to the right and upper neighbours
    taken = set(origins)
    strap_x = min(STRAP, l)
    strap_y = min(STRAP, w)
    for ox, oy in origins:
        if (snap(ox + pitch_x), oy) in taken:
            middle = oy + l / 2
            rect(cell, "met4", ox + w, middle - strap_x / 2, ox + pitch_x, middle + strap_x / 2)
        if (ox, snap(oy + pitch_y)) in taken:
            middle = ox + w / 2
            rect(cell, "met4", middle - strap_y / 2, oy + l, middle + strap_y / 2, oy + pitch_y)

    # one met3 bottom plate under every unit
    right = x + (columns - 1) * pitch_x + w
    top = y + (rows - 1) * pitch_y + l
    margin = MET3_ENCLOSURE
    bottom_plate = (x - margin - PIN_STRIP, y - margin, right + margin, top + margin)
    rect(cell, "met3", *bottom_plate)

    met3_pin = (x - margin - PIN_STRIP + 0.25, y, x - margin - 0.25, top)
    met4_pin = (x + w / 2 - 0.5, y + l / 2 - 0.5, x + w / 2 + 0.5, y + l / 2 + 0.5)
    return met3_pin, met4_pin


def library(name, w, l, units, space=CAPM_SPACE):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    return lib, cell, array(cell, w, l, units, space)
