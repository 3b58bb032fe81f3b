import math
from dataclasses import dataclass

import gdstk

from .. import netlist
from . import load, mim, mirror, mos, pair, resistor, rings
from .draw import cut_array, label, pin, rect, snap

CELL = "bdfvf"
KINDS = {"p": "pfet_01v8", "n": "nfet_01v8"}
BANKS = {"p": "bdfvf_bias_p", "n": "bdfvf_bias_n"}

# bias rows fold beyond this length, which keeps every diffusion of a row
# within the latch-up distance of the bank's tap ring (LU.2, 15 um) whatever
# its place in the stack; dummies are no longer than DUMMY_LENGTH
ROW_LENGTH = 16.0
DUMMY_LENGTH = 2.0
ROW_GAP = 0.3
CLEAR = 0.7
TOP_CLEAR = 0.5
PITCH = mos.SPINE + mos.SPINE_SPACE

# floorplan, um
MIRROR_GAP = 1.0
MODULE_GAP = 3.0
IREF_GAP = 1.2
CAP_GAP = 3.0
JOIN = 0.2
RISE = 1.0
PAD = 0.8
STUB_CLEAR = 0.5
TRACK = 0.8
TRACK_PITCH = 1.6
CHANNEL_MARGIN = 1.2
PLATE_CLEAR = 1.4
GUARD_MARGIN = 2.0
STRAP = 1.0
IN_SHIFT = 4.0

VIA3 = 0.2
VIA3_SPACE = 0.2
VIA3_ENCLOSURE = 0.09


class BlockError(ValueError):
    pass


@dataclass
class Terminal:
    net: str
    x0: float
    x1: float
    y: float
    above: bool = False

    @property
    def middle(self):
        return (self.x0 + self.x1) / 2


def via3_stack(cell, x0, y0, x1, y1):
    cut_array(cell, "via3", x0, y0, x1, y1, VIA3, VIA3_SPACE, VIA3_ENCLOSURE)


