import math
import re
from pathlib import Path

from . import ROOT, archive, bdfvf, design, netlist, spice, substrate, tables
from .bdfvf import SizingError, gate_voltage, mos

TARGETS = ROOT / "designs" / "targets" / "neighbours.toml"
SCHEMES = design.NEIGHBOURS
OUTPUTS = {scheme: ROOT / "designs" / "neighbours" / f"{scheme}.toml" for scheme in SCHEMES}
CELLS = {scheme: netlist.NEIGHBOURS[scheme]["cell"] for scheme in SCHEMES}

VDD = 1.8
CORNERS = tables.CORNERS
TEMPS = tables.TEMPS

FIELDS = {
    "iq_ua": "positive",
    "headroom_v": "volt",
    "span_v": "volt",
    "class_a_y_v": "volt",
    "class_a_miller_pf": "positive",
    "class_a_vin_v": "volt",
    "follower_w": "positive",
    "follower_l": "positive",
    "follower_fingers": "count",
    "source_l": "positive",
    "source_fingers": "count",
}

# how far an ngspice operating point may lie from the target current
TOLERANCE = 0.05


def load_targets(path=TARGETS):
    path = Path(path)
    data = design.read_toml(path, SizingError)
    unknown = sorted(set(data) - set(FIELDS))
    if unknown:
        raise SizingError(f"{path}: unknown targets {', '.join(unknown)}")
    found = {}
    for key, kind in FIELDS.items():
        if key not in data:
            raise SizingError(f"{path}: {key} is missing")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: {key} = {value!r} is not a number")
        high = {"volt": VDD, "positive": math.inf, "count": 64}[kind]
        if not 0 < value <= high or (kind == "count" and value != int(value)):
            raise SizingError(f"{path}: {key} = {value} is outside its range (0 to {high:g})")
        found[key] = int(value) if kind == "count" else float(value)
    return found


def loaded_tables(kind, folder):
    return {(corner, temp): tables.load(kind, corner, temp, folder) for corner in CORNERS for temp in TEMPS}


def follower_vsg(table, device, current, vin, dtmos):
    """VSG of the follower at its current, with its bulk on its gate (dtmos) or on its source."""
    if not dtmos:
        vsg = gate_voltage(table, device, current, vds=vin + 0.5)
        return gate_voltage(table, device, current, vds=vin + vsg)

    # the bulk sits on the gate, so VBS = VGS = -VSG
    return table.dtmos_vsg(device["l"], device["w"], current, vin=vin, fingers=device["fingers"])


def input_current(table, collector, device, current, vin):
    """Junction current of the forward source-to-well diode and pnp current into the substrate, A.

    The two come from separate kit models (the MOS junction and the vertical pnp), so
    they are given side by side and not added. The source of each finger is the
    diffusion that the tables draw.
    """
    vsg = table.dtmos_vsg(device["l"], device["w"], current, vin=vin, fingers=device["fingers"])
    junction = table.at(device["l"], device["w"], -vsg, -(vin + vsg), -vsg, device["fingers"])["ib"]
    area, perimeter = substrate.emitter(device["w"], tables.DIFFUSION)
    return abs(junction), collector.at(area * device["fingers"], perimeter * device["fingers"], vsg)


def source_current(table, device, vsg, vsd):
    return table.at(device["l"], device["w"], -vsg, -max(vsd, float(tables.VDS[0])), 0.0, device["fingers"])["id"]


