import math
from pathlib import Path

from . import ROOT, archive, design, spice, tables

CORE = design.CORE

# nominal point of every sizing
CORNER = "tt"
TEMP = 27
VDD = 1.8
VIN = 1.3

# 0.35 um res_xhigh_po bodies, probed at this length
PROBE_LENGTH = 20.0

# cap_mim_m3_1 per area at tt, F/um2
CAP_PER_UM2 = 2.0e-15


class SizingError(ValueError):
    pass


def resistance_per_um(corner=CORNER, temp=TEMP, folder=None, kit=None, log=print):
    """Resistance of 1 um of the 0.35 um wide res_xhigh_po body, ohm."""
    folder = Path(folder or ROOT / "build" / "sizing" / "resistor")
    progress = archive.Progress(1, log)
    deck = "\n".join(
        [
            "res_xhigh_po body at 1 V",
            f'.lib "{spice.kit_library(kit)}" {corner}',
            f".temp {temp}",
            "vtop top 0 1",
            f"xbody top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={PROBE_LENGTH:g}",
            ".control",
            "set num_threads=1",
            "op",
            "print -i(vtop)",
            ".endc",
            ".end",
            "",
        ]
    )
    text = spice.run(deck, folder, "resistor")
    for line in text.splitlines():
        if line.strip().startswith("-i(vtop)"):
            current = float(line.split("=")[1])
            if current <= 0:
                raise SizingError(f"res_xhigh_po probe gave {current} A")
            progress("resistor")
            return 1.0 / current / PROBE_LENGTH
    raise SizingError("res_xhigh_po probe printed no current")


def mos(w, l, fingers):
    if fingers < 1:
        raise SizingError(f"{fingers} fingers of {w}/{l}")
    return {"w": float(w), "l": float(l), "fingers": int(fingers)}


def gate_voltage(table, device, current, vds=None, vbs=0.0):
    """VGS (magnitude) at which the fingers of a device carry current, by bisection on the table."""
    low, high = 0.0, 1.8
    widest = high if vds is None else max(vds, float(tables.VDS[0]))
    if table.at(device["l"], device["w"], table.sign * high, table.sign * widest, vbs, device["fingers"])["id"] < current:
        shape = f"{device['fingers']} fingers of {device['w']:g}/{device['l']:g}"
        raise SizingError(f"{shape} cannot carry {current * 1e6:.4g} uA within 1.8 V of gate drive")
    for _ in range(60):
        middle = (low + high) / 2
        drain = vds if vds is not None else middle
        drain = max(drain, float(tables.VDS[0]))
        value = table.at(device["l"], device["w"], table.sign * middle, table.sign * drain, vbs, device["fingers"])["id"]
        low, high = (middle, high) if value < current else (low, middle)
    return (low + high) / 2


# the pair is drawn in fingers four times as wide as the core's, which keeps
# its width and quarters the instances that the extracted block must solve;
# the core stays in the band where the tables scale
PAIR = ("mp1", "mp1c", "mp2", "mp2c")
PAIR_FINGER = 40.0


def refold(device, width):
    total = device["w"] * device["fingers"]
    fingers = round(total / width)
    if fingers < 1 or abs(fingers * width - total) > 1e-6:
        raise SizingError(f"{total:g} um of gate does not fold into fingers of {width:g} um")
    return mos(width, device["l"], fingers)


# the core that every scheme sizes around
CORE_DEVICES = ("mp1", "mp1c", "mp2", "mp2c", "mn4", "mn4c", "mn5", "mn5c")


def core_devices(path=CORE):
    sizing = design.load(path)
    missing = [name for name in CORE_DEVICES if name not in sizing["devices"]]
    if missing:
        raise SizingError(f"{path}: the core lacks {', '.join(missing)}")
    devices = {name: mos(sizing["devices"][name].w, sizing["devices"][name].l, sizing["devices"][name].fingers) for name in CORE_DEVICES}
    for name in PAIR:
        devices[name] = refold(devices[name], PAIR_FINGER)
    return devices, sizing["load"]


