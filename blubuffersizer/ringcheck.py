"""Substrate guard-ring check of a laid-out block against its netlist.

The top cell is read flat. A closed p-tap ring is a loop in which tap, psdm,
li1 and met1 overlap all the way round, with licon1 and mcon cuts on it. The
block passes when a single such ring, on the net labelled vss in the top cell,
holds every NMOS device and every n-well inside its loop, and when the counts
below equal those of the netlist. Rings of subcells inside that ring are
allowed but never stand in for it.

An NMOS device is one gate finger, poly over diff under nsdm and outside
nwell. Fingers whose gate, source and drain are all one net are dummies and
are left out of the count, as LVS drops them, but they must still lie inside
the ring. An n-well is one connected nwell shape. On the netlist side every
sky130_fd_pr__nfet_* instance counts m times nf devices, and the n-wells are
the distinct bulk nets of the sky130_fd_pr__pfet_* instances after the block
is flattened from its top subcircuit.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .layout.layers import LAYERS

PRIMITIVE = "sky130_fd_pr__"
NMOS = PRIMITIVE + "nfet_"
PMOS = PRIMITIVE + "pfet_"
SUPPLY = "vss"

METALS = ("li1", "met1", "met2", "met3", "met4")
TEXT_PURPOSES = (5, 16, 20)

CONNECTIONS = (
    ("source_drain", "licon1"), ("other_diff", "licon1"), ("tap", "licon1"), ("poly", "licon1"),
    ("gates", "poly"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
    ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3_met3"), ("via3_met3", "met4"),
    ("capm", "via3_capm"), ("via3_capm", "met4"),
)


class RingCheckError(ValueError):
    pass


@dataclass
class Ring:
    box: tuple
    area: float
    nets: list
    licon: int
    mcon: int
    devices_outside: int = 0
    wells_outside: int = 0

    @property
    def on_supply(self):
        return SUPPLY in self.nets

    @property
    def contacted(self):
        return self.licon > 0 and self.mcon > 0

    @property
    def encloses_all(self):
        return self.devices_outside == 0 and self.wells_outside == 0


@dataclass
class Layout:
    top: str
    rings: list
    devices: int
    dummies: int
    wells: int


@dataclass
class Netlist:
    top: str
    devices: int
    shorted: int
    wells: list


@dataclass
class Result:
    gds: Path
    netlist_path: Path
    layout: Layout
    netlist: Netlist
    chosen: Ring = None
    failures: list = field(default_factory=list)


# netlist

def logical_lines(path):
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError as error:
        raise RingCheckError(f"{path}: not a text netlist ({error})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RingCheckError(f"{path}:{number}: continuation line without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_definitions(path, definitions, seen=None):
    """Subcircuits of one file and its includes, in order, into definitions."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        raise RingCheckError(f"{path} includes itself")
    seen.add(path)
    if not path.is_file():
        raise RingCheckError(f"netlist {path} is missing")

    order = []
    current = None
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        where = f"{path.name}:{number}"
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise RingCheckError(f"{where}: cannot read include line {line!r}")
            target = path.parent / words[1].strip("\"'")
            order.extend(read_definitions(target, definitions, seen))
        elif keyword == ".subckt":
            if current is not None:
                raise RingCheckError(f"{where}: .subckt inside subcircuit {current['name']}")
            if len(words) < 2:
                raise RingCheckError(f"{where}: .subckt without a name")
            ports = [word.lower() for word in words[2:]]
            if any("=" in port for port in ports):
                raise RingCheckError(f"{where}: subcircuit parameters are not read here")
            current = {"name": words[1].lower(), "ports": ports, "instances": [], "where": where}
        elif keyword == ".ends":
            if current is None:
                raise RingCheckError(f"{where}: .ends outside a subcircuit")
            if current["name"] in definitions:
                raise RingCheckError(f"{where}: subcircuit {current['name']} is defined twice")
            definitions[current["name"]] = current
            order.append(current["name"])
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("x"):
            if current is None:
                raise RingCheckError(f"{where}: instance {words[0]} outside a subcircuit")
            current["instances"].append(instance_of(words, where))
        else:
            raise RingCheckError(f"{where}: cannot read line {line!r}")
    if current is not None:
        raise RingCheckError(f"{path.name}: subcircuit {current['name']} has no .ends")
    return order


def instance_of(words, where):
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if len(nodes) < 2:
        raise RingCheckError(f"{where}: instance {words[0]} names no subcircuit")
    return {"name": words[0].lower(), "nodes": nodes[:-1], "cell": nodes[-1], "parameters": parameters, "where": where}


def multiplier(instance):
    count = 1
    for key in ("m", "nf"):
        value = instance["parameters"].get(key, "1")
        try:
            number = float(value)
        except ValueError:
            raise RingCheckError(f"{instance['where']}: {key}={value} is not a number") from None
        if number != int(number) or number < 1:
            raise RingCheckError(f"{instance['where']}: {key}={value} is not a whole count")
        count *= int(number)
    return count


