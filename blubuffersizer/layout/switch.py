import gdstk

from . import mos, rings
from .draw import pin, rect, snap

CELL = "sleep_switch"
DEVICE = "pfet_01v8"
BULK = "vdd"

CLEAR = 0.7
TOP_CLEAR = 0.5
ROW_GAP = 0.3
GUARD_GAP = 0.5


def devices(sizing):
    table = sizing["switch"]
    header, pass_gate = table["header"], table["pass_gate"]
    for device in (header, pass_gate):
        mos.check_size(DEVICE, device.w, device.l, device.fingers)
    return header, pass_gate


def device_row(device, drain, gate, source, buses):
    segments = [mos.Segment(device.name, device.fingers, drain, gate, source, device.l)]
    return mos.Row(DEVICE, device.w, device.l, mos.chain(segments), bulk=BULK, buses=list(buses), bulk_vias=True)


def switch_rows(header, pass_gate):
    # vdda takes the upper bus of the pass row and the lower bus of the
    # header, so that one met3 plate joins them over the gap
    lower = device_row(pass_gate, "vdda", "hold_n", "vbuf", ("vbuf", "vdda"))
    if lower.lane_low is not None:
        # lanes are counted downwards from the row, so the order flips to keep
        # vdda on the lane nearest the header
        lower = device_row(pass_gate, "vdda", "hold_n", "vbuf", ("vdda", "vbuf"))
    upper = device_row(header, "vdda", "sleep", "vdd", ("vdda", "vdd"))
    if upper.lane_low is not None:
        raise mos.LayoutError(f"{header.name}: w = {header.w} um is too narrow for its buses over the diffusion")
    return lower, upper


def plate(cell, low, high, buses):
    """met3 across the buses from low to high, with via2 wherever it lies over one."""
    left, right = buses[0][0], buses[0][2]
    rect(cell, "met3", left, low, right, high)
    for bus in buses:
        mos.via2_stack(cell, left, max(low, bus[1]), right, min(high, bus[3]))
    return (left, low, right, high)


def gate_strip(cell, bar, left):
    """met2 from a gate bar out to the left edge of the cell, with vias on the bar."""
    x0, y0, x1, y1 = bar
    rect(cell, "met2", left, y0, x1, y1)
    mos.via1_stack(cell, x0, y0, x1, y1)
    return (left, y0, x1, y1)


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def draw(sizing):
    return build(sizing)[0]


def build(sizing):
    """The switch's library and the boxes of its ports and rings."""
    lower, upper = switch_rows(*devices(sizing))
    width = max(lower.width, upper.width)
    offsets = (snap((width - lower.width) / 2), snap((width - upper.width) / 2))
    lift = snap(lower.top - upper.bottom + ROW_GAP)
    span = (-0.1, snap(width + 0.1))
    inner = (
        snap(min(-CLEAR, span[0] - CLEAR)),
        snap(lower.bottom - TOP_CLEAR),
        snap(span[1] + CLEAR),
        snap(lift + upper.top + TOP_CLEAR),
    )
    left, right = inner[0] - rings.RING / 2, inner[2] + rings.RING / 2

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    bottom, top = (
        row.draw(cell, dx, dy, reach=row.reach(dx, left, right), span=span)
        for row, dx, dy in ((lower, offsets[0], 0.0), (upper, offsets[1], lift))
    )

    # wells and rings
    rings.tap_ring(cell, "n", *inner)
    well = rings.nwell(cell, *grow(inner, rings.RING))
    guard = grow(well, GUARD_GAP)
    rings.tap_ring(cell, "p", *guard)
    edge = guard[0] - rings.RING

    # met3 plates for the supplies
    vdda_low, vdda_high, vdd = bottom.bus("vdda"), top.bus("vdda"), top.bus("vdd")
    plates = {
        "vdda": plate(cell, vdda_low[1], vdda_high[3], [vdda_low, vdda_high]),
        "vdd": plate(cell, vdd[1], inner[3] + rings.RING, [vdd]),
    }

    # gates
    strips = {"hold_n": gate_strip(cell, bottom.bar, edge), "sleep": gate_strip(cell, top.bar, edge)}

    for name, box in plates.items():
        pin(cell, "met3", name, *box)
    for name, (x0, y0, _, y1) in strips.items():
        pin(cell, "met2", name, x0, y0, x0 + rings.RING, y1)
    vbuf = bottom.bus("vbuf")
    pin(cell, "met2", "vbuf", *vbuf)
    pin(cell, "met1", "vss", edge, guard[1], guard[0], guard[3])
    boxes = {**plates, **strips, "vbuf": vbuf, "inner": inner, "well": well, "guard": guard}
    return library, boxes