def size_a(table_folder=tables.FOLDER, kit=None, core=CORE, i1=1.5e-6, miller=1.0e-12, log=print):
    """Fig. 4 of the paper: MP3 driven from y through a res_xhigh_po level shift."""
    devices, load = core_devices(core)
    nfet = tables.load("nfet", CORNER, TEMP, table_folder)
    pfet = tables.load("pfet", CORNER, TEMP, table_folder)

    # MP3 in the table's band, carrying both branches at rest
    devices["mp3"] = mos(7.0, 0.5, 2)
    vgs4 = gate_voltage(nfet, devices["mn4"], i1, vds=None)
    vsg3 = gate_voltage(pfet, devices["mp3"], 2 * i1, vds=VDD - VIN)
    drop = VDD - vgs4 - vsg3
    if drop <= 0:
        raise SizingError(f"no room for the level shift: VGS4 {vgs4:.3f} V and VSG3 {vsg3:.3f} V")
    length = drop / i1 / resistance_per_um(kit=kit, log=log)
    side = math.sqrt(miller / 2 / CAP_PER_UM2)
    return {
        "scheme": "a",
        "devices": devices,
        "caps": {"cm": {"w": round(side, 2), "l": round(side, 2), "units": 2}},
        "load": load,
        "iref": {"w": 0.35, "l": round(length, 2)},
        "notes": {"i1_ua": i1 * 1e6, "vgs4": vgs4, "vsg3": vsg3, "shift_v": drop},
    }


# reference of schemes b and c, as the bias study left it
REFERENCE = {
    "mpr1": (1.0, 4.0, 1),
    "mnr5": (0.5, 20.0, 3),
    "mpr2": (1.0, 4.0, 1),
    "mnr1": (0.5, 20.0, 1),
    "mpr3": (1.0, 4.0, 4),
    "mpr4": (1.0, 4.0, 1),
    "mnb": (2.0, 4.0, 1),
    "mps": (0.5, 20.0, 1),
}
IREF_LENGTH = 65.0
IREF_SEGMENTS = 4

# MN4 copy of the fold path: one finger of MN6 against one of MN4, MN6C at
# the current density of MN4C
COPY_WIDTH = 1.8

# damping of the replica loop (study, attempt b)
DAMPING = {
    "cgi": {"w": 14.0, "l": 14.0, "units": 5},
    "cyi": {"w": 15.6, "l": 15.6, "units": 1},
    "cgg": {"w": 10.0, "l": 10.0, "units": 1},
}

# y to out against the coupling in the drawn pair (scheme b, extracted block)
FEEDBACK = {"cyo": {"w": 14.0, "l": 14.0, "units": 1}}

# dominant pole of the reference loop at d
REFERENCE_CAPS = {"cd": {"w": 14.0, "l": 14.0, "units": 5}}


def reference_devices():
    return {name: mos(*size) for name, size in REFERENCE.items()}


def reference_lines(bodies, startup, sizes=None):
    """The reference cell with its iref bodies and a start-up, one instance per finger."""
    from . import netlist

    sizes = {**REFERENCE, **(sizes or {})}
    lines = netlist.resistor_chain("r", "vss", bodies, f"{netlist.XHIGH}_0p35", f" l={IREF_LENGTH:g}")
    for name, (*nodes, kind) in {**netlist.REFERENCE, **startup}.items():
        lines += netlist.device_lines(design.Device(name, *sizes[name]), nodes, kind)
    return lines


def unit_current(folder=None, kit=None, log=print):
    """Current of one MNB-sized sink under the reference of schemes b and c at the nominal point, A."""
    from . import netlist

    folder = Path(folder or ROOT / "build" / "sizing" / "reference")
    progress = archive.Progress(1, log)
    lines = [
        "reference of the bias schemes at the nominal point",
        f'.lib "{spice.kit_library(kit)}" {CORNER}',
        f".temp {TEMP}",
        f"vdd vdd 0 {VDD}",
        "vss vss 0 0",
        *reference_lines(IREF_SEGMENTS, netlist.GATED_STARTUP),
        ".nodeset v(r)=0.6",
    ]
    w, l, _ = REFERENCE["mnb"]
    lines += [
        "vsink sink 0 0.5",
        f"xsink sink nb vss vss {netlist.NFET} w={w:g} l={l:g}",
        ".control",
        "set num_threads=1",
        "op",
        "print -i(vsink)",
        ".endc",
        ".end",
        "",
    ]
    text = spice.run("\n".join(lines), folder, "reference")
    for line in text.splitlines():
        if line.strip().startswith("-i(vsink)"):
            current = float(line.split("=")[1])
            if current <= 0:
                raise SizingError(f"reference probe gave {current} A into the sink")
            progress("reference")
            return current
    raise SizingError("reference probe printed no sink current")