def read_netlist(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"netlist {path} is missing")
    definitions = {}
    order = read_definitions(path, definitions)
    if not order:
        raise RingCheckError(f"{path}: no .subckt")
    top = top_name.lower() if top_name and top_name.lower() in definitions else order[-1]

    # cells of the library sit beside the block netlist, one file each
    counts = {"devices": 0, "shorted": 0, "wells": set()}
    flatten(top, {}, "", (top,), definitions, path.parent, counts)
    return Netlist(top=top, devices=counts["devices"], shorted=counts["shorted"], wells=sorted(counts["wells"]))


def flatten(name, nets, prefix, stack, definitions, folder, counts):
    definition = lookup(name, definitions, folder)
    for instance in definition["instances"]:
        cell = instance["cell"]
        nodes = [nets.get(node, prefix + node) for node in instance["nodes"]]
        if cell.startswith(NMOS):
            if len(nodes) != 4:
                raise RingCheckError(f"{instance['where']}: {instance['name']} needs drain, gate, source and bulk")
            shorted = len(set(nodes[:3])) == 1
            counts["shorted" if shorted else "devices"] += multiplier(instance)
        elif cell.startswith(PMOS):
            if len(nodes) != 4:
                raise RingCheckError(f"{instance['where']}: {instance['name']} needs drain, gate, source and bulk")
            counts["wells"].add(nodes[3])
        elif cell.startswith(PRIMITIVE):
            continue
        elif cell in stack:
            raise RingCheckError(f"{instance['where']}: subcircuit {cell} instantiates itself")
        else:
            child = lookup(cell, definitions, folder)
            if len(nodes) != len(child["ports"]):
                raise RingCheckError(
                    f"{instance['where']}: {len(nodes)} nodes for subcircuit {cell} with {len(child['ports'])} ports"
                )
            inner = dict(zip(child["ports"], nodes))
            flatten(cell, inner, f"{prefix}{instance['name']}.", stack + (cell,), definitions, folder, counts)


def lookup(name, definitions, folder):
    if name not in definitions:
        source = folder / f"{name}.spice"
        if not source.is_file():
            raise RingCheckError(f"subcircuit {name} is neither in the netlist nor in {source}")
        read_definitions(source, definitions)
        if name not in definitions:
            raise RingCheckError(f"{source} does not define subcircuit {name}")
    return definitions[name]


# layout

def load_layout(path):
    try:
        import klayout.db as kdb
    except ImportError:
        raise RingCheckError("the klayout package is not installed in this environment") from None

    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"GDS {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"cannot read GDS {path}: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise RingCheckError(f"GDS {path} holds no cell")
    if len(tops) > 1:
        raise RingCheckError(f"GDS {path} has {len(tops)} top cells ({', '.join(cell.name for cell in tops)})")
    top = tops[0]
    if top.bbox().empty():
        raise RingCheckError(f"top cell {top.name} of {path} is empty")
    return kdb, layout, top


def extract(path):
    kdb, layout, top = load_layout(path)

    def flat(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index))

    shapes = {name: flat(name) for name in (
        "nwell", "diff", "tap", "psdm", "nsdm", "poly", "poly.res", "licon1", "li1", "mcon",
        "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm",
    )}

    # labels count only in the top cell
    texts = {}
    for name in METALS:
        number = LAYERS[name][0]
        found = kdb.Texts()
        for purpose in TEXT_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is not None:
                iterator = top.begin_shapes_rec(index)
                iterator.max_depth = 0
                found += kdb.Texts(iterator)
        texts[name] = found

    nactive = (shapes["diff"] & shapes["nsdm"]) - shapes["nwell"]
    gates = nactive & shapes["poly"]
    source_drain = nactive - gates
    other_diff = (shapes["diff"] - nactive) - shapes["poly"]
    ptap = shapes["tap"] & shapes["psdm"]
    # the poly.res body is left out so the two heads of a res_xhigh_po stay apart
    poly = shapes["poly"] - shapes["poly.res"]
    # via3 on capm lands on the MiM top plate, not on the met3 bottom plate
    via3_met3 = shapes["via3"] - shapes["capm"]
    via3_capm = shapes["via3"] & shapes["capm"]
    substrate = kdb.Region(top.bbox().enlarged(1000, 1000))

    l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
    layers = {
        "source_drain": source_drain, "gates": gates, "other_diff": other_diff, "tap": shapes["tap"],
        "poly": poly, "licon1": shapes["licon1"], "li1": shapes["li1"], "mcon": shapes["mcon"],
        "met1": shapes["met1"], "via": shapes["via"], "met2": shapes["met2"], "via2": shapes["via2"],
        "met3": shapes["met3"], "via3_met3": via3_met3, "via3_capm": via3_capm, "capm": shapes["capm"],
        "met4": shapes["met4"], "substrate": substrate,
    }
    for name, region in layers.items():
        l2n.register(region, name)
    for name, found in texts.items():
        l2n.register(found, f"{name}.text")

    try:
        l2n.extract_devices(
            kdb.DeviceExtractorMOS4Transistor("NMOS"),
            {"SD": source_drain, "G": gates, "P": poly, "W": substrate},
        )
        for region in layers.values():
            l2n.connect(region)
        for lower, upper in CONNECTIONS:
            l2n.connect(layers[lower], layers[upper])
        for name, found in texts.items():
            l2n.connect(layers[name], found)
        l2n.extract_netlist()
    except RuntimeError as error:
        raise RingCheckError(f"extraction of {top.name} in {path} failed: {error}") from None

    devices = dummies = 0
    circuit = l2n.netlist().circuit_by_name(top.name)
    for device in circuit.each_device() if circuit else ():
        nets = [device.net_for_terminal(terminal) for terminal in ("S", "G", "D")]
        if all(nets) and len({net.cluster_id for net in nets}) == 1:
            dummies += 1
        else:
            devices += 1

    islands = nactive.interacting(gates)
    wells = shapes["nwell"].merged()
    band = (ptap & shapes["li1"] & shapes["met1"]).merged()
    rings = []
    for polygon in band.each():
        if polygon.holes() == 0:
            continue
        belt = kdb.Region(polygon)
        licon = shapes["licon1"].inside(belt).count()
        mcon = shapes["mcon"].inside(belt).count()
        nets = net_names(l2n, layers["met1"], polygon, kdb)
        for hole in range(polygon.holes()):
            inner = kdb.Polygon(list(polygon.each_point_hole(hole)))
            loop = kdb.Region(inner)
            outside = islands.not_inside(loop)
            box = inner.bbox().to_dtype(layout.dbu)
            rings.append(Ring(
                box=(box.left, box.bottom, box.right, box.top),
                area=inner.area() * layout.dbu ** 2,
                nets=nets,
                licon=licon,
                mcon=mcon,
                devices_outside=gates.interacting(outside).count(),
                wells_outside=wells.not_inside(loop).count(),
            ))
    return Layout(top=top.name, rings=rings, devices=devices, dummies=dummies, wells=wells.count())


