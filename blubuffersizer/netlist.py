from pathlib import Path

from . import ROOT, design

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH = "sky130_fd_pr__res_xhigh_po"

# length of the source and drain diffusion of a finger, um
DIFFUSION = 0.29

# widths the kit models as fixed-width res_xhigh_po subcircuits without a w
# parameter; Magic extracts a body within 10 nm of these under the fixed name
XHIGH_FIXED = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# drain gate source bulk of each device of the central cells
PAIR = {
    "mp1": ("x1", "g", "out", "in"),
    "mp1c": ("y", "g", "x1", "in"),
    "mp2": ("x2", "g", "out", "out"),
    "mp2c": ("g", "g", "x2", "out"),
}
MIRROR = {
    "mn4": ("a", "y", "vss", "vss"),
    "mn4c": ("y", "y", "a", "vss"),
    "mn5": ("b", "y", "vss", "vss"),
    "mn5c": ("g", "y", "b", "vss"),
}
PORTS = {
    "bdfvf_pair": "in out g y vss",
    "bdfvf_mirror": "y g vss",
    "bdfvf_load": "out vss",
    "iref_resistor": "top bot vss",
}
TOP = "bdfvf"
TOP_PORTS = "in out vdd vss"

# supply-independent reference: MPR3 holds the VGS of MNR1 across the iref
# resistor, and MNR5, a long stack that leaves the cell no latched state,
# compares the MNR1 current with the MPR2 copy at d. CD makes d the dominant
# pole of the loop; without it the cell rings at about 1 MHz
REFERENCE = {
    "mpr1": ("e", "e", "vdd", "vdd", "p"),
    "mnr5": ("e", "d", "vss", "vss", "n-series"),
    "mpr2": ("d", "e", "vdd", "vdd", "p"),
    "mnr1": ("d", "r", "vss", "vss", "n"),
    "mpr3": ("r", "e", "vdd", "vdd", "p"),
    "mpr4": ("nb", "e", "vdd", "vdd", "p"),
    "mnb": ("nb", "nb", "vss", "vss", "n"),
}
REFERENCE_CAPS = {"cd": ("d", "vss")}

# start-up of schemes b and c: MPS, a long pfet with its gate on r, always
# feeds current into d, all of it while the cell is dead and r sits at vss
# and a part once r is up, so the cell has no zero-current state. That part
# adds to the balance at d and rises with the supply
GATED_STARTUP = {"mps": ("d", "r", "vdd", "vdd", "p")}

# start-up of scheme d: MNS sinks a copy of the leak of MPK from e. The loop
# sets e by the balance at d alone and MNR5 carries what MNS leaves of the
# MPR1 current, so the sink starts a dead cell and never moves the unit
# current, whatever the supply does to MPK. It must stay below one unit
SINK_STARTUP = {
    "mpk": ("k", "vss", "vdd", "vdd", "p-series"),
    "mnk": ("k", "k", "vss", "vss", "n"),
    "mns": ("e", "k", "vss", "vss", "n"),
}

# MP3 as fingers of the diode MP7 at w, and the copy of the MN4 current
# that schemes b and c fold from f
PUSH = {
    "mp3": ("out", "w", "vdd", "vdd", "p"),
    "mp7": ("w", "w", "vdd", "vdd", "p"),
    "mn6": ("c6", "y", "vss", "vss", "n"),
    "mn6c": ("f", "y", "c6", "vss", "n"),
    "mp8": ("f", "f", "vdd", "vdd", "p"),
}
DAMPING = {"cgi": ("g", "in"), "cyi": ("y", "in"), "cgg": ("g", "vss")}

# y to out in scheme b: the drawn pair couples x1 to y and x2 to g through
# its finger metal, and without this the extracted block peaks 4.7 dB at
# ff, 125 C, 1.98 V
FEEDBACK = {"cyo": ("y", "out")}