def size_follower(scheme, targets, table_folder):
    pfets = loaded_tables("pfet", table_folder)
    nominal = pfets[(bdfvf.CORNER, bdfvf.TEMP)]
    follower = mos(targets["follower_w"], targets["follower_l"], targets["follower_fingers"])
    diode = mos(targets["follower_w"], targets["source_l"], 1)
    source = mos(targets["follower_w"], targets["source_l"], targets["source_fingers"])
    dtmos = scheme == "dtmos"
    iq = targets["iq_ua"] * 1e-6

    # the reference current that makes diode and source draw the target, at the middle of the range
    def split(reference, vin):
        vsg_d = gate_voltage(nominal, diode, reference)
        branch = reference * source["fingers"]
        for _ in range(20):
            out = vin + follower_vsg(nominal, follower, branch, vin, dtmos)
            branch = source_current(nominal, source, vsg_d, VDD - out)
        return branch, out

    # the highest input whose output keeps the headroom at every corner and temperature, with
    # VSG taken at that input, because its drain voltage moves VSG by tens of millivolts
    share = iq / (1 + source["fingers"])
    high = 0.5
    for _ in range(10):
        vsg_worst, where = -math.inf, ""
        for (corner, temp), table in pfets.items():
            vsg = follower_vsg(table, follower, share * source["fingers"], high, dtmos)
            if vsg > vsg_worst:
                vsg_worst, where = vsg, f"{corner} {temp:g}"
        settled = high
        high = math.floor((VDD - targets["headroom_v"] - vsg_worst) * 100 + 1e-9) / 100
        if abs(high - settled) < 1e-9:
            break
    else:
        raise SizingError(f"the highest input of the {scheme} follower does not settle")
    low = round(high - targets["span_v"], 3)
    if low <= 0:
        raise SizingError(
            f"the follower's VSG of {vsg_worst:.3f} V at {where} leaves no input span of {targets['span_v']:g} V"
        )
    middle = round((low + high) / 2, 3)

    reference = share
    for _ in range(40):
        branch, out = split(reference, middle)
        total = reference + branch
        if abs(total - iq) < 1e-4 * iq:
            break
        reference *= iq / total
    else:
        raise SizingError(f"no reference current draws {iq * 1e6:.4g} uA in the {scheme} follower")

    notes = {
        "iq_predicted_ua": total * 1e6,
        "follower_ua": branch * 1e6,
        "out_middle_v": out,
        "vsg_worst_v": vsg_worst,
    }
    where = {"vsg_worst_v": where}

    # what the forward-biased well draws from the input, at the middle input and at worst
    if dtmos:
        junction, into = input_current(nominal, substrate.load(table_folder, bdfvf.CORNER, bdfvf.TEMP), follower, branch, middle)
        notes.update(junction_middle_na=junction * 1e9, substrate_middle_na=into * 1e9)
        worst = (-math.inf, "")
        for (corner, temp), table in pfets.items():
            collector = substrate.load(table_folder, corner, temp)
            for vin in (low, middle, high):
                figures = input_current(table, collector, follower, branch, vin)
                if figures[0] > worst[0]:
                    worst = (figures[0], f"{corner} {temp:g} {vin:g}", figures[1])
        notes.update(junction_worst_na=worst[0] * 1e9, substrate_at_worst_na=worst[2] * 1e9)
        where["junction_worst_na"] = worst[1]

    return {
        "scheme": scheme,
        "devices": {"mpf": follower, "mpc": source, "mpd": diode},
        "caps": {},
        "reference_ua": reference * 1e6,
        "inputs": [low, middle, high],
        "notes": notes,
        "where": where,
    }


def size_class_a(targets, table_folder, core):
    held = design.load(core)["devices"]
    missing = [name for name in bdfvf.CORE_DEVICES if name not in held]
    if missing:
        raise SizingError(f"{core}: the core lacks {', '.join(missing)}")
    devices = {name: mos(held[name].w, held[name].l, held[name].fingers) for name in bdfvf.CORE_DEVICES}
    nominal = tables.load("pfet", bdfvf.CORNER, bdfvf.TEMP, table_folder)
    reference = targets["iq_ua"] * 1e-6 / 3
    devices["mnb"] = dict(devices["mn4"])
    devices["mnbc"] = dict(devices["mn4c"])

    # MP3 carries both branches at rest and sets y there; the length whose VSG lands nearest
    vin = targets["class_a_vin_v"]
    wanted = VDD - targets["class_a_y_v"]
    best = None
    for length in tables.LENGTHS:
        candidate = mos(tables.W_BAND[0], length, 1)
        try:
            vsg = gate_voltage(nominal, candidate, 2 * reference, vds=VDD - vin)
        except SizingError:
            continue
        if best is None or abs(vsg - wanted) < abs(best[1] - wanted):
            best = (candidate, vsg)
    if best is None:
        raise SizingError("no MP3 of the tables' lengths carries both branches")
    devices["mp3"], vsg3 = best
    side = math.sqrt(targets["class_a_miller_pf"] * 1e-12 / 2 / bdfvf.CAP_PER_UM2)
    return {
        "scheme": "class_a",
        "devices": devices,
        "caps": {"cc": {"w": round(side, 2), "l": round(side, 2), "units": 2}},
        "reference_ua": reference * 1e6,
        "inputs": [1.1, 1.3, 1.5],
        "notes": {"iq_predicted_ua": 3 * reference * 1e6, "vsg3_v": vsg3, "y_v": VDD - vsg3},
        "where": {},
    }


def size(scheme, table_folder=tables.FOLDER, core=design.CORE, targets=TARGETS):
    if scheme not in SCHEMES:
        raise SizingError(f"unknown neighbour {scheme}; the tool sizes {', '.join(SCHEMES)}")
    found = load_targets(targets)
    if scheme == "class_a":
        sizing = size_class_a(found, table_folder, core)
    else:
        sizing = size_follower(scheme, found, table_folder)
    sizing["target_ua"] = found["iq_ua"]
    load = design.load(core)["load"]
    sizing["load"] = dict(load)
    return sizing


def text(sizing, source):
    lines = bdfvf.part_lines({**sizing, "source": source}, "neighbours")
    inputs = ", ".join(f"{value:g}" for value in sizing["inputs"])
    lines += ["[reference]", f"ua = {sizing['reference_ua']:.4f}", f"inputs = [{inputs}]", ""]
    lines.append("[notes]")
    lines.append(f"target_ua = {sizing['target_ua']:g}")
    for key, value in sizing["notes"].items():
        lines.append(f"{key} = {value:.4f}")
    for key, value in sizing["where"].items():
        lines.append(f'{key}_at = "{value}"')
    return "\n".join(lines) + "\n"


