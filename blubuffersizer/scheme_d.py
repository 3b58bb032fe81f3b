import math
import re
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from . import ROOT, archive, design, netlist, spice, tables
from . import bdfvf
from .bdfvf import CORE, DAMPING, REFERENCE, SizingError, core_devices, mos

TARGETS = ROOT / "designs" / "targets" / "d.toml"

# start-up of the reference: six long pfets leak from vdd into the diode
# MNK, and MNS, of the targets' length, sinks a part of that from e. A
# stronger sink starts the cell sooner but carries more supply ripple into
# e, which the loop of the reference cannot follow above a few kHz
LEAK = (0.5, 20.0, 6)
LEAK_DIODE = (2.0, 4.0, 1)
SINK_WIDTH = 0.5

# y to out and the dominant pole of the reference at d, in units of 14x14 um
UNIT = {"w": 14.0, "l": 14.0}

# the fold pair and the cascode of MN10 in fingers of these sizes
FOLD_FINGER = (0.5, 0.35)
CASCODE_FINGER = (8.0, 1.0)

# nominal point, and the Vin at which MP3 carries the most at rest
NOMINAL = ("tt", 27.0, 1.8)
REST_VIN = 1.1
CORNERS = ("tt", "ss", "ff")


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"


# named inputs: section, key, kind
FIELDS = {
    ("push", "vdd"): "volt",
    ("push", "vin"): "volt",
    ("push", "load_ua"): "positive",
    ("push", "core_ua"): "positive",
    ("push", "margin"): "ratio",
    ("push", "least_ratio"): "fraction",
    ("push", "conditions"): "conditions",
    ("loop", "gain"): "positive",
    ("loop", "pole_mhz"): "positive",
    ("loop", "finger_w"): "positive",
    ("loop", "finger_l"): "positive",
    ("bias", "floor"): "fraction",
    ("bias", "copy"): "fraction",
    ("bias", "bodies"): "count",
    ("bias", "sink_l"): "positive",
    ("compensation", "cyo_units"): "count",
    ("compensation", "cd_units"): "count",
    ("quiescent", "vdd"): "volt",
    ("quiescent", "max_ua"): "positive",
    ("quiescent", "most_rest_ratio"): "ratio",
}


def condition_of(text, where):
    match = re.fullmatch(r"\s*(tt|ss|ff)\s+(-?\d+(?:\.\d+)?)\s*", str(text))
    if not match:
        raise SizingError(f"{where}: '{text}' is not a corner and a temperature such as 'ss -40'")
    return match.group(1), float(match.group(2))


def load_targets(path=TARGETS):
    """The named inputs of the sizing, each checked before any run."""
    path = Path(path)
    data = design.read_toml(path, SizingError)
    found = {}
    for (section, key), kind in FIELDS.items():
        where = f"{path}: {section}.{key}"
        table = data.get(section)
        if not isinstance(table, dict) or key not in table:
            raise SizingError(f"{where} is missing")
        value = table[key]
        if kind == "conditions":
            if not isinstance(value, list) or not value:
                raise SizingError(f"{where} must list corners and temperatures")
            found[(section, key)] = [condition_of(item, where) for item in value]
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{where} = {value!r} is not a number")
        bounds = {
            "volt": (0.0, 1.98),
            "positive": (0.0, math.inf),
            "fraction": (0.0, 1.0),
            "ratio": (1.0, math.inf),
            "count": (1, 64),
        }[kind]
        low, high = bounds
        inside = low < value <= high if kind in ("volt", "positive", "fraction") else low <= value <= high
        if not inside or (kind == "count" and value != int(value)):
            raise SizingError(f"{where} = {value} is outside its range ({low:g} to {high:g})")
        found[(section, key)] = int(value) if kind == "count" else float(value)
    unknown = {f"{section}.{key}" for section, table in data.items() if isinstance(table, dict) for key in table}
    unknown -= {f"{section}.{key}" for section, key in FIELDS}
    unknown |= {section for section, table in data.items() if not isinstance(table, dict)}
    if unknown:
        raise SizingError(f"{path}: unknown targets {', '.join(sorted(unknown))}")
    return found


# reference probes


def startup_devices(sink_l):
    return {"mpk": LEAK, "mnk": LEAK_DIODE, "mns": (SINK_WIDTH, sink_l, 1)}