# bias, push and compensation of each scheme of the bias study: MOS devices
# as drain gate source bulk and type, capacitors as top and bottom plate
SCHEMES = {
    "a": {
        "pair_y": "yt",
        "resistor": ("yt", "y"),
        "mos": {"mp3": ("out", "yt", "vdd", "vdd", "p")},
        "caps": {"cm": ("yt", "out")},
    },
    "b": {
        "pair_y": "y",
        "resistor": ("r", "vss"),
        "mos": {
            **PUSH,
            "mp9": ("w", "f", "vdd", "vdd", "p"),
            "mn10": ("w", "nb", "vss", "vss", "n"),
            "mn12": ("g", "nb", "vss", "vss", "n"),
            **REFERENCE,
            **GATED_STARTUP,
        },
        "caps": {**DAMPING, **FEEDBACK, **REFERENCE_CAPS},
    },
    "c": {
        "pair_y": "y",
        "resistor": ("r", "vss"),
        "mos": {
            **PUSH,
            "mp9": ("dt", "f", "vdd", "vdd", "p"),
            "mn11": ("dt", "dt", "vss", "vss", "n"),
            "mn7": ("w", "t", "dt", "vss", "n"),
            "mnt1": ("t1", "t1", "vss", "vss", "n"),
            "mnt2": ("t", "t", "t1", "vss", "n"),
            "mpt": ("t", "e", "vdd", "vdd", "p"),
            "mn12": ("g", "nb", "vss", "vss", "n"),
            **REFERENCE,
            **GATED_STARTUP,
        },
        "caps": {**DAMPING, **REFERENCE_CAPS},
    },
    "d": {
        "pair_y": "y",
        "resistor": ("r", "vss"),
        "mos": {
            **PUSH,
            "mp9": ("w", "f", "vdd", "vdd", "p"),
            # MN10C holds the drains of MN10 a little below r, so the
            # supply, which moves w, no longer reaches Ib through them
            "mn10": ("w10", "nb", "vss", "vss", "n"),
            "mn10c": ("w", "r", "w10", "vss", "n"),
            "mn12": ("g", "nb", "vss", "vss", "n"),
            **REFERENCE,
            **SINK_STARTUP,
        },
        "caps": {**DAMPING, **FEEDBACK, **REFERENCE_CAPS},
    },
}


# the neighbours of the comparison, one cell each: MOS devices, capacitors,
# and the reference current between two nodes, the one ideal element
NEIGHBOURS = {
    "class_a": {
        "cell": "bdfvf_class_a",
        "mos": {
            **{name: (*nodes, "p") for name, nodes in PAIR.items()},
            "mn4": ("a", "nb", "vss", "vss", "n"),
            "mn4c": ("y", "nb", "a", "vss", "n"),
            "mn5": ("b", "nb", "vss", "vss", "n"),
            "mn5c": ("g", "nb", "b", "vss", "n"),
            "mnb": ("nbs", "nb", "vss", "vss", "n"),
            "mnbc": ("nb", "nb", "nbs", "vss", "n"),
            "mp3": ("out", "y", "vdd", "vdd", "p"),
        },
        "caps": {"cc": ("y", "out")},
        "reference": ("vdd", "nb"),
    },
    "sf": {
        "cell": "sf_plain",
        "mos": {
            "mpf": ("vss", "in", "out", "out", "p"),
            "mpc": ("out", "pb", "vdd", "vdd", "p"),
            "mpd": ("pb", "pb", "vdd", "vdd", "p"),
        },
        "caps": {},
        "reference": ("pb", "vss"),
    },
}


# the DTMOS follower: the plain one with the bulk of its follower on its gate
NEIGHBOURS["dtmos"] = {
    **NEIGHBOURS["sf"],
    "cell": "sf_dtmos",
    "mos": {**NEIGHBOURS["sf"]["mos"], "mpf": ("vss", "in", "out", "in", "p")},
}


class NetlistError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def instance(name, nodes, model, **params):
    if "m" in params or "mult" in params:
        raise NetlistError(f"{name}: a multiplier is not written; repeat the instance")
    values = " ".join(f"{key}={number(value)}" for key, value in params.items())
    return f"X{name} {' '.join(nodes)} {model} {values}"


def series_chain(name, fingers, drain, source):
    """Nodes of fingers in series from source to drain, inner ones named after the device."""
    return [source, *(f"{name}_{index}" for index in range(1, fingers)), drain]


def series_lines(device, nodes, model):
    # the fingers of a chain in series from source to drain, one instance each
    drain, gate, source, bulk = nodes
    chain = series_chain(device.name, device.fingers, drain, source)
    return [
        instance(f"{device.name.upper()}_{index}", (chain[index + 1], gate, chain[index], bulk), model, w=device.w, l=device.l)
        for index in range(device.fingers)
    ]


def device_lines(device, nodes, kind, drawn=False):
    model = PFET if kind.startswith("p") else NFET
    if kind.endswith("-series"):
        return series_lines(device, nodes, model)
    return mos_lines(device, nodes, model, drawn)


def resistor_chain(top, bottom, segments, cell, params=""):
    ends = [top, *(f"{top}_{index}" for index in range(1, segments)), bottom]
    return [f"xiref{index} {ends[index]} {ends[index + 1]} vss {cell}{params}" for index in range(segments)]


def junctions(w):
    """Source and drain diffusion of a finger, as the tables and the kit's xschem symbols draw it."""
    area, perimeter = w * DIFFUSION, 2 * (w + DIFFUSION)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def mos_lines(device, nodes, model, drawn=False):
    # one instance per finger, as the layout draws and extracts them
    geometry = junctions(device.w) if drawn else {}
    return [
        instance(f"{device.name.upper()}_{index}", nodes, model, w=device.w, l=device.l, **geometry)
        for index in range(device.fingers)
    ]


def xhigh_line(name, nodes, w, l):
    for width, suffix in XHIGH_FIXED.items():
        if abs(w - width) < 0.01 - 1e-9:
            return instance(name, nodes, f"{XHIGH}_{suffix}", l=l)
    return instance(name, nodes, XHIGH, w=w, l=l)


