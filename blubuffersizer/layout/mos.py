from dataclasses import dataclass, field

from .draw import cut_array, cut_positions, rect, snap

# smallest drawn length and finger width of each kit device, in um
KIT = {
    "pfet_01v8": {"l": 0.15, "w": 0.42, "implant": "psdm"},
    "nfet_01v8": {"l": 0.15, "w": 0.36, "implant": "nsdm"},
}

STRIP = 0.30
ISLAND_GAP = 0.27
POLY_TAIL = 0.15
BAR_LOW = 0.25
BAR_CUT = 0.33
BAR_HIGH = 0.58
HEAD = 0.33
GATE_METAL = (0.25, 0.75)
METAL_STRIP = 0.26
LI_STRIP = 0.23
IMPLANT_MARGIN = 0.125

LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
VIA = 0.15
VIA_SPACE = 0.17
VIA_ENCLOSURE = 0.085
VIA2 = 0.20
VIA2_SPACE = 0.20
VIA2_ENCLOSURE = 0.085

BUS_HEIGHT = 1.2
BUS_SPACE = 0.2
BUS_LEAST = 0.37
BUS_EDGE = 0.1
LANE = 0.5
BAR_LEAST = 1.0
BAR_STRETCH = 0.25
SPINE = 0.8
SPINE_SPACE = 0.5


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    name: str
    fingers: int
    drain: str
    gate: str
    source: str
    l: float = None


@dataclass
class Island:
    strips: list
    gates: list
    dummy: bool = False
    lengths: list = field(default_factory=list)


def check_size(device, w, l, fingers):
    if device not in KIT:
        raise LayoutError(f"unknown device {device}")
    limits = KIT[device]
    if fingers < 1:
        raise LayoutError(f"{device}: {fingers} fingers; at least one is needed")
    if l < limits["l"] - 1e-9:
        raise LayoutError(f"{device}: l = {l} um is under the kit minimum of {limits['l']} um")
    if w < limits["w"] - 1e-9:
        raise LayoutError(f"{device}: w = {w} um is under the kit minimum of {limits['w']} um")
    if abs(snap(l) - l) > 1e-9 or abs(snap(w) - w) > 1e-9:
        raise LayoutError(f"{device}: w = {w} um or l = {l} um is off the 5 nm grid")


def strips_of(segment, start):
    other = segment.source if start == segment.drain else segment.drain
    strips = [start]
    for index in range(segment.fingers):
        strips.append(other if index % 2 == 0 else start)
    return strips


def chain(segments):
    """Islands of shared diffusion for devices placed left to right.

    A device starts on whichever of its drain and source equals the strip
    the previous device ended on; otherwise a new island begins.
    """
    islands = []
    for position, segment in enumerate(segments):
        if segment.fingers < 1:
            raise LayoutError(f"{segment.name}: {segment.fingers} fingers")
        previous = islands[-1].strips[-1] if islands else None
        if previous in (segment.drain, segment.source):
            strips = strips_of(segment, previous)
            island = islands[-1]
            island.strips.extend(strips[1:])
        else:
            following = segments[position + 1] if position + 1 < len(segments) else None
            start = segment.source
            for candidate in (segment.source, segment.drain):
                end = strips_of(segment, candidate)[-1]
                if following and end in (following.drain, following.source):
                    start = candidate
                    break
            island = Island(strips=strips_of(segment, start), gates=[])
            islands.append(island)
        island.gates.extend([segment.gate] * segment.fingers)
        island.lengths.extend([segment.l] * segment.fingers)
    return islands


