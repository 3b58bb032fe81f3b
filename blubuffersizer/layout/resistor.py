import gdstk

from .draw import cut_positions, pin, rect, snap
from .layers import LAYERS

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

# p-tap ring, um
RING_CLEARANCE = 1.0
TAP_WIDTH = 0.41
LI_WIDTH = 0.33
TAP_PSDM = 0.125
LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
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


def ring(cell, x0, y0, x1, y1):
    """p-tap ring whose tap has inner edge (x0, y0, x1, y1); returns its met1 box on the left side."""
    outer = (x0 - TAP_WIDTH, y0 - TAP_WIDTH, x1 + TAP_WIDTH, y1 + TAP_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    inset = (TAP_WIDTH - LI_WIDTH) / 2
    for side in sides:
        rect(cell, "tap", *side)
    psdm_outer = [value + sign * TAP_PSDM for value, sign in zip(outer, (-1, -1, 1, 1))]
    psdm_inner = [value - sign * TAP_PSDM for value, sign in zip((x0, y0, x1, y1), (-1, -1, 1, 1))]
    ring_polygon(cell, "psdm", psdm_outer, psdm_inner)
    li_outer = [value - sign * inset for value, sign in zip(outer, (-1, -1, 1, 1))]
    li_inner = [value + sign * inset for value, sign in zip((x0, y0, x1, y1), (-1, -1, 1, 1))]
    ring_polygon(cell, "li1", li_outer, li_inner)
    ring_polygon(cell, "met1", li_outer, li_inner)

    # cuts along each side, clear of the corners
    for index, side in enumerate(sides):
        sx0, sy0, sx1, sy1 = side
        horizontal = index < 2
        if horizontal:
            sx0, sx1 = x0, x1
        cuts_on_side(cell, "licon1", sx0, sy0, sx1, sy1, LICON, LICON_SPACE, horizontal)
        cuts_on_side(cell, "mcon", sx0, sy0, sx1, sy1, MCON, MCON_SPACE, horizontal)
    return (li_outer[0], y0, li_inner[0], y1)


def cuts_on_side(cell, name, x0, y0, x1, y1, size, space, horizontal):
    if horizontal:
        bottom = snap((y0 + y1 - size) / 2)
        for left in cut_positions(x0, x1, size, space, space):
            rect(cell, name, left, bottom, left + size, bottom + size)
    else:
        left = snap((x0 + x1 - size) / 2)
        for bottom in cut_positions(y0, y1, size, space, space):
            rect(cell, name, left, bottom, left + size, bottom + size)


def ring_polygon(cell, name, outer, inner):
    layer, datatype = LAYERS[name]
    outer_box = gdstk.rectangle((snap(outer[0]), snap(outer[1])), (snap(outer[2]), snap(outer[3])))
    inner_box = gdstk.rectangle((snap(inner[0]), snap(inner[1])), (snap(inner[2]), snap(inner[3])))
    for shape in gdstk.boolean(outer_box, inner_box, "not", layer=layer, datatype=datatype):
        cell.add(shape)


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
    tap_metal = ring(cell, *inner)

    pin(cell, "met1", "top", *upper)
    pin(cell, "met1", "bot", *lower)
    pin(cell, "met1", "vss", *tap_metal)
    return lib