def subckt(cell, lines, source):
    head = f"* generated by blubuffersizer.netlist from {source}; do not edit"
    ports = PORTS.get(cell, TOP_PORTS)
    return "\n".join([head, f".subckt {cell} {ports}", *lines, f".ends {cell}", ""])


def top_lines(sizing):
    scheme = SCHEMES.get(sizing["scheme"])
    if scheme is None:
        raise NetlistError(f"unknown bias scheme {sizing['scheme']}; the tool knows {', '.join(SCHEMES)}")
    devices = sizing["devices"]
    lines = [
        f"xpair in out g {scheme['pair_y']} vss bdfvf_pair",
        "xmirror y g vss bdfvf_mirror",
        "xload out vss bdfvf_load",
    ]

    # iref bodies in series
    top, bottom = scheme["resistor"]
    lines += resistor_chain(top, bottom, sizing["iref"].get("segments", 1), "iref_resistor")
    for name, (*nodes, kind) in scheme["mos"].items():
        if name not in devices:
            raise NetlistError(f"scheme {sizing['scheme']} needs device {name}, which the sizing lacks")
        lines += device_lines(devices[name], nodes, kind)
    for name, nodes in scheme["caps"].items():
        if name not in sizing["caps"]:
            raise NetlistError(f"scheme {sizing['scheme']} needs capacitor {name}, which the sizing lacks")
        cap = sizing["caps"][name]
        lines += [
            instance(f"{name.upper()}_{index}", nodes, MIM, w=cap["w"], l=cap["l"])
            for index in range(cap["units"])
        ]
    return lines


def part(sizing, group, name, cell):
    parts = sizing[group]
    if name not in parts:
        noun = "device" if group == "devices" else "capacitor"
        raise NetlistError(f"cell {cell} needs {noun} {name}, which the sizing lacks")
    return parts[name]


def neighbour_lines(sizing):
    circuit = NEIGHBOURS[sizing["scheme"]]
    cell = circuit["cell"]
    lines = []
    # the neighbours have no layout, so their junctions are drawn in the netlist: the
    # kit's models pass an unphysical forward junction current without them
    for name, (*nodes, kind) in circuit["mos"].items():
        lines += device_lines(part(sizing, "devices", name, cell), nodes, kind, drawn=True)
    for name, nodes in circuit["caps"].items():
        cap = part(sizing, "caps", name, cell)
        lines += [instance(f"{name.upper()}_{index}", nodes, MIM, w=cap["w"], l=cap["l"]) for index in range(cap["units"])]
    reference = sizing.get("reference")
    if not reference:
        raise NetlistError(f"cell {cell} needs a [reference] current, which the sizing lacks")
    top, bottom = circuit["reference"]
    return lines + [
        "* the ideal reference current",
        f"iref {top} {bottom} dc {number(reference['ua'] * 1e-6)}",
        "xload out vss bdfvf_load",
    ]


def cell_lines(cell, sizing):
    if sizing.get("scheme") in NEIGHBOURS:
        if cell != NEIGHBOURS[sizing["scheme"]]["cell"]:
            raise NetlistError(f"a sizing of neighbour {sizing['scheme']} has no cell {cell}")
        return neighbour_lines(sizing)
    if cell == TOP:
        return top_lines(sizing)
    if cell == "bdfvf_pair":
        return [line for name, nodes in PAIR.items() for line in mos_lines(part(sizing, "devices", name, cell), nodes, PFET)]
    if cell == "bdfvf_mirror":
        return [line for name, nodes in MIRROR.items() for line in mos_lines(part(sizing, "devices", name, cell), nodes, NFET)]
    if cell == "bdfvf_load":
        unit = sizing["load"]
        return [
            instance(f"C{index}", ("out", "vss"), MIM, w=unit["w"], l=unit["l"])
            for index in range(unit["units"])
        ]
    if cell == "iref_resistor":
        body = sizing["iref"]
        return [xhigh_line("R0", ("top", "bot", "vss"), body["w"], body["l"])]
    raise NetlistError(f"unknown cell {cell}")


def cells_of(sizing):
    if sizing.get("scheme") in NEIGHBOURS:
        return [NEIGHBOURS[sizing["scheme"]]["cell"]]
    return [*PORTS, TOP] if sizing.get("scheme") else list(PORTS)


def texts(sizing, source):
    """Every cell of the sizing, built in full before any file is written."""
    return {cell: subckt(cell, cell_lines(cell, sizing), source) for cell in cells_of(sizing)}


def write_all(path=design.DEFAULT, folder=ROOT / "cells", load=design.load, texts_of=None):
    """Every cell of the sizing into folder, once all of them are written out in full."""
    sizing = load(path)
    source = Path(path).resolve()
    try:
        source = source.relative_to(ROOT)
    except ValueError:
        pass
    cells = (texts_of or texts)(sizing, source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in cells.items():
        target = folder / f"{cell}.spice"
        target.write_text(text)
        written.append(target)
    return written