def shift(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def bounding(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x0, y0, x1, y1)


# bias banks

def segments_of(name, device, nodes, kind):
    drain, gate, source, _ = nodes
    if not kind.endswith("-series"):
        return [mos.Segment(name, device.fingers, drain, gate, source, device.l)]
    chain = netlist.series_chain(name, device.fingers, drain, source)
    return [
        mos.Segment(f"{name}_{index}", 1, chain[index + 1], gate, chain[index], device.l)
        for index in range(device.fingers)
    ]


def groups(sizing, kind):
    """Devices of one type by gate net and finger width, in the order of the scheme."""
    scheme = netlist.SCHEMES.get(sizing["scheme"])
    if scheme is None:
        raise BlockError(f"unknown bias scheme {sizing['scheme']}")
    found = {}
    for name, (*nodes, device_kind) in scheme["mos"].items():
        if device_kind[0] != kind:
            continue
        device = sizing["devices"][name]
        found.setdefault((nodes[1], device.w), []).append((name, device, nodes, device_kind))
    return found


def fold(members):
    """Units of one row group, split into rows of about equal length.

    A series chain may break between two rows; its node there leaves both
    rows on a spine like any other net of the bank.
    """
    units = []
    for name, device, nodes, kind in members:
        if kind.endswith("-series"):
            units += [([segment], device.l + mos.STRIP) for segment in segments_of(name, device, nodes, kind)]
        else:
            units += [((name, device, nodes), device.l + mos.STRIP)] * device.fingers
    total = sum(length for _, length in units)
    count = max(1, math.ceil(total / ROW_LENGTH))
    target = total / count
    rows, current, used = [], [], 0.0
    for unit, length in units:
        if current and used + length > target + 1e-6:
            rows.append(current)
            current, used = [], 0.0
        current.append(unit)
        used += length
    rows.append(current)
    return [merge(row) for row in rows]


def merge(units):
    segments = []
    for unit in units:
        if isinstance(unit, list):
            segments += unit
            continue
        name, device, (drain, gate, source, _) = unit
        if segments and segments[-1].name == name:
            last = segments[-1]
            segments[-1] = mos.Segment(name, last.fingers + 1, drain, gate, source, device.l)
        else:
            segments.append(mos.Segment(name, 1, drain, gate, source, device.l))
    return segments


def bank_rows(sizing, kind, bulk):
    """Rows of one bank from the bottom up.

    The push and copy devices come first in the scheme, and their rows are
    stacked at the top, next to the channel: the spines of w and f then stay
    short, because the capacitance of a spine over the whole bank at those
    low-current nodes made the extracted push loop peak."""
    rows = []
    for (_, w), members in groups(sizing, kind).items():
        for segments in fold(members):
            length = min(min(segment.l for segment in segments), DUMMY_LENGTH)
            rows.append(mos.Row(KINDS[kind], w, length, mos.chain(segments), bulk=bulk, bulk_vias=True))
    return rows[::-1]


def row_nets(row):
    return {net for _, _, net, dummy, _ in row.strips if not dummy} | {gate_net(row)}


def gate_net(row):
    return next(gate[2] for gate in row.gates if not gate[3])


def slots(count):
    """Offsets from the bank's centre line: 0, +1, -1, +2, -2, ... pitches."""
    return [snap(((index + 1) // 2) * PITCH * (1 if index % 2 else -1)) for index in range(count)]


def spine_places(rows, nets):
    """Spine centre of each net, each gate net over the gate bars of its rows."""
    offsets = slots(4 * len(nets) + 8)
    places = {}
    taken = set()
    # nets come as sets, so every order here is fixed by name as well, and
    # the layout does not change with Python's hash seed
    gates = sorted({gate_net(row) for row in rows} & set(nets), key=lambda net: (min(
        row.bar[1] - row.bar[0] for row in rows if gate_net(row) == net), net))
    for net in gates:
        bars = [
            (row.bar[0] - row.width / 2, row.bar[1] - row.width / 2)
            for row in rows if gate_net(row) == net
        ]
        half = mos.SPINE / 2
        for offset in offsets:
            if offset in taken:
                continue
            if all(low <= offset - half - 1e-9 and offset + half <= high + 1e-9 for low, high in bars):
                places[net] = offset
                taken.add(offset)
                break
        else:
            raise BlockError(f"no spine over the gate bar of {net}")
    for net in sorted(nets):
        if net in places:
            continue
        offset = next(offset for offset in offsets if offset not in taken)
        places[net] = offset
        taken.add(offset)
    return places


def draw_bank(library, kind, rows, outside, bulk):
    """Stacked rows with one ring and a met3 spine for every net that leaves a row.

    outside names the nets that the block joins to the bank from above.
    Returns the bank's cell and its terminals, in the cell's coordinates.
    """
    count = {}
    for row in rows:
        for net in row_nets(row):
            count[net] = count.get(net, 0) + 1
    # the bulk net leaves the bank only for a gate of the other bank (the leak of MPK)
    nets = sorted(net for net in count if (net != bulk or net in outside) and (count[net] > 1 or net in outside))
    places = spine_places(rows, nets)

    cell = library.new_cell(BANKS[kind])
    low = min(places.values()) - mos.SPINE / 2 - 0.1
    high = max(places.values()) + mos.SPINE / 2 + 0.1
    span = (snap(low), snap(high))
    left = snap(min(min(-row.width / 2 for row in rows), low) - CLEAR)
    right = snap(max(max(row.width / 2 for row in rows), high) + CLEAR)

    heights, y = [], 0.0
    for index, row in enumerate(rows):
        if index:
            previous = rows[index - 1]
            y = snap(heights[-1] + previous.top + ROW_GAP - row.bottom)
        heights.append(y)
    inner = (left, snap(rows[0].bottom - TOP_CLEAR), right, snap(heights[-1] + rows[-1].top + TOP_CLEAR))
    centres = (inner[0] - rings.RING / 2, inner[2] + rings.RING / 2)

    placed = []
    for row, y in zip(rows, heights):
        x = snap(-row.width / 2)
        placed.append(row.draw(cell, x, y, reach=row.reach(x, *centres), span=span))
    if kind == "p":
        rings.tap_ring(cell, "n", *inner)
        rings.nwell(cell, *pair.grow(inner, rings.RING))
    else:
        rings.tap_ring(cell, "p", *inner)

    top = inner[3] + rings.RING
    terminals = []
    for net in nets:
        x = places[net]
        buses = [item.bus(net) for item, row in zip(placed, rows) if net in row.bus_rows]
        bars = [item.bar for item, row in zip(placed, rows) if gate_net(row) == net]
        lowest = min(box[1] for box in buses + bars)
        mos.spine(cell, x, lowest, top, buses=buses, gates=bars)
        if net in outside:
            terminals.append(Terminal(net, x - mos.SPINE / 2, x + mos.SPINE / 2, top))
    return cell, terminals, inner


# the block

def central_nets(sizing):
    """Nets of the pair, the mirror, the iref chain and the capacitors."""
    scheme = netlist.SCHEMES[sizing["scheme"]]
    found = {"in", "out", "g", scheme["pair_y"], scheme["resistor"][0]}
    for nodes in scheme["caps"].values():
        found.update(nodes)
    return found - {"vss", "vdd"}


def place(top, cell, dx, dy):
    top.add(gdstk.Reference(cell, (snap(dx), snap(dy))))


def draw(sizing):
    if sizing.get("scheme") not in ("b", "d"):
        raise BlockError(f"the block is drawn for schemes b and d, not {sizing.get('scheme')}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)

    pair_library, pair_boxes = pair.build(sizing)
    mirror_library, mirror_boxes = mirror.build(sizing)
    pair_cell = pair_library.cells[0]
    mirror_cell = mirror_library.cells[0]
    resistor_cell = resistor.draw(sizing).cells[0]
    for cell in (pair_cell, mirror_cell, resistor_cell):
        library.add(cell)

    # mirror under the pair, y spines on one line
    pair_box = bounding(pair_cell)
    mirror_box = bounding(mirror_cell)
    mirror_dx = snap(pair_boxes["y"][0] - mirror_boxes["y"][0])
    mirror_dy = snap(pair_box[1] - MIRROR_GAP - mirror_box[3])
    origin_y = -(mirror_dy + mirror_box[1])
    pair_at = (0.0, snap(origin_y))
    mirror_at = (mirror_dx, snap(origin_y + mirror_dy))
    place(top, pair_cell, *pair_at)
    place(top, mirror_cell, *mirror_at)
    column = shift(pair_box, *pair_at)
    pair_right = column[2]

    terminals = pair_terminals(top, pair_boxes, pair_at, pair_box)
    join_mirror(top, pair_boxes, mirror_boxes, pair_at, mirror_at)
    straps = [shift(mirror_boxes["inner"], *mirror_at)]
    strap_pair(top, pair_boxes, mirror_boxes, pair_at, mirror_at)

    # bias banks beside the pair
    bulks = {"n": "vss", "p": "vdd"}
    rows = {kind: bank_rows(sizing, kind, bulk) for kind, bulk in bulks.items()}
    nets = {kind: set().union(*(row_nets(row) for row in found)) for kind, found in rows.items()}
    central = central_nets(sizing)
    x = pair_right + MODULE_GAP
    banks = {}
    for kind, bulk in bulks.items():
        other = nets["p" if kind == "n" else "n"]
        outside = nets[kind] & (other | central)
        cell, found, inner = draw_bank(library, kind, rows[kind], outside, bulk)
        box = bounding(cell)
        dx, dy = snap(x - box[0]), snap(-box[1])
        place(top, cell, dx, dy)
        terminals += [Terminal(t.net, t.x0 + dx, t.x1 + dx, t.y + dy) for t in found]
        banks[kind] = shift(inner, dx, dy)
        x = box[2] + dx + MODULE_GAP
    straps.append(banks["n"])

    # iref bodies in series from r to vss
    terminals += draw_iref(top, resistor_cell, sizing, x, straps)
    modules_top = max(t.y for t in terminals)

    # channel of met4 tracks above the modules
    channel_low = snap(modules_top + RISE + PAD + CHANNEL_MARGIN)
    start = snap(column[0] - IN_SHIFT - mim.PIN_STRIP / 2 - mim.MET3_ENCLOSURE / 2)
    cap_terminals, plates = draw_caps(top, library, sizing, start, channel_low, terminals)
    terminals += cap_terminals
    tracks = route(top, terminals, channel_low)

    # in: along the far left, clear of the channel
    wire = draw_in(top, pair_boxes, pair_at, plates["in"])

    # substrate guard ring around everything
    (x0, y0), (x1, y1) = top.bounding_box()
    inner = (snap(x0 - GUARD_MARGIN), snap(y0 - GUARD_MARGIN), snap(x1 + GUARD_MARGIN), snap(y1 + GUARD_MARGIN))
    rings.tap_ring(top, "p", *inner)
    for box in straps:
        rect(top, "met1", box[0] + 1.0, inner[1], box[0] + 1.0 + STRAP, box[1] - rings.RING + 0.01)
    for plate in plates["vss"]:
        land(top, plate[0] + 0.25, plate[3] - 0.01, plate[0] + 0.25 + STRAP, inner[3], inner[3] + rings.RING)

    # ports and the nets that benches probe
    pin(top, "met1", "vss", inner[0] - rings.RING, inner[1], inner[0], inner[3])
    pbias = banks["p"]
    pin(top, "met1", "vdd", pbias[0] - rings.RING, pbias[1], pbias[0], pbias[3])
    pin(top, "met3", "in", wire[0], wire[1], wire[2], wire[1] + 2.0)
    for net, box in tracks.items():
        if net == "out":
            pin(top, "met4", "out", *box)
        elif net in ("r", "d", "e", "g", "y", "w", "f", "nb"):
            label(top, "met4", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return library


def pair_terminals(top, boxes, at, pair_box):
    """Stubs from the pair up to the channel: out off its bar, g off the replica gate spine, y over the out bar."""
    dx, dy = at
    out = shift(boxes["out"], dx, dy)
    spine = shift(boxes["y"], dx, dy)
    g = shift(boxes["g_spine"], dx, dy)
    above = snap(pair_box[3] + dy + RISE)

    # y rises on met4 over the out bar
    rect(top, "met4", spine[0], spine[3] - PAD, spine[2], above + PAD)
    via3_stack(top, spine[0], spine[3] - PAD, spine[2], spine[3])
    rect(top, "met3", spine[0], above, spine[2], above + PAD)
    via3_stack(top, spine[0], above, spine[2], above + PAD)

    middle = snap((out[0] + out[2]) / 2 + 2 * PITCH)
    if abs(middle - (spine[0] + spine[2]) / 2) < PITCH:
        raise BlockError("the out stub of the pair meets the y riser")
    return [
        Terminal("y", spine[0], spine[2], above),
        Terminal("out", middle - mos.SPINE / 2, middle + mos.SPINE / 2, out[3]),
        Terminal("g", g[0], g[2], g[3]),
    ]


def join_mirror(top, pair_boxes, mirror_boxes, pair_at, mirror_at):
    """y and g from the mirror straight up into the pair.

    y leaves the mirror's gate spine, which lies on the gate-line side of
    the diode strap, so cutting the strap isolates only the MN4C drains.
    """
    y_low = shift(mirror_boxes["y"], *mirror_at)
    y_high = shift(pair_boxes["y"], *pair_at)
    rect(top, "met3", y_high[0], y_low[3], y_high[2], y_high[1] + 0.01)
    g_low = shift(mirror_boxes["g"], *mirror_at)
    bar = shift(pair_boxes["g"], *pair_at)
    if g_low[0] - y_high[2] < mos.SPINE_SPACE - 1e-9:
        raise BlockError("the g and y wires between mirror and pair are too close")
    rect(top, "met3", g_low[0], g_low[3], g_low[2], bar[3])
    rect(top, "met3", g_low[0], bar[1], bar[0] + 0.01, bar[3])


def strap_pair(top, pair_boxes, mirror_boxes, pair_at, mirror_at):
    guard = shift(pair_boxes["guard"], *pair_at)
    inner = shift(mirror_boxes["inner"], *mirror_at)
    rect(top, "met1", inner[0] + 1.0, inner[3], inner[0] + 1.0 + STRAP, guard[1])


def draw_iref(top, cell, sizing, x, straps):
    """The iref bodies side by side, every second one flipped so each join is short."""
    box = bounding(cell)
    segments = sizing["iref"]["segments"]
    pitch = snap(box[2] - box[0] + IREF_GAP)
    placed = []
    for index in range(segments):
        flip = index % 2 == 1
        dx = snap(x - box[0] + index * pitch)
        dy = snap(box[3] if flip else -box[1])
        top.add(gdstk.Reference(cell, (dx, dy), x_reflection=flip))
        move = (lambda b, dx=dx, dy=dy, flip=flip: shift(mirrored(b) if flip else b, dx, dy))
        heads = {end: move(head) for end, head in iref_heads(sizing).items()}
        inner = move(iref_inner(sizing))
        straps.append(inner)
        placed.append((heads, inner))

    # top of each body to the bottom of the one before
    for (one, _), (two, _) in zip(placed, placed[1:]):
        jumper(top, one["bot"], two["top"])

    # the last body ends on vss at its own ring
    head, inner = placed[-1][0]["bot"], placed[-1][1]
    if head[1] > (inner[1] + inner[3]) / 2:
        rect(top, "met1", head[0], head[3] - 0.01, head[2], inner[3] + 0.01)
    else:
        rect(top, "met1", head[0], inner[1] - 0.01, head[2], head[1] + 0.01)

    head = placed[0][0]["top"]
    middle = (head[0] + head[2]) / 2
    stub = (middle - mos.SPINE / 2, head[1] + 0.2, middle + mos.SPINE / 2, head[3] - 0.2)
    rect(top, "met2", *stub)
    mos.via1_stack(top, head[0], stub[1], head[2], stub[3])
    mos.via2_stack(top, *stub)
    return [Terminal(sizing_top(sizing), stub[0], stub[2], stub[1])]


def mirrored(box):
    return (box[0], -box[3], box[2], -box[1])


def sizing_top(sizing):
    return netlist.SCHEMES[sizing["scheme"]]["resistor"][0]


def iref_heads(sizing):
    w = float(sizing["iref"]["w"])
    l = float(sizing["iref"]["l"])
    return {
        "bot": (0.0, -resistor.HEAD, w, resistor.HEAD_OVERLAP),
        "top": (0.0, l - resistor.HEAD_OVERLAP, w, l + resistor.HEAD),
    }


def iref_inner(sizing):
    w = float(sizing["iref"]["w"])
    l = float(sizing["iref"]["l"])
    urpm = resistor.implant_boxes(0.0, 0.0, w, l)["urpm"]
    return pair.grow(urpm, resistor.RING_CLEARANCE)


def jumper(top, one, two):
    low = max(one[1], two[1]) + 0.2
    high = min(one[3], two[3]) - 0.2
    rect(top, "met2", min(one[0], two[0]), low, max(one[2], two[2]), high)
    for head in (one, two):
        mos.via1_stack(top, head[0], low, head[2], high)


# capacitors left to right; a bottom plate on in joins its neighbour's, one
# on vss is strapped up to the ring, and one on out drops to the channel
CAPS = ("cgi", "cyi", "cyo", "cgg", "cd")


def draw_caps(top, library, sizing, x, channel_low, below):
    """Compensation, reference and load capacitors in one row above the channel."""
    scheme = netlist.SCHEMES[sizing["scheme"]]["caps"]
    units = [(name, sizing["caps"][name], *scheme[name]) for name in CAPS if name in scheme]
    units.append(("load", sizing["load"], "out", "vss"))
    missing = set(scheme) - set(CAPS)
    if missing:
        raise BlockError(f"no place in the capacitor row for {', '.join(sorted(missing))}")

    # room for every track under the caps
    nets = {t.net for t in below} | {net for _, _, net, _ in units}
    channel_high = channel_low + len(nets) * TRACK_PITCH + CHANNEL_MARGIN
    y = snap(channel_high + PAD + PLATE_CLEAR + mim.MET3_ENCLOSURE)

    plates = {"in": [], "vss": [], "out": []}
    terminals = []
    previous = None
    margin = mim.MET3_ENCLOSURE + mim.PIN_STRIP
    for name, cap, net, plate in units:
        if plate not in plates:
            raise BlockError(f"{name}: no way to reach a bottom plate on {plate}")
        w, l, count = float(cap["w"]), float(cap["l"]), int(cap["units"])
        if previous == plate == "in":
            x = snap(x - CAP_GAP - JOIN)
        origin = snap(x + margin)
        if name == "load":
            cell = load.draw(sizing).cells[0]
            library.add(cell)
            place(top, cell, origin, y)
        else:
            mim.array(top, w, l, count, x=origin, y=y)
        columns, rows = mim.grid(count)
        pitch = snap(w + mim.CAPM_SPACE)
        right = snap(origin + (min(columns, count) - 1) * pitch + w + mim.MET3_ENCLOSURE)
        height = (rows - 1) * snap(l + mim.CAPM_SPACE) + l
        box = (x, y - mim.MET3_ENCLOSURE, right, y + height + mim.MET3_ENCLOSURE)
        plates[plate].append(box)
        if plate == "out":
            middle = snap(x + mim.PIN_STRIP / 2)
            terminals.append(Terminal(plate, middle - mos.SPINE / 2, middle + mos.SPINE / 2, box[1] + 0.01, above=True))
        terminals.append(cap_stub(top, origin, y, w, pitch, min(columns, count), net, below + terminals, channel_high))
        x = snap(right + CAP_GAP)
        previous = plate
    return terminals, plates


def cap_stub(top, origin, y, w, pitch, columns, net, taken, channel_high):
    """Top plate down to a met3 pad under the array, clear of every other stub."""
    half = mos.SPINE / 2
    for column in range(columns):
        left = origin + column * pitch
        centre = left + w / 2
        candidates = sorted(
            (snap(left + PLATE_CLEAR + half + step * 0.1) for step in range(int((w - 2 * PLATE_CLEAR - 2 * half) / 0.1) + 1)),
            key=lambda value: abs(value - centre),
        )
        for middle in candidates:
            if all(abs(middle - t.middle) >= PITCH + 0.3 for t in taken):
                break
        else:
            continue
        pad = (middle - half, channel_high, middle + half, channel_high + PAD)
        rect(top, "met4", pad[0], pad[1], pad[2], y + 0.5)
        rect(top, "met3", *pad)
        via3_stack(top, *pad)
        return Terminal(net, pad[0], pad[2], pad[1], above=True)
    raise BlockError(f"no room for the stub of {net} under its capacitor")


def route(top, terminals, channel_low):
    """One met4 track per net joined by more than one stub; stubs are met3."""
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    order = sorted((net for net, found in nets.items() if len(found) > 1), key=lambda net: min(t.x0 for t in nets[net]))
    lone = sorted(net for net, found in nets.items() if len(found) < 2)
    if lone:
        raise BlockError(f"nets with one stub only: {', '.join(lone)}")
    check_stubs(terminals)
    tracks = {}
    for index, net in enumerate(order):
        low = snap(channel_low + index * TRACK_PITCH)
        found = nets[net]
        box = (min(t.x0 for t in found), low, max(t.x1 for t in found), snap(low + TRACK))
        rect(top, "met4", *box)
        tracks[net] = box
        for t in found:
            if t.above:
                rect(top, "met3", t.x0, box[1], t.x1, t.y + 0.01)
            else:
                rect(top, "met3", t.x0, t.y - 0.01, t.x1, box[3])
            via3_stack(top, t.x0, box[1], t.x1, box[3])
    return tracks


def check_stubs(terminals):
    for index, one in enumerate(terminals):
        for two in terminals[index + 1:]:
            gap = max(two.x0 - one.x1, one.x0 - two.x1)
            if gap < STUB_CLEAR - 1e-9 and not (one.net == two.net and gap < 0):
                raise BlockError(f"stubs of {one.net} and {two.net} are {gap:.3f} um apart")


def land(top, x0, y0, x1, ring_low, ring_high):
    """met3 strap from a plate up to the ring, with vias down to its met1."""
    rect(top, "met3", x0, y0, x1, ring_high)
    box = (x0, ring_low, x1, ring_high)
    rect(top, "met2", *box)
    mos.via1_stack(top, *box)
    mos.via2_stack(top, *box)


def draw_in(top, boxes, at, plates):
    """in from the pair's well ring to the bottom plates of cgi and cyi, on met3 at the far left."""
    ring = shift(boxes["in"], *at)
    plate = min(plates, key=lambda box: box[0])
    x = snap(plate[0] + mim.PIN_STRIP / 2)
    middle = snap((ring[1] + ring[3]) / 2)
    strap = (x - TRACK / 2, middle - 0.4, ring[2], middle + 0.4)
    rect(top, "met3", *strap)
    wire = (x - TRACK / 2, middle - 0.4, x + TRACK / 2, plate[1] + 0.5)
    rect(top, "met3", *wire)
    box = (ring[0], middle - 0.4, ring[2], middle + 0.4)
    rect(top, "met2", *box)
    mos.via1_stack(top, *box)
    mos.via2_stack(top, *box)
    return wire