def push_ratio(corner, temp, current, table_folder=tables.FOLDER, length=0.5, width=10.0):
    """MP3 current at 0.12 V across it over its current in saturation, gate held by the MP7 diode.

    Taken from a 10 um finger of the pfet table at the same current per width, at the
    table length nearest below the drawn one."""
    pfet = tables.load("pfet", corner, temp, table_folder)
    unit = mos(width, length, 1)
    vsg = gate_voltage(pfet, unit, current)
    headroom = pfet.at(length, width, -vsg, -0.1, 0.0)["id"], pfet.at(length, width, -vsg, -0.15, 0.0)["id"]
    return (headroom[0] + 0.4 * (headroom[1] - headroom[0])) / current


def ib_range(ceiling, loop_gain, copy):
    """Ib in A, from the least whose push gain a still reaches the copy ratio to the ceiling itself (m = 1)."""
    return ceiling * copy / loop_gain, ceiling


def check_ib(ib, ceiling, loop_gain, copy):
    low, high = ib_range(ceiling, loop_gain, copy)
    if not (isinstance(ib, (int, float)) and not isinstance(ib, bool) and math.isfinite(ib) and low <= ib <= high):
        shown = f"{ib * 1e6:g} uA" if isinstance(ib, (int, float)) else repr(ib)
        raise SizingError(
            f"Ib of {shown} is outside {low * 1e6:.4g} uA to {high * 1e6:.4g} uA,"
            f" the range in which a push ceiling of {ceiling * 1e6:g} uA at a loop gain a m of {loop_gain:g} can be sized"
        )


def size_b(
    table_folder=tables.FOLDER, kit=None, core=CORE, ib=1.6e-6, ceiling=18e-6, loop_gain=7.2, floor=0.25, log=print
):
    """Push MP3 = m fingers of the diode MP7, fed Ib less a copy a of the MN4 current; MN12 sinks floor units from g."""
    devices, load = core_devices(core)
    copy = COPY_WIDTH / devices["mn4"]["w"]
    check_ib(ib, ceiling, loop_gain, copy)
    unit = mos(2.0, 0.6, 1)
    m = math.ceil(ceiling / ib - 1e-9)
    a = loop_gain / m
    fold = round(a / copy)
    sink = unit_current(kit=kit, log=log)
    sinks = round(ib / sink)
    i1 = m * sinks * sink / (2 + m * copy * fold)

    devices["mp3"] = mos(unit["w"], unit["l"], m)
    devices["mp7"] = dict(unit)
    devices["mn6"] = mos(COPY_WIDTH, devices["mn4"]["l"], 1)
    devices["mn6c"] = mos(COPY_WIDTH, devices["mn4c"]["l"], devices["mn4c"]["fingers"])
    devices["mp8"] = mos(1.0, 0.5, 1)
    devices["mp9"] = mos(1.0, 0.5, fold)
    w, l, _ = REFERENCE["mnb"]
    devices["mn10"] = mos(w, l, sinks)
    devices["mn12"] = mos(w, l / floor, 1)
    devices.update(reference_devices())
    ratios = {
        f"push_{corner}_{temp:g}": push_ratio(corner, temp, ib / unit["w"] * 10.0, table_folder)
        for corner, temp in (("ss", -40), ("ff", -40), ("ss", 125))
    }
    return {
        "scheme": "b",
        "devices": devices,
        "caps": {name: dict(cap) for name, cap in {**DAMPING, **FEEDBACK, **REFERENCE_CAPS}.items()},
        "load": load,
        "iref": {"w": 0.35, "l": IREF_LENGTH, "segments": IREF_SEGMENTS},
        "notes": {
            "ib_ua": sinks * sink * 1e6,
            "sink_ua": sink * 1e6,
            "m": m,
            "a": copy * fold,
            "i1_ua": i1 * 1e6,
            "ceiling_ua": m * sinks * sink * 1e6,
            **ratios,
        },
    }