def summary(sizing):
    notes = ", ".join(f"{key} {value:.4g}" for key, value in sizing["notes"].items())
    inputs = ", ".join(f"{value:g}" for value in sizing["inputs"])
    return f"neighbour {sizing['scheme']}: reference {sizing['reference_ua']:.4g} uA, inputs {inputs} V; {notes}"


# operating point of a sized neighbour


def operating_current(path, vin, folder, cells_folder=ROOT / "cells", kit=None, log=print):
    """Supply current in A of the neighbour of a sizing file at tt, 27 C, 1.8 V and the given input."""
    sizing = design.load(path)
    scheme = sizing["scheme"]
    if scheme not in SCHEMES:
        raise SizingError(f"{path}: scheme {scheme} is not a neighbour")
    load = Path(cells_folder) / "bdfvf_load.spice"
    if not load.is_file():
        raise SizingError(f"{load} is missing; write the block's cells first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / f"{CELLS[scheme]}.spice"
    cell.write_text(netlist.texts(sizing, path)[CELLS[scheme]])
    progress = archive.Progress(1, log)
    lines = [
        f"operating point of {CELLS[scheme]}",
        *spice.corner_lines(bdfvf.CORNER, kit=kit),
        f".temp {bdfvf.TEMP}",
        f'.include "{load}"',
        f'.include "{cell}"',
        f"vdd vdd 0 {VDD}",
        "vss vss 0 0",
        f"vin in 0 {vin}",
        f"xdut in out vdd vss {CELLS[scheme]}",
        ".control",
        "set num_threads=1",
        "op",
        "print -i(vdd)",
        ".endc",
        ".end",
        "",
    ]
    text = spice.run("\n".join(lines), folder, "op")
    match = re.search(r"^-i\(vdd\)\s*=\s*(\S+)", text, re.M)
    if not match:
        raise SizingError(f"{folder}: the operating point printed no supply current")
    progress(f"op_{scheme}")
    return float(match.group(1))


def check_current(measured, target, tolerance=TOLERANCE):
    """The relative miss of a supply current against its target, or an error past the tolerance."""
    if not (math.isfinite(measured) and measured > 0):
        raise SizingError(f"supply current {measured} A is not a positive number")
    miss = measured / target - 1
    if abs(miss) > tolerance:
        raise SizingError(
            f"supply current {measured * 1e6:.4g} uA misses the target {target * 1e6:.4g} uA by {miss:+.1%}"
            f" (at most {tolerance:.0%})"
        )
    return miss


# benches of the comparison, one deck of each kind for each neighbour; the block's
# own dc, psrr and ac benches give its figures at 1.8 V

BENCH_FOLDER = ROOT / "benches" / "neighbours"
KINDS = ("dc", "psrr", "ac")

ANALYSES = {
    "dc": [
        "op",
        "let offset_mv = (v(out) - v(in)) * 1e3",
        "let iq_ua = -i(vdd) * 1e6",
        "let iin_pa = abs(i(vin)) * 1e12",
        "print offset_mv iq_ua iin_pa",
    ],
    "psrr": ["ac dec 20 1 100k", "let rejection = -db(v(out))", "let psrr_db = vecmin(rejection)", "print psrr_db"],
    "ac": [
        "ac dec 30 10 1g",
        "let gain = db(v(out))",
        "let drop = gain - gain[0] + 3",
        "meas ac bw when drop=0 fall=1",
        "let bw_mhz = bw / 1e6",
        "print bw_mhz",
    ],
}
SOURCES = {
    "dc": ("vdd vdd 0 {vdd}", "vin in 0 {vin}"),
    "psrr": ("vdd vdd 0 dc {vdd} ac 1", "vin in 0 {vin}"),
    "ac": ("vdd vdd 0 {vdd}", "vin in 0 dc {vin} ac 1"),
}
WORDS = {"dc": "offset, supply and input current", "psrr": "supply ripple to the output", "ac": "input to output"}


def bench_text(scheme, kind):
    cell = CELLS[scheme]
    supply, source = SOURCES[kind]
    lines = [
        f"{kind} bench of {cell} beside its neighbours: {WORDS[kind]}, generated by"
        " python -m blubuffersizer benches; do not edit",
        supply,
        "vss vss 0 0",
        ".param vin=1.3",
        source,
        f"xdut in out vdd vss {cell}",
        "",
    ]
    lines += ["* gmin would pass more than the junctions leak", ".option gmin=1e-15", ""]
    lines += [".control", "set num_threads=1", *ANALYSES[kind], ".endc", ".end", ""]
    return "\n".join(lines)


def bench_path(scheme, kind, folder=BENCH_FOLDER):
    return Path(folder) / f"{kind}_{CELLS[scheme]}.sp"


def write_benches(folder=BENCH_FOLDER):
    texts = {bench_path(name, kind, folder): bench_text(name, kind) for name in SCHEMES for kind in KINDS}
    Path(folder).mkdir(parents=True, exist_ok=True)
    for path, content in texts.items():
        path.write_text(content)
    return list(texts)