def reference_deck(condition, bodies, copy, kit=None, rest_ua=1.6, sink_l=8.0):
    """Reference with its start-up and one MN10 finger under a 1 um slice of MN10C, and the copy of MN4.

    The copy is drawn narrow, where the narrow-width terms of the model move its
    threshold, so its ratio is taken from the drawn devices."""
    lines = [
        f"reference of scheme d at {condition.name}",
        *spice.corner_lines(condition.corner, kit=kit),
        f".temp {condition.temp:g}",
        f"vdd vdd 0 {condition.vdd:g}",
        "vss vss 0 0",
        *bdfvf.reference_lines(bodies, netlist.SINK_STARTUP, startup_devices(sink_l)),
        ".nodeset v(r)=0.7 v(d)=0.9 v(e)={}".format(round(condition.vdd - 1.1, 3)),
    ]
    w, l, _ = REFERENCE["mnb"]
    cascode = CASCODE_FINGER[1]
    lines += [
        f"vsink sink 0 {condition.vdd - 1.1:g}",
        f"xcascode sink r tail vss {netlist.NFET} w=1 l={cascode:g}",
        f"xsink tail nb vss vss {netlist.NFET} w={w:g} l={l:g}",
    ]

    # MN4 and MN4C as the diode of the sink path, MN6 and MN6C beside them
    core = {name: design.Device(name, *size) for name, size in copy.items()}
    lines += [
        f"irest vdd y dc {rest_ua:g}u",
        *netlist.device_lines(core["mn4"], ("a", "y", "vss", "vss"), "n"),
        *netlist.device_lines(core["mn4c"], ("y", "y", "a", "vss"), "n"),
        *netlist.device_lines(core["mn6"], ("c6", "y", "vss", "vss"), "n"),
        *netlist.device_lines(core["mn6c"], ("f", "y", "c6", "vss"), "n"),
        f"vcopy f 0 {condition.vdd - 0.8:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let unit = -i(vsink)",
        f"let supply = -i(vdd) - {rest_ua:g}e-6",
        f"let copy = -i(vcopy) / {rest_ua:g}e-6",
        "print unit supply copy",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_probe(text, where):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(unit|supply|copy)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("unit", "supply", "copy"):
        if name not in values:
            raise SizingError(f"reference probe at {where} printed no {name}")
        if not values[name] > 0:
            raise SizingError(f"reference probe at {where} gave {name} = {values[name]}")
    return values


def run_name(kind, condition):
    return f"{kind}_{condition.corner}_{condition.temp:g}_{condition.vdd:g}"


def probe(condition, bodies, copy, folder, kit=None, sink_l=8.0):
    deck = reference_deck(condition, bodies, copy, kit, sink_l=sink_l)
    text = spice.run(deck, Path(folder) / run_name("reference", condition), "reference")
    return read_probe(text, condition.name)


def probes(conditions, bodies, copy, finger, headroom, folder=None, kit=None, log=print, sink_l=8.0):
    """Reference and push finger at each condition, one run folder each, a counted line per finished run."""
    folder = Path(folder or ROOT / "build" / "sizing" / "scheme_d")
    runs = []
    for condition in conditions:
        runs.append((condition, "reference", partial(probe, condition, bodies, copy, folder, kit, sink_l)))
        runs.append((condition, "finger", partial(finger_probe, condition, finger, headroom, REST_VIN, folder, kit)))
    results = archive.run_all([(run_name(kind, condition), job) for condition, kind, job in runs], log)
    found = {}
    for (condition, kind, _), result in zip(runs, results):
        found.setdefault(condition, {})[kind] = result
    return found


# push finger from ngspice: the tables scale only from 7 um to 15 um wide


SWEEP_UA = (0.02, 4.0, 0.02)


def finger_deck(condition, finger, headroom, rest_vin, kit=None):
    """MP7 as a diode swept in current, with one MP3 finger at the push headroom and one at rest."""
    w, l = finger
    start, stop, step = SWEEP_UA
    device = f"@m.xmp7.m{netlist.PFET}"
    return "\n".join(
        [
            f"push finger at {condition.name}",
            *spice.corner_lines(condition.corner, kit=kit),
            f".temp {condition.temp:g}",
            f"vdd vdd 0 {condition.vdd:g}",
            "i7 w 0 dc 1u",
            f"xmp7 w w vdd vdd {netlist.PFET} w={w:g} l={l:g}",
            f"vpush push 0 {condition.vdd - headroom:g}",
            f"xpush push w vdd vdd {netlist.PFET} w={w:g} l={l:g}",
            f"vrest rest 0 {rest_vin:g}",
            f"xrest rest w vdd vdd {netlist.PFET} w={w:g} l={l:g}",
            ".control",
            "set num_threads=1",
            f"save i(vpush) i(vrest) {device}[gm] {device}[cgg]",
            f"dc i7 {start}u {stop + step / 10:g}u {step}u",
            "let push = i(vpush)",
            "let rest = i(vrest)",
            f"let gm = {device}[gm]",
            f"let cgg = {device}[cgg]",
            "write finger.raw push rest gm cgg",
            ".endc",
            ".end",
            "",
        ]
    )


@dataclass(frozen=True)
class Finger:
    """Push finger against the current of MP7, A, from one sweep."""

    current: tuple
    push: tuple
    rest: tuple
    gm: tuple
    cgg: tuple

    def at(self, name, current):
        low, high = self.current[0], self.current[-1]
        if not low <= current <= high:
            raise SizingError(f"{current * 1e6:.3g} uA per push finger lies outside the probe's {low * 1e6:g} uA to {high * 1e6:g} uA")
        return float(np.interp(current, self.current, getattr(self, name)))

    def ratio(self, current):
        return self.at("push", current) / current

    def rest_ratio(self, current):
        return self.at("rest", current) / current

    def pole(self, current, fingers):
        return self.at("gm", current) / (2 * math.pi * (fingers + 1) * self.at("cgg", current))


def finger_probe(condition, finger, headroom, rest_vin, folder, kit=None):
    where = Path(folder) / run_name("finger", condition)
    spice.run(finger_deck(condition, finger, headroom, rest_vin, kit), where, "finger")
    traces = spice.read_raw(where / "finger.raw", ["push", "rest", "gm", "cgg"])
    start, stop, step = SWEEP_UA
    count = int(round((stop - start) / step)) + 1
    if len(traces["push"]) != count:
        raise SizingError(f"{where}: {len(traces['push'])} sweep points, {count} expected")
    currents = tuple((start + index * step) * 1e-6 for index in range(count))
    for name, values in traces.items():
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SizingError(f"{where}: {name} holds values that are not positive")
    return Finger(currents, *(tuple(traces[name]) for name in ("push", "rest", "gm", "cgg")))


# sizing


def resting(m, gain, ib, floor, rho):
    """I1 at rest: m rho (Ib - a I1) = 2 I1 + floor."""
    a = gain / m
    return (m * rho * ib - floor) / (2 + m * a * rho)


def size_d(table_folder=tables.FOLDER, kit=None, core=CORE, targets=TARGETS, folder=None, log=print):
    """Push MP3 = m fingers of MP7; m, Ib, a and the MN10 count from the named targets and probes.

    The push finger is 1 um wide, below the band where the device tables
    scale, so its figures come from ngspice runs of the drawn finger and the
    tables (table_folder) are not read."""
    goal = load_targets(targets)
    devices, load = core_devices(core)
    finger = (goal[("loop", "finger_w")], goal[("loop", "finger_l")])
    gain = goal[("loop", "gain")]
    bodies = goal[("bias", "bodies")]
    copy = goal[("bias", "copy")]
    floor = goal[("bias", "floor")]
    margin = goal[("push", "margin")]
    headroom = goal[("push", "vdd")] - goal[("push", "vin")]
    need = (goal[("push", "load_ua")] + goal[("push", "core_ua")]) * 1e-6
    if not 0 < headroom < goal[("push", "vdd")]:
        raise SizingError(f"push headroom {headroom:g} V between vdd and vin is not positive")

    # the copy of the MN4 current, narrow beside MN4
    narrow = round(copy * devices["mn4"]["w"], 3)
    devices["mn6"] = mos(narrow, devices["mn4"]["l"], 1)
    devices["mn6c"] = mos(narrow, devices["mn4c"]["l"], devices["mn4c"]["fingers"])
    stage = {name: (devices[name]["w"], devices[name]["l"], devices[name]["fingers"]) for name in ("mn4", "mn4c", "mn6", "mn6c")}

    # reference and push finger at the nominal point, the push conditions and the quiescent ones
    nominal = Condition(*NOMINAL)
    push = [Condition(corner, temp, goal[("push", "vdd")]) for corner, temp in goal[("push", "conditions")]]
    quiescent = [Condition(corner, temp, goal[("quiescent", "vdd")]) for corner in CORNERS for temp in (-40.0, 27.0, 125.0)]
    sink_l = goal[("bias", "sink_l")]
    found = probes(list(dict.fromkeys([nominal, *push, *quiescent])), bodies, stage, finger, headroom, folder, kit, log, sink_l)
    unit = found[nominal]["reference"]["unit"]
    spread = {condition: found[condition]["reference"]["unit"] / unit for condition in found}

    # Ib and m: the ceiling m Ib s r over the need at the weakest push
    # condition, and the largest m whose pole at w still reaches pole_mhz at
    # the nominal point. r follows the current per finger, so Ib is settled
    # by a few passes for each m
    pole = goal[("loop", "pole_mhz")] * 1e6

    most = found[nominal]["finger"].current[-1] / max(spread.values())

    def ceiling_ib(fingers):
        ib = margin * need / fingers
        for _ in range(6):
            if ib > most:
                return ib
            weakest = min(spread[c] * found[c]["finger"].ratio(ib * spread[c]) for c in push)
            ib = margin * need / (fingers * weakest)
        return ib

    m = None
    for fingers in range(2, 200):
        ib = ceiling_ib(fingers)
        if ib > most:
            continue
        if found[nominal]["finger"].pole(ib * 2 / (2 + gain), fingers) < pole:
            break
        m = fingers
    if m is None:
        raise SizingError(f"no push of two fingers or more keeps the pole at w at {pole / 1e6:g} MHz")

    # whole sinks of the unit current; the loop gain sets a, the copy ratio the fold
    sinks = math.ceil(ceiling_ib(m) / unit - 1e-6)
    ib = sinks * unit
    fold = round(gain / m / copy)
    if fold < 1:
        raise SizingError(f"a push gain a of {gain / m:.3f} is below the copy ratio {copy:g}")
    a = fold * copy

    # every push condition: ratio r and the ceiling over the need
    ratios, margins = {}, {}
    for condition in push:
        current = ib * spread[condition]
        ratios[condition] = r = found[condition]["finger"].ratio(current)
        margins[condition] = m * current * r / need
        if r < goal[("push", "least_ratio")]:
            raise SizingError(
                f"MP3 keeps {r:.3f} of its current with {headroom:.2f} V across it at {condition.name},"
                f" under the least ratio {goal[('push', 'least_ratio')]:g}"
            )
        if margins[condition] < margin - 1e-9:
            raise SizingError(
                f"the push ceiling is {margins[condition]:.3f} times the need at {condition.name},"
                f" under the margin {margin:g}"
            )

    # quiescent current at rest with Vin at its low end, where MP3 has the most across it
    # with the probed copy ratio in place of the drawn one
    predicted, rests = {}, {}
    for condition in [nominal, *quiescent]:
        reference = found[condition]["reference"]
        current = ib * spread[condition]
        probed = fold * reference["copy"]
        rho = found[condition]["finger"].rest_ratio(current * 2 / (2 + probed * m))
        rests[condition] = rho
        i1 = resting(m, probed * m, current, floor * reference["unit"], rho)
        predicted[condition] = 2 * i1 + floor * reference["unit"] + current + reference["copy"] * i1 + reference["supply"]
    for condition in quiescent:
        if rests[condition] > goal[("quiescent", "most_rest_ratio")]:
            raise SizingError(
                f"MP3 carries {rests[condition]:.3f} times its share at rest at {condition.name},"
                f" over the most rest ratio {goal[('quiescent', 'most_rest_ratio')]:g}"
            )
    worst = max(quiescent, key=lambda condition: predicted[condition])
    if predicted[worst] > goal[("quiescent", "max_ua")] * 1e-6:
        raise SizingError(
            f"the predicted quiescent current is {predicted[worst] * 1e6:.3f} uA at {worst.name},"
            f" over {goal[('quiescent', 'max_ua')]:g} uA"
        )

    devices["mp3"] = mos(*finger, m)
    devices["mp7"] = mos(*finger, 1)
    devices["mp8"] = mos(*FOLD_FINGER, 1)
    devices["mp9"] = mos(*FOLD_FINGER, fold)
    w, l, _ = REFERENCE["mnb"]
    devices["mn10"] = mos(w, l, sinks)
    devices["mn10c"] = mos(*CASCODE_FINGER, math.ceil(sinks / CASCODE_FINGER[0]))
    devices["mn12"] = mos(w, l / floor, 1)
    devices.update({name: mos(*REFERENCE[name]) for name in netlist.REFERENCE})
    devices.update({name: mos(*size) for name, size in startup_devices(sink_l).items()})
    weakest = min(push, key=lambda condition: margins[condition])
    notes = {
        "ib_ua": ib * 1e6,
        "sink_ua": unit * 1e6,
        "m": m,
        "a": a,
        "loop_gain": a * m,
        "loop_gain_probed": fold * found[nominal]["reference"]["copy"] * m,
        "push_margin": margins[weakest],
        "iq_nominal_ua": predicted[nominal] * 1e6,
        "iq_worst_ua": predicted[worst] * 1e6,
        "rest_ratio_worst": rests[worst],
    }
    notes.update({f"push_{c.corner}_{c.temp:g}": ratios[c] for c in push})
    return {
        "scheme": "d",
        "devices": devices,
        "caps": {
            **{name: dict(cap) for name, cap in DAMPING.items()},
            "cyo": {**UNIT, "units": goal[("compensation", "cyo_units")]},
            "cd": {**UNIT, "units": goal[("compensation", "cd_units")]},
        },
        "load": load,
        "iref": {"w": 0.35, "l": bdfvf.IREF_LENGTH, "segments": bodies},
        "notes": notes,
        "where": {"push_margin": weakest.name, "iq_worst_ua": worst.name},
    }
