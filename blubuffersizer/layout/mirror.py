import gdstk

from . import mos, rings
from .draw import pin, rect, snap

CELL = "bdfvf_mirror"
DEVICE = "nfet_01v8"

CLEAR = 0.7
TOP_CLEAR = 0.5
ROW_GAP = 0.3

# left to right; ydrain carries the mn4c drains, which only the diode strap
# joins to the gate spine and so to y
SPINES = ("a", "ydrain", "gate", "g", "b")


def devices(sizing):
    table = sizing["devices"]
    found = {name: table[name] for name in ("mn4", "mn4c", "mn5", "mn5c")}
    for device in found.values():
        mos.check_size(DEVICE, device.w, device.l, device.fingers)
    for left, right in (("mn4", "mn5"), ("mn4c", "mn5c")):
        one, two = found[left], found[right]
        if (one.w, one.l) != (two.w, two.l):
            raise mos.LayoutError(f"{left} and {right} share a row and need the same w and l")
    return found


def mirror_row(found, segments, **options):
    first = found[segments[0][0]]
    chained = mos.chain([mos.Segment(name, found[name].fingers, *nets) for name, *nets in segments])
    return mos.Row(DEVICE, first.w, first.l, chained, bulk="vss", **options)


def mirror_rows(found):
    bottom = mirror_row(found, [("mn4", "a", "y", "vss"), ("mn5", "b", "y", "vss")], bulk_vias=True)
    top = mirror_row(found, [("mn4c", "ydrain", "y", "a"), ("mn5c", "g", "y", "b")])
    return bottom, top


def diode_strap(cell, drain, gate, low, high):
    """met3 bar from the mn4c drain spine to the gate spine, which makes mn4 a diode."""
    return rect(cell, "met3", drain[0], low, gate[2], high)


def draw(sizing):
    return build(sizing)[0]


def build(sizing):
    """The mirror's library and the boxes that a block connects to."""
    found = devices(sizing)
    bottom, top = mirror_rows(found)
    width = max(bottom.width, top.width)
    offsets = (snap((width - bottom.width) / 2), snap((width - top.width) / 2))
    lift = snap(bottom.top - top.bottom + ROW_GAP)

    low = max(offsets[0] + bottom.bar[0], offsets[1] + top.bar[0])
    high = min(offsets[0] + bottom.bar[1], offsets[1] + top.bar[1])
    xs = dict(zip(SPINES, mos.spine_positions(low, high, len(SPINES), SPINES.index("gate"))))
    span = (xs[SPINES[0]] - mos.SPINE / 2 - 0.1, xs[SPINES[-1]] + mos.SPINE / 2 + 0.1)
    inner = (
        snap(min(-CLEAR, span[0] - CLEAR)),
        snap(min(-CLEAR, bottom.bottom - TOP_CLEAR)),
        snap(max(width + CLEAR, span[1] + CLEAR)),
        snap(lift + top.top + TOP_CLEAR),
    )
    left, right = inner[0] - rings.RING / 2, inner[2] + rings.RING / 2

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    lower, upper = (
        row.draw(cell, dx, dy, reach=row.reach(dx, left, right), span=span)
        for row, dx, dy in ((bottom, offsets[0], 0.0), (top, offsets[1], lift))
    )
    rings.tap_ring(cell, "p", *inner)

    spines = {}
    for name, x in xs.items():
        if name == "gate":
            spines[name] = mos.spine(cell, x, lower.bar[1], upper.bar[3], gates=[lower.bar, upper.bar])
        elif name in ("a", "b"):
            boxes = [lower.bus(name), upper.bus(name)]
            spines[name] = mos.spine(cell, x, boxes[0][1], boxes[1][3], buses=boxes)
        else:
            box = upper.bus(name)
            spines[name] = mos.spine(cell, x, box[1], upper.bar[3], buses=[box])

    diode_strap(cell, spines["ydrain"], spines["gate"], upper.bar[1], upper.bar[3])

    pin(cell, "met3", "y", *spines["gate"])
    pin(cell, "met3", "g", *spines["g"])
    pin(cell, "met1", "vss", inner[0] - rings.RING, inner[1], inner[0], inner[3])
    boxes = {"y": spines["gate"], "ydrain": spines["ydrain"], "g": spines["g"], "inner": inner}
    return library, boxes