@dataclass
class Row:
    device: str
    w: float
    l: float
    islands: list
    bulk: str
    dummies: int = 1
    buses: list = None
    bulk_vias: bool = False
    strips: list = field(default_factory=list, init=False)
    gates: list = field(default_factory=list, init=False)
    spans: list = field(default_factory=list, init=False)

    def __post_init__(self):
        check_size(self.device, self.w, self.l, sum(len(island.gates) for island in self.islands))
        for island in self.islands:
            for length in island.lengths:
                if length is not None:
                    check_size(self.device, self.w, length, 1)
        if self.dummies < 0:
            raise LayoutError(f"{self.dummies} dummies")
        nets = {net for island in self.islands for net in island.gates}
        if len(nets) != 1:
            raise LayoutError(f"a row carries one gate net, not {sorted(nets)}")
        if self.buses is None:
            self.buses = list(dict.fromkeys(net for island in self.islands for net in island.strips))
        self.place()

    def place(self):
        dummy = Island(strips=[self.bulk] * (self.dummies + 1), gates=[self.bulk] * self.dummies, dummy=True)
        order = ([dummy] if self.dummies else []) + self.islands + ([dummy] if self.dummies else [])
        x = 0.0
        for number, island in enumerate(order):
            if number:
                x += ISLAND_GAP
            start = x
            for index, net in enumerate(island.strips):
                self.strips.append((snap(x), snap(x + STRIP), net, island.dummy, number))
                x += STRIP
                if index < len(island.gates):
                    length = self.l
                    if index < len(island.lengths) and island.lengths[index] is not None:
                        length = island.lengths[index]
                    self.gates.append((snap(x), snap(x + length), island.gates[index], island.dummy, number))
                    x += length
            self.spans.append((snap(start), snap(x), island.dummy))
        self.width = snap(x)
        # a short bar is stretched over the outer strips to hold a spine
        active = [gate for gate in self.gates if not gate[3]]
        first, last = active[0][0], active[-1][1]
        widen = min(max(0.0, (BAR_LEAST - (last - first)) / 2), BAR_STRETCH)
        self.bar = (snap(first - widen), snap(last + widen))
        count = len(self.buses)
        pitch = (self.w - 2 * BUS_EDGE) / count if count else 0
        height = min(BUS_HEIGHT, pitch - BUS_SPACE)
        self.bus_rows = {}
        self.lane_low = None
        if height >= BUS_LEAST:
            for index, net in enumerate(self.buses):
                middle = BUS_EDGE + pitch * (index + 0.5)
                self.bus_rows[net] = (snap(middle - height / 2), snap(middle + height / 2))
        else:
            # too narrow for buses over the diffusion, so they run in lanes
            # under the row and the strip metal is stretched down to them
            for index, net in enumerate(self.buses):
                high = -BUS_EDGE - index * (LANE + BUS_SPACE)
                self.bus_rows[net] = (snap(high - LANE), snap(high))
            self.lane_low = min(low for low, _ in self.bus_rows.values())

    @property
    def bottom(self):
        return -POLY_TAIL if self.lane_low is None else min(-POLY_TAIL, self.lane_low)

    @property
    def top(self):
        return self.w + GATE_METAL[1]

    def dummy_bars(self):
        bars = []
        for number, (start, stop, dummy) in enumerate(self.spans):
            if not dummy:
                continue
            fingers = [gate for gate in self.gates if gate[4] == number]
            left, right = fingers[0][0], fingers[-1][1]
            if right - left < HEAD:
                middle = (left + right) / 2
                left, right = middle - HEAD / 2, middle + HEAD / 2
            bars.append((snap(left), snap(right), start, stop))
        return bars

    def reach(self, x, left, right):
        """Plate stretch from a row placed at x to metal centre lines at left and right."""
        edge = STRIP / 2 - METAL_STRIP / 2
        return (snap(x + edge - left), snap(right - (x + self.width - edge)))

    def draw(self, cell, x, y, reach=(0.0, 0.0), span=None):
        """Draw the row with its lower left diffusion corner at (x, y).

        reach stretches the dummy metal plates outwards by that much on the
        left and on the right, so they can land on a tap ring. span widens
        the met2 buses to cover that x range too.
        """
        w = self.w
        implant = KIT[self.device]["implant"]
        placed = PlacedRow(self, x, y)
        low, high = x - 0.1, x + self.width + 0.1
        if span:
            low, high = min(low, span[0]), max(high, span[1])
        placed.span = (snap(low), snap(high))

        for start, stop, _ in self.spans:
            rect(cell, "diff", x + start, y, x + stop, y + w)
        rect(cell, implant, x - IMPLANT_MARGIN, y - IMPLANT_MARGIN, x + self.width + IMPLANT_MARGIN, y + w + IMPLANT_MARGIN)

        licons = cut_positions(y, y + w, LICON, LICON_SPACE, 0.06)
        li_low, li_high = licons[0] - 0.08, licons[-1] + LICON + 0.08
        mcons = cut_positions(li_low, li_high, MCON, MCON_SPACE, 0.0)
        metal_low, metal_high = mcons[0] - 0.06, mcons[-1] + MCON + 0.06
        if self.lane_low is not None:
            metal_low = y + self.lane_low
        for start, stop, net, dummy, _ in self.strips:
            middle = x + (start + stop) / 2
            for cut in licons:
                rect(cell, "licon1", middle - LICON / 2, cut, middle + LICON / 2, cut + LICON)
            rect(cell, "li1", middle - LI_STRIP / 2, li_low, middle + LI_STRIP / 2, li_high)
            for cut in mcons:
                rect(cell, "mcon", middle - MCON / 2, cut, middle + MCON / 2, cut + MCON)
            rect(cell, "met1", middle - METAL_STRIP / 2, metal_low, middle + METAL_STRIP / 2, metal_high)
            placed.strips.append((middle, net, dummy))

        for start, stop, *_ in self.gates:
            rect(cell, "poly", x + start, y - POLY_TAIL, x + stop, y + w + BAR_HIGH)
        self.gate_contact(cell, x + self.bar[0], x + self.bar[1], y)

        plates = []
        for left, right, start, stop in self.dummy_bars():
            self.gate_contact(cell, x + left, x + right, y)
            low = x + start + STRIP / 2 - METAL_STRIP / 2
            high = x + stop - STRIP / 2 + METAL_STRIP / 2
            if start == 0:
                low -= reach[0]
            else:
                high += reach[1]
            plates.append((low, high))
            rect(cell, "met1", low, metal_low, high, y + w + GATE_METAL[1])
        placed.plates = plates
        self.draw_buses(cell, placed)
        return placed

    def gate_contact(self, cell, left, right, y):
        w = self.w
        rect(cell, "poly", left, y + w + BAR_LOW, right, y + w + BAR_HIGH)
        cuts = cut_positions(left, right, LICON, LICON_SPACE, 0.08)
        low = y + w + BAR_CUT
        for cut in cuts:
            rect(cell, "licon1", cut, low, cut + LICON, low + LICON)
        rect(cell, "npc", cuts[0] - 0.1, low - 0.1, cuts[-1] + LICON + 0.1, low + LICON + 0.1)
        rect(cell, "li1", left, low - 0.01, right, low + LICON + 0.01)
        for cut in cut_positions(left, right, MCON, MCON_SPACE, 0.05):
            rect(cell, "mcon", cut, low, cut + MCON, low + MCON)
        rect(cell, "met1", left, y + w + GATE_METAL[0], right, y + w + GATE_METAL[1])

    def draw_buses(self, cell, placed):
        x, y = placed.x, placed.y
        for net, (low, high) in self.bus_rows.items():
            rect(cell, "met2", placed.span[0], y + low, placed.span[1], y + high)
            cuts = cut_positions(y + low, y + high, VIA, VIA_SPACE, VIA_ENCLOSURE)
            columns = [middle for middle, strip_net, dummy in placed.strips if strip_net == net and not dummy]
            if self.bulk_vias and net == self.bulk:
                for left, right in placed.plates:
                    over = cut_positions(max(left, x), min(right, x + self.width), VIA, VIA_SPACE, VIA_ENCLOSURE)
                    columns.extend(cut + VIA / 2 for cut in over)
            for middle in columns:
                for cut in cuts:
                    rect(cell, "via", middle - VIA / 2, cut, middle + VIA / 2, cut + VIA)