def size_c(table_folder=tables.FOLDER, kit=None, core=CORE, k=20, m=20, fold=10, log=print):
    """Translinear loop: VGS of MN11 at I1/k + I7 and of MN7 at I7 against two reference diodes.

    Nothing is simulated, so log is not called.
    """
    devices, load = core_devices(core)
    devices["mp3"] = mos(2.0, 0.3, m)
    devices["mp7"] = mos(1.0, 0.3, 1)
    devices["mn6"] = mos(round(devices["mn4"]["w"] / k, 2), devices["mn4"]["l"], 1)
    devices["mn6c"] = mos(round(devices["mn4"]["w"] / k, 2), devices["mn4c"]["l"], devices["mn4c"]["fingers"])
    devices["mp8"] = mos(1.0, 0.5, 1)
    devices["mp9"] = mos(1.0, 0.5, fold)
    devices["mn11"] = mos(4.0, 1.0, 1)
    devices["mn7"] = mos(4.0, 1.0, 1)
    devices["mnt1"] = mos(2.0, 1.0, 1)
    devices["mnt2"] = mos(2.0, 1.0, 1)
    devices["mpt"] = mos(1.0, 2.0, 1)
    w, l, _ = REFERENCE["mnb"]
    devices["mn12"] = mos(w, l, 1)
    devices.update(reference_devices())
    return {
        "scheme": "c",
        "devices": devices,
        "caps": {
            "cgi": {"w": 14.0, "l": 14.0, "units": 10},
            "cyi": {"w": 2.0, "l": 2.0, "units": 1},
            "cgg": {"w": 2.0, "l": 2.0, "units": 1},
            **{name: dict(cap) for name, cap in REFERENCE_CAPS.items()},
        },
        "load": load,
        "iref": {"w": 0.35, "l": IREF_LENGTH, "segments": IREF_SEGMENTS},
        "notes": {"k": k, "m": m, "fold": fold},
    }


def size_d(**options):
    from . import scheme_d

    return scheme_d.size_d(**options)


SIZERS = {"a": size_a, "b": size_b, "c": size_c, "d": size_d}


# where each attempt is written unless the caller names a file; the block's
# own sizing is written only when it is named
OUTPUTS = {scheme: ROOT / "designs" / "attempts" / f"{scheme}.toml" for scheme in SIZERS}

# options that only some schemes take
OPTIONS = {"ib": ("b",), "targets": ("d",)}


def size(scheme, table_folder=tables.FOLDER, kit=None, core=CORE, log=print, **options):
    if scheme not in SIZERS:
        raise SizingError(f"unknown bias scheme {scheme}; the tool sizes {', '.join(SIZERS)}")
    refused = [name for name in options if scheme not in OPTIONS.get(name, ())]
    if refused:
        raise SizingError(f"scheme {scheme} takes no {', '.join(refused)}")
    return SIZERS[scheme](table_folder=table_folder, kit=kit, core=core, log=log, **options)


def summary(sizing):
    notes = ", ".join(f"{key} {value:.4g}" for key, value in sizing["notes"].items())
    count = sum(device["fingers"] for device in sizing["devices"].values())
    lines = [f"scheme {sizing['scheme']}: {count} MOS fingers; {notes}"]
    where = sizing.get("where", {})
    if "iq_worst_ua" in where:
        notes = sizing["notes"]
        lines.append(
            f"predicted quiescent current {notes['iq_nominal_ua']:.3f} uA at tt, 27 C, 1.8 V and"
            f" {notes['iq_worst_ua']:.3f} uA at worst ({where['iq_worst_ua']})"
        )
        lines.append(f"push ceiling {notes['push_margin']:.3f} times load and core at the weakest ({where['push_margin']})")
    return "\n".join(lines)


def part_lines(sizing, module):
    """Head, scheme, devices, capacitors and load of a sizing file."""
    lines = [f"# generated by blubuffersizer.{module} ({sizing['source']}); widths and lengths in um, w is one finger", ""]
    lines += [f'scheme = "{sizing["scheme"]}"', ""]
    for name, device in sizing["devices"].items():
        lines += [f"[devices.{name}]", f"w = {device['w']:g}", f"l = {device['l']:g}", f"fingers = {device['fingers']}", ""]
    for name, cap in sizing["caps"].items():
        lines += [f"[caps.{name}]", f"w = {cap['w']:g}", f"l = {cap['l']:g}", f"units = {cap['units']}", ""]
    load = sizing["load"]
    return lines + ["[load]", f"w = {load['w']:g}", f"l = {load['l']:g}", f"units = {load['units']}", ""]


def text(sizing, source):
    lines = part_lines({**sizing, "source": source}, "bdfvf")
    lines += ["[iref]", f"w = {sizing['iref']['w']:g}", f"l = {sizing['iref']['l']:g}"]
    lines += [f"segments = {sizing['iref'].get('segments', 1)}", ""]
    lines.append("[notes]")
    lines += [f"{key} = {value:.4g}" for key, value in sizing["notes"].items()]
    return "\n".join(lines) + "\n"
