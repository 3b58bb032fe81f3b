import math
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, design, netlist, spice, tables

TOLERANCE = 0.20
FIGURES = ("id", "gm", "gmb")
OPVARS = {"gm": "gm", "gmb": "gmbs"}
CORNER = "tt"
TEMP = 27
VIN = 1.3
CURRENT = 2e-6
BULK_STEPS = (-0.2, -0.1, 0.1, 0.2)

# where each device of the core sits, and the ports of its cell
CELLS = {
    "bdfvf_pair": ("xpair", netlist.PAIR, netlist.PFET, "pfet"),
    "bdfvf_mirror": ("xmirror", netlist.MIRROR, netlist.NFET, "nfet"),
}


class AgreementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    case: str
    device: str
    figure: str
    vgs: float
    vds: float
    vbs: float
    simulated: float
    predicted: float

    @property
    def error(self):
        if self.simulated == 0:
            return 0.0 if self.predicted == 0 else math.inf
        return abs(self.predicted - self.simulated) / abs(self.simulated)


def node(cell, net):
    instance, _, _, _ = CELLS[cell]
    ports = netlist.PORTS[cell].split()
    if net == "vss":
        return None
    return net if net in ports else f"{instance}.{net}"


def core_deck(cells_folder, kit=None):
    lines = [
        f"core operating point at {CORNER}, {TEMP} C",
        f'.lib "{spice.kit_library(kit)}" {CORNER}',
        f'.include "{Path(cells_folder) / "bdfvf_pair.spice"}"',
        f'.include "{Path(cells_folder) / "bdfvf_mirror.spice"}"',
        f".temp {TEMP}",
        f"vin in 0 {VIN}",
        "vss vss 0 0",
        f"iout 0 out {CURRENT}",
        "xpair in out g y vss bdfvf_pair",
        "xmirror y g vss bdfvf_mirror",
        ".control",
        "set num_threads=1",
        "save all " + " ".join(core_opvars()),
        "op",
        "write op.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def finger(cell, name):
    instance, _, model, _ = CELLS[cell]
    return f"@m.{instance}.x{name}_0.m{model}"


def core_opvars():
    found = []
    for cell, (_, devices, _, _) in CELLS.items():
        for name in devices:
            found += [f"{finger(cell, name)}[{opvar}]" for opvar in ("id", *OPVARS.values())]
    return found


def core_nodes():
    found = set()
    for cell, (_, devices, _, _) in CELLS.items():
        for nets in devices.values():
            found |= {node(cell, net) for net in nets} - {None}
    return sorted(found)


def simulate_core(sizing_path, folder, kit=None):
    folder = Path(folder)
    netlist.write_all(sizing_path, folder / "cells")
    spice.run(core_deck(folder / "cells", kit), folder, "core")
    names = core_nodes() + core_opvars()
    return {name: values[0] for name, values in spice.read_raw(folder / "op.raw", names).items()}


def core_rows(sizing, op, table_for):
    rows = []
    for cell, (_, devices, _, kind) in CELLS.items():
        table = table_for(kind)
        for name, nets in devices.items():
            device = sizing["devices"][name]
            volts = [0.0 if node(cell, net) is None else op[node(cell, net)] for net in nets]
            drain, gate, source, bulk = volts
            vgs, vds, vbs = gate - source, drain - source, bulk - source
            predicted = table.at(device.l, device.w, vgs, vds, vbs, device.fingers)
            simulated = {"id": abs(op[f"{finger(cell, name)}[id]"])}
            simulated.update({figure: op[f"{finger(cell, name)}[{opvar}]"] for figure, opvar in OPVARS.items()})
            for figure in FIGURES:
                rows.append(
                    Row("core", name, figure, vgs, vds, vbs, simulated[figure] * device.fingers, predicted[figure])
                )
    return rows


def bulk_deck(device, vgs, vds, kit=None):
    lines = [
        f"{device.name} held at its sized VGS and VDS",
        f'.lib "{spice.kit_library(kit)}" {CORNER}',
        f".temp {TEMP}",
        f"vg g 0 {vgs}",
        f"vd d 0 {vds}",
        "vb b 0 0",
        "vdrain d dd 0",
    ]
    # the drawn device, one instance per finger
    for index in range(device.fingers):
        lines.append(f"x{index} dd g 0 b {netlist.PFET} w={device.w:g} l={device.l:g}")
    opvars = [f"@m.x{index}.m{netlist.PFET}[{opvar}]" for index in range(device.fingers) for opvar in OPVARS.values()]
    lines += [".control", "set num_threads=1", "save all " + " ".join(opvars)]
    for step, vbs in enumerate(BULK_STEPS):
        lines += [f"alter vb dc = {vbs}", "op", f"write bulk{step}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), opvars


def bulk_rows(sizing, op, table, folder, kit=None):
    """MP1 at the core's VGS and VDS with its bulk moved off the source."""
    device = sizing["devices"]["mp1"]
    drain, gate, source, _ = [0.0 if node("bdfvf_pair", net) is None else op[node("bdfvf_pair", net)] for net in netlist.PAIR["mp1"]]
    vgs, vds = gate - source, drain - source
    text, opvars = bulk_deck(device, vgs, vds, kit)
    spice.run(text, folder, "bulk")
    rows = []
    for step, vbs in enumerate(BULK_STEPS):
        traces = spice.read_raw(Path(folder) / f"bulk{step}.raw", ["i(vdrain)", *opvars])
        simulated = {"id": abs(traces["i(vdrain)"][0])}
        for figure, opvar in OPVARS.items():
            simulated[figure] = sum(traces[name][0] for name in opvars if name.endswith(f"[{opvar}]"))
        predicted = table.at(device.l, device.w, vgs, vds, vbs, device.fingers)
        for figure in FIGURES:
            rows.append(Row(f"bulk {vbs:+.1f} V", "mp1", figure, vgs, vds, vbs, simulated[figure], predicted[figure]))
    return rows


def run(sizing_path=design.DEFAULT, folder=None, table_folder=tables.FOLDER, kit=None):
    sizing = design.load(sizing_path)
    folder = Path(folder or ROOT / "build" / "agreement")
    loaded = {kind: tables.load(kind, CORNER, TEMP, table_folder) for kind in ("pfet", "nfet")}
    op = simulate_core(sizing_path, folder / "core", kit)
    return core_rows(sizing, op, loaded.__getitem__) + bulk_rows(sizing, op, loaded["pfet"], folder / "bulk", kit)


def worst(rows):
    if not rows:
        raise AgreementError("no figures to compare")
    return max(rows, key=lambda row: row.error)


def passes(row, tolerance=TOLERANCE):
    return not math.isnan(row.error) and row.error <= tolerance


def report(rows, tolerance=TOLERANCE):
    lines = [
        f"{CORNER}, {TEMP} C, Vin = {VIN} V, {CURRENT * 1e6:g} uA into out; tolerance {tolerance:.0%}",
        f"{'case':<12} {'device':<6} {'VGS':>7} {'VDS':>7} {'VBS':>7} {'figure':<4} {'ngspice':>11} {'tables':>11} {'error':>7}",
    ]
    for row in rows:
        lines.append(
            f"{row.case:<12} {row.device:<6} {row.vgs:7.3f} {row.vds:7.3f} {row.vbs:7.3f} {row.figure:<4}"
            f" {row.simulated:11.4g} {row.predicted:11.4g} {row.error:7.1%}"
        )
    chosen = worst(rows)
    failing = [row for row in rows if not passes(row, tolerance)]
    where = f"{chosen.device} {chosen.figure} ({chosen.case}) off by {chosen.error:.1%}"
    if failing:
        lines.append(f"AGREEMENT FAIL: {len(failing)} of {len(rows)} figures outside {tolerance:.0%}, worst {where}")
    else:
        lines.append(f"AGREEMENT PASS: worst {where}")
    return "\n".join(lines), not failing