def net_names(l2n, metal, polygon, kdb):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    net = l2n.probe_net(metal, kdb.Point(round(x), round(y)))
    if net is None or not net.name:
        return []
    return [name.strip().lower() for name in net.name.split(",")]


# verdict

def run(gds, netlist_path):
    gds, netlist_path = Path(gds), Path(netlist_path)
    layout = extract(gds)
    netlist = read_netlist(netlist_path, layout.top)
    result = Result(gds=gds, netlist_path=netlist_path, layout=layout, netlist=netlist)

    rings = layout.rings
    enclosing = [ring for ring in rings if ring.encloses_all]
    supplied = [ring for ring in enclosing if ring.on_supply]
    good = [ring for ring in supplied if ring.contacted]
    if good:
        result.chosen = min(good, key=lambda ring: ring.area)

    failures = result.failures
    if not netlist.devices and not netlist.wells:
        failures.append(f"netlist subcircuit {netlist.top} holds no NMOS device and no PMOS, so nothing is guarded")
    if not rings:
        failures.append("no closed p-tap ring (tap, psdm, li1 and met1 closed all round)")
    elif not enclosing:
        closest = min(rings, key=lambda ring: (ring.devices_outside + ring.wells_outside, ring.area))
        failures.append(
            f"no closed p-tap ring encloses every NMOS device and n-well; the closest leaves "
            f"{count(closest.devices_outside, 'NMOS finger')} (dummies included) and "
            f"{count(closest.wells_outside, 'n-well')} outside"
        )
    elif not supplied:
        failures.append(f"the ring around every device is on {describe(enclosing[0].nets)}, not {SUPPLY}")
    elif not good:
        failures.append("the ring around every device has no licon1 or no mcon cuts")
    if layout.devices != netlist.devices:
        failures.append(f"{layout.devices} NMOS devices found, the netlist holds {netlist.devices}")
    if layout.wells != len(netlist.wells):
        failures.append(f"{layout.wells} n-wells found, the netlist holds {len(netlist.wells)}")
    return result


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def describe(nets):
    return "net " + ",".join(nets) if nets else "an unlabelled net"


def report(result):
    layout, netlist = result.layout, result.netlist
    on_supply = sum(ring.on_supply for ring in layout.rings)
    lines = [
        f"layout {result.gds}, top cell {layout.top}; netlist {result.netlist_path}, subcircuit {netlist.top}",
        f"closed p-tap rings: {len(layout.rings)} ({on_supply} on {SUPPLY})",
    ]
    ring = result.chosen
    if ring:
        x0, y0, x1, y1 = ring.box
        lines.append(
            f"chosen ring: inside ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um on {describe(ring.nets)}, "
            f"{ring.licon} licon1 and {ring.mcon} mcon cuts"
        )
    else:
        lines.append("chosen ring: none")
    shorted = f" ({netlist.shorted} shorted left out)" if netlist.shorted else ""
    lines.append(
        f"NMOS devices: {layout.devices} found ({layout.dummies} dummies left out), {netlist.devices} in netlist{shorted}"
    )
    wells = ", ".join(netlist.wells) or "none"
    lines.append(f"n-wells: {layout.wells} found, {len(netlist.wells)} in netlist (bulk nets {wells})")
    if result.failures:
        lines.append(f"RING FAIL: {result.failures[0]}")
    else:
        lines.append("RING PASS")
    return "\n".join(lines), not result.failures