@dataclass
class PlacedRow:
    row: Row
    x: float
    y: float
    strips: list = field(default_factory=list)
    plates: list = field(default_factory=list)
    span: tuple = (0.0, 0.0)

    @property
    def bar(self):
        return (self.x + self.row.bar[0], self.y + self.row.w + GATE_METAL[0], self.x + self.row.bar[1], self.y + self.row.top)

    def bus(self, net):
        low, high = self.row.bus_rows[net]
        return (self.span[0], self.y + low, self.span[1], self.y + high)


def via2_stack(cell, x0, y0, x1, y1):
    cut_array(cell, "via2", x0, y0, x1, y1, VIA2, VIA2_SPACE, VIA2_ENCLOSURE)


def via1_stack(cell, x0, y0, x1, y1):
    cut_array(cell, "via", x0, y0, x1, y1, VIA, VIA_SPACE, VIA_ENCLOSURE)


def spine_positions(low, high, count, gate):
    """Centres of count spines over a gate bar from low to high.

    They are spread evenly when the bar has room; otherwise the spine with
    index gate sits on the middle of the bar and the others step away from
    it, on buses widened to reach them.
    """
    pitch = SPINE + SPINE_SPACE
    if high - low < SPINE + 2 * VIA_ENCLOSURE:
        raise LayoutError(f"gate bar of {high - low:.3f} um is too short for a spine")
    step = (high - low) / count
    if step >= pitch:
        return [snap(low + step * (index + 0.5)) for index in range(count)]
    middle = (low + high) / 2
    return [snap(middle + (index - gate) * pitch) for index in range(count)]


def spine(cell, x, y0, y1, buses=(), gates=(), width=SPINE):
    """Vertical met3 line at centre x from y0 to y1.

    It lands with via2 on every met2 bus box in buses and with a via, a met2
    pad and via2 on every met1 gate bar box in gates.
    """
    left, right = x - width / 2, x + width / 2
    rect(cell, "met3", left, y0, right, y1)
    for _, low, _, high in buses:
        via2_stack(cell, left, low, right, high)
    for _, low, _, high in gates:
        rect(cell, "met2", left, low, right, high)
        via1_stack(cell, left, low, right, high)
        via2_stack(cell, left, low, right, high)
    return (left, y0, right, y1)
