from .draw import cut_positions, rect, snap
from .mos import IMPLANT_MARGIN, LICON, LICON_SPACE, MCON, MCON_SPACE

RING = 0.41
WELL_MARGIN = 0.18

# every fourth cut along a side: a ring carries no current, and each cut
# adds nodes to the substrate mesh of the R/C extraction
STRIDE = 4

IMPLANTS = {"n": "nsdm", "p": "psdm"}


def sides(x0, y0, x1, y1, width):
    # bottom, top, left, right; the horizontal sides take the corners
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]


def tap_ring(cell, kind, x0, y0, x1, y1, width=RING):
    """Closed tap ring whose inner edge is the box (x0, y0, x1, y1).

    Tap, li1 and met1 share one footprint, every side is contacted, and the
    implant of the kind ("n" or "p") covers the tap by the usual margin.
    Returns the outer box.
    """
    if kind not in IMPLANTS:
        raise ValueError(f"tap ring kind {kind!r}; use 'n' or 'p'")
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError("tap ring around an empty box")
    for box in sides(x0, y0, x1, y1, width):
        for name in ("tap", "li1", "met1"):
            rect(cell, name, *box)

    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    margin = IMPLANT_MARGIN
    for box in sides(x0 + margin, y0 + margin, x1 - margin, y1 - margin, width + 2 * margin):
        rect(cell, IMPLANTS[kind], *box)

    for number, (left, low, right, high) in enumerate(sides(x0, y0, x1, y1, width)):
        horizontal = number < 2
        for name, size, space in (("licon1", LICON, LICON_SPACE), ("mcon", MCON, MCON_SPACE)):
            if horizontal:
                along = cut_positions(left, right, size, space, 0.06)
                across = cut_positions(low, high, size, space, 0.0)
            else:
                along = cut_positions(low, high, size, space, space)
                across = cut_positions(left, right, size, space, 0.0)
            for a in along[::STRIDE]:
                for b in across:
                    if horizontal:
                        rect(cell, name, a, b, a + size, b + size)
                    else:
                        rect(cell, name, b, a, b + size, a + size)
    return tuple(snap(value) for value in outer)


def nwell(cell, x0, y0, x1, y1, margin=WELL_MARGIN):
    rect(cell, "nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    return (snap(x0 - margin), snap(y0 - margin), snap(x1 + margin), snap(y1 + margin))


def well_ring(cell, x0, y0, x1, y1, width=RING):
    """n-tap ring inside its own n-well around the box; returns the well box."""
    outer = tap_ring(cell, "n", x0, y0, x1, y1, width)
    return nwell(cell, *outer)
