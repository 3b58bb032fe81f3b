import gdstk

from . import mos, rings
from .draw import pin, rect, snap

CELL = "bdfvf_pair"
DEVICE = "pfet_01v8"

CLEAR = 0.7
TOP_CLEAR = 0.5
ROW_GAP = 0.3
WELL_GAP = 2.0
GUARD_GAP = 0.5
BAR = 0.8

# lower and upper device of each well; the first well is tied to in, the
# second to out, and the roles map to nets as follows
#   well 1: source out, middle x1, drain y, gate g
#   well 2: source out, middle x2, drain g, gate g
WELLS = (("mp1", "mp1c"), ("mp2", "mp2c"))
ROLES = ("source", "middle", "drain", "gate")


def devices(sizing):
    table = sizing["devices"]
    found = []
    for names in WELLS:
        lower, upper = (table[name] for name in names)
        for device in (lower, upper):
            mos.check_size(DEVICE, device.w, device.l, device.fingers)
        if lower.w != upper.w:
            raise mos.LayoutError(f"{lower.name} and {upper.name} share diffusion and need the same w")
        found.append((lower, upper))
    return found


def well_rows(lower, upper, count):
    rows = []
    for index in range(count):
        segments = [
            mos.Segment(lower.name, share(lower.fingers, count, index), "middle", "gate", "source", lower.l),
            mos.Segment(upper.name, share(upper.fingers, count, index), "drain", "gate", "middle", upper.l),
        ]
        rows.append(mos.Row(DEVICE, lower.w, lower.l, mos.chain(segments), bulk="bulk"))
    return rows


def share(fingers, count, index):
    return fingers // count + (1 if index < fingers % count else 0)


def row_pitch(row):
    return snap(row.top - row.bottom + ROW_GAP)


def outline(rows):
    """Spine centres, inner edge of the n-tap ring and n-well box, with the first row at the origin."""
    low = max(row.bar[0] for row in rows)
    high = min(row.bar[1] for row in rows)
    xs = mos.spine_positions(low, high, len(ROLES), ROLES.index("gate"))
    left = min(-CLEAR, xs[0] - mos.SPINE / 2 - CLEAR)
    right = max(max(row.width for row in rows) + CLEAR, xs[-1] + mos.SPINE / 2 + CLEAR)
    top = (len(rows) - 1) * row_pitch(rows[0]) + rows[0].top
    inner = (snap(left), snap(min(-CLEAR, rows[0].bottom - TOP_CLEAR)), snap(right), snap(top + TOP_CLEAR))
    return xs, inner, grow(inner, rings.RING + rings.WELL_MARGIN)


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def row_count(pairs):
    fewest = min(min(lower.fingers, upper.fingers) for lower, upper in pairs)
    best = None
    for count in range(1, fewest + 1):
        try:
            wells = [outline(well_rows(lower, upper, count))[2] for lower, upper in pairs]
        except mos.LayoutError:
            continue
        width = sum(well[2] - well[0] for well in wells) + WELL_GAP
        height = max(well[3] - well[1] for well in wells)
        even = all(lower.fingers % count == 0 and upper.fingers % count == 0 for lower, upper in pairs)
        score = (not even, max(width, height))
        if best is None or score < best[0]:
            best = (score, count)
    if best is None:
        raise mos.LayoutError("no row count fits the pair")
    return best[1]


def draw_well(cell, rows, dx):
    """One n-well with its rows, n-tap ring and met3 spines, shifted right by dx."""
    xs, inner, well = outline(rows)
    xs = [x + dx for x in xs]
    inner = (inner[0] + dx, inner[1], inner[2] + dx, inner[3])
    well = (well[0] + dx, well[1], well[2] + dx, well[3])
    left, right = inner[0] - rings.RING / 2, inner[2] + rings.RING / 2
    span = (xs[0] - mos.SPINE / 2 - 0.1, xs[-1] + mos.SPINE / 2 + 0.1)
    pitch = row_pitch(rows[0])
    placed = [
        row.draw(cell, dx, index * pitch, reach=row.reach(dx, left, right), span=span)
        for index, row in enumerate(rows)
    ]
    rings.tap_ring(cell, "n", *inner)
    rings.nwell(cell, *grow(inner, rings.RING))

    spines = {}
    for x, role in zip(xs, ROLES):
        if role == "gate":
            boxes = [item.bar for item in placed]
            spines[role] = mos.spine(cell, x, boxes[0][1], boxes[-1][3], gates=boxes)
        else:
            boxes = [item.bus(role) for item in placed]
            spines[role] = mos.spine(cell, x, boxes[0][1], boxes[-1][3], buses=boxes)
    return {"inner": inner, "well": well, "spines": spines}


def draw(sizing):
    return build(sizing)[0]


def build(sizing):
    """The pair's library and the boxes that a block connects to."""
    pairs = devices(sizing)
    count = row_count(pairs)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)

    wells = []
    dx = 0.0
    for lower, upper in pairs:
        rows = well_rows(lower, upper, count)
        box = outline(rows)[2]
        if wells:
            dx = snap(wells[-1]["well"][2] + WELL_GAP - box[0])
        wells.append(draw_well(cell, rows, dx))
    first, second = wells

    box = (first["well"][0], first["well"][1], second["well"][2], max(w["well"][3] for w in wells))
    guard = grow(box, GUARD_GAP)
    rings.tap_ring(cell, "p", *guard)

    # out: bar over both wells, landing on the second n-tap ring
    top = max(w["inner"][3] for w in wells)
    source = [w["spines"]["source"] for w in wells]
    rect(cell, "met3", source[0][0], top, source[1][2], top + BAR)
    for spine in source:
        rect(cell, "met3", spine[0], spine[3], spine[2], top + BAR)
    ring_top = second["inner"][3]
    landing = (source[1][0], ring_top, source[1][2], ring_top + rings.RING)
    rect(cell, "met2", *landing)
    mos.via1_stack(cell, *landing)
    mos.via2_stack(cell, *landing)

    # g: bar under both wells joining both gates and the replica drain
    bottom = min(w["inner"][1] for w in wells)
    joined = [first["spines"]["gate"], second["spines"]["gate"], second["spines"]["drain"]]
    bar = (min(s[0] for s in joined), bottom - BAR, max(s[2] for s in joined), bottom)
    rect(cell, "met3", *bar)
    for spine in joined:
        rect(cell, "met3", spine[0], bottom - BAR, spine[2], spine[1])

    pin(cell, "met3", "out", source[0][0], top, source[1][2], top + BAR)
    pin(cell, "met3", "g", *bar)
    pin(cell, "met3", "y", *first["spines"]["drain"])
    ring = first["inner"]
    pin(cell, "met1", "in", ring[0] - rings.RING, ring[1], ring[0], ring[3])
    pin(cell, "met1", "vss", guard[0] - rings.RING, guard[1], guard[0], guard[3])
    boxes = {
        "out": (source[0][0], top, source[1][2], top + BAR),
        "g": bar,
        "g_spine": second["spines"]["gate"],
        "y": first["spines"]["drain"],
        "in": (ring[0] - rings.RING, ring[1], ring[0], ring[3]),
        "guard": guard,
    }
    return library, boxes
