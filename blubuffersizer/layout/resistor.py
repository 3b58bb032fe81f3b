import gdstk

from . import rings
from .draw import cut_positions, pin, rect
from .mos import MCON, MCON_SPACE

CELL = "iref_resistor"

# res_xhigh_po body and head, um
MIN_WIDTH = 0.35
HEAD = 2.08
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
SLOT_MARGIN = 0.08
HEAD_OVERLAP = 0.08
NPC_MARGIN = 0.095
PSDM_MARGIN = 0.11
URPM_MARGIN = 0.2
URPM_WIDTH = 1.27

# p-tap ring clearance and head cuts, um
RING_CLEARANCE = 1.0
MCON_MARGIN = 0.06


class ResistorError(ValueError):
    pass


def check(w, l):
    if w < MIN_WIDTH - 1e-9:
        raise ResistorError(f"res_xhigh_po width {w} um is under the minimum of {MIN_WIDTH} um")
    if l <= 0:
        raise ResistorError(f"res_xhigh_po length {l} um is not positive")


def implant_boxes(x, y, w, l):
    """Marker and implant boxes around a body whose poly.res spans (x, y) to (x + w, y + l)."""
    poly_bottom = y - HEAD
    poly_top = y + l + HEAD
    middle = x + w / 2
    urpm_half = max(URPM_WIDTH, w + 2 * URPM_MARGIN) / 2
    return {
        "npc": (x - NPC_MARGIN, poly_bottom - NPC_MARGIN, x + w + NPC_MARGIN, poly_top + NPC_MARGIN),
        "psdm": (x - PSDM_MARGIN, poly_bottom - PSDM_MARGIN, x + w + PSDM_MARGIN, poly_top + PSDM_MARGIN),
        "urpm": (middle - urpm_half, poly_bottom - URPM_MARGIN, middle + urpm_half, poly_top + URPM_MARGIN),
    }


def head(cell, x, y0, y1, w):
    """Contact head from y0 to y1: licon slots, li1, mcon and met1; returns the met1 box."""
    slots = cut_positions(x, x + w, SLOT_WIDTH, SLOT_SPACE, SLOT_MARGIN)
    for left in slots:
        rect(cell, "licon1", left, y0 + SLOT_MARGIN, left + SLOT_WIDTH, y0 + SLOT_MARGIN + SLOT_LENGTH)
    rect(cell, "li1", x, y0, x + w, y1)
    for left in cut_positions(x, x + w, MCON, MCON_SPACE, 0.0):
        for bottom in cut_positions(y0, y1, MCON, MCON_SPACE, MCON_MARGIN):
            rect(cell, "mcon", left, bottom, left + MCON, bottom + MCON)
    rect(cell, "met1", x, y0, x + w, y1)
    return (x, y0, x + w, y1)


def body(cell, x, y, w, l):
    """res_xhigh_po with its poly.res marker from (x, y) to (x + w, y + l), running along y.

    Returns the met1 boxes of the lower and upper heads.
    """
    check(w, l)
    rect(cell, "poly", x, y - HEAD, x + w, y + l + HEAD)
    rect(cell, "poly.res", x, y, x + w, y + l)
    for name, box in implant_boxes(x, y, w, l).items():
        rect(cell, name, *box)
    lower = head(cell, x, y - HEAD, y + HEAD_OVERLAP, w)
    upper = head(cell, x, y + l - HEAD_OVERLAP, y + l + HEAD, w)
    return lower, upper


def draw(sizing):
    w = float(sizing["iref"]["w"])
    l = float(sizing["iref"]["l"])
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(CELL)
    lower, upper = body(cell, 0.0, 0.0, w, l)

    urpm = implant_boxes(0.0, 0.0, w, l)["urpm"]
    inner = (
        urpm[0] - RING_CLEARANCE,
        urpm[1] - RING_CLEARANCE,
        urpm[2] + RING_CLEARANCE,
        urpm[3] + RING_CLEARANCE,
    )
    outer = rings.tap_ring(cell, "p", *inner)
    tap_metal = (outer[0], inner[1], inner[0], inner[3])

    pin(cell, "met1", "top", *upper)
    pin(cell, "met1", "bot", *lower)
    pin(cell, "met1", "vss", *tap_metal)
    return lib
