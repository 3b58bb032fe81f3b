import math
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, archive, design, gate, netlist, spice, substrate, tables

TOLERANCE = 0.20
FIGURES = ("id", "gm", "gmb")
OPVARS = {"gm": "gm", "gmb": "gmbs"}
CORNER = "tt"
TEMP = 27
VIN = 1.3
CURRENT = 2e-6
BULK_STEPS = (-0.2, -0.1, 0.1, 0.2)

# one pfet finger with its bulk on its gate, fed 0.45 uA per um at its source
DTMOS_LENGTH = 0.2
DTMOS_CURRENT = 4.5e-6
DTMOS_VIN = 1.0

# where each device of the core sits
CELLS = {
    "bdfvf_pair": (netlist.PAIR, "pfet"),
    "bdfvf_mirror": (netlist.MIRROR, "nfet"),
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
        if not math.isfinite(self.predicted):
            return math.inf
        if self.simulated == 0:
            return 0.0 if self.predicted == 0 else math.inf
        return abs(self.predicted - self.simulated) / abs(self.simulated)


def node(cell, net):
    """Name of a net of the core in ngspice's results, None for ground."""
    if net == "vss":
        return None
    instance, _ = gate.CELLS[cell]
    return net if net in netlist.PORTS[cell].split() else f"{instance}.{net}"


def terminal_voltages(cell, nets, op):
    """VGS, VDS and VBS of a device from its drain, gate, source and bulk nets."""
    drain, gate_volts, source, bulk = (0.0 if node(cell, net) is None else op[node(cell, net)] for net in nets)
    return gate_volts - source, drain - source, bulk - source


def predict(table, l, w, vgs, vds, vbs, fingers=1):
    """Figures of the tables, not a number where the point lies outside them, so the row fails."""
    try:
        return table.at(l, w, vgs, vds, vbs, fingers)
    except tables.RangeError:
        return dict.fromkeys(tables.QUANTITIES, math.nan)


def first_fingers(sizing):
    return {name: f"@{paths[0]}" for name, paths in gate.finger_paths(sizing).items()}


def core_opvars(sizing):
    return [f"{path}[{opvar}]" for path in first_fingers(sizing).values() for opvar in ("id", *OPVARS.values())]


def core_nodes():
    found = set()
    for cell, (devices, _) in CELLS.items():
        for nets in devices.values():
            found |= {node(cell, net) for net in nets} - {None}
    return sorted(found)


def core_deck(sizing, cells_folder, kit=None):
    title = f"core operating point at {CORNER}, {TEMP} C"
    lines = gate.core_circuit(title, CORNER, TEMP, VIN, CURRENT, cells_folder, kit)
    lines += [".control", "set num_threads=1", "save all " + " ".join(core_opvars(sizing)), "op", "write op.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_core(sizing, sizing_path, folder, kit=None):
    folder = Path(folder)
    netlist.write_all(sizing_path, folder / "cells")
    spice.run(core_deck(sizing, folder / "cells", kit), folder, "core")
    names = core_nodes() + core_opvars(sizing)
    return {name: values[0] for name, values in spice.read_raw(folder / "op.raw", names).items()}


def core_rows(sizing, op, table_for):
    rows = []
    fingers = first_fingers(sizing)
    for cell, (devices, kind) in CELLS.items():
        table = table_for(kind)
        for name, nets in devices.items():
            device = sizing["devices"][name]
            vgs, vds, vbs = terminal_voltages(cell, nets, op)
            predicted = predict(table, device.l, device.w, vgs, vds, vbs, device.fingers)
            simulated = {"id": abs(op[f"{fingers[name]}[id]"])}
            simulated.update({figure: op[f"{fingers[name]}[{opvar}]"] for figure, opvar in OPVARS.items()})
            for figure in FIGURES:
                rows.append(
                    Row("core", name, figure, vgs, vds, vbs, simulated[figure] * device.fingers, predicted[figure])
                )
    return rows


def dtmos_opvars():
    return {figure: f"@m.xdtmos.m{netlist.PFET}[{opvar}]" for figure, opvar in OPVARS.items()}


def dtmos_lines():
    """The DTMOS finger fed at its source and the kit's pnps at its emitter-base voltage, on nodes of their own."""
    w, l = tables.W_REF, DTMOS_LENGTH
    area = w * tables.DIFFUSION
    perimeter = 2 * (w + tables.DIFFUSION)
    lines = [
        f"vdtin dtin 0 {DTMOS_VIN}",
        "vdtbulk dtin dtbulk 0",
        "vdtdrain dtdrain 0 0",
        f"idtsource 0 dtsource {DTMOS_CURRENT:g}",
        f"xdtmos dtdrain dtin dtsource dtbulk {netlist.PFET} w={w:g} l={l:g}"
        f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        "* the emitters copy the finger's source without loading it",
        "edtemitter dtemitter 0 dtsource 0 1",
    ]
    for index, cell in enumerate(substrate.CELLS):
        lines += [f"vsubstrate{index} dtcollector{index} 0 0", f"xq{index} dtcollector{index} dtin dtemitter {cell}"]
    return lines


def dtmos_names():
    names = ["dtin", "dtsource", "i(vdtdrain)", "i(vdtbulk)", *dtmos_opvars().values()]
    return names + [f"i(vsubstrate{index})" for index in range(len(substrate.CELLS))]


def bulk_deck(device, vgs, vds, kit=None):
    lines = [
        f"{device.name} held at its sized VGS and VDS, and a DTMOS finger",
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

    # the DTMOS finger rides along to save a second loading of the models
    lines += dtmos_lines()
    opvars = [f"@m.x{index}.m{netlist.PFET}[{opvar}]" for index in range(device.fingers) for opvar in OPVARS.values()]
    lines += [".control", "set num_threads=1", "save all " + " ".join(opvars + list(dtmos_opvars().values()))]
    for step, vbs in enumerate(BULK_STEPS):
        lines += [f"alter vb dc = {vbs}", "op", f"write bulk{step}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), opvars


def bulk_rows(sizing, op, table, collector, folder, kit=None):
    """MP1 at the core's VGS and VDS with its bulk moved off the source, then the DTMOS finger."""
    device = sizing["devices"]["mp1"]
    vgs, vds, _ = terminal_voltages("bdfvf_pair", netlist.PAIR["mp1"], op)
    text, opvars = bulk_deck(device, vgs, vds, kit)
    spice.run(text, folder, "bulk")
    rows = []
    for step, vbs in enumerate(BULK_STEPS):
        traces = spice.read_raw(Path(folder) / f"bulk{step}.raw", ["i(vdrain)", *opvars])
        simulated = {"id": abs(traces["i(vdrain)"][0])}
        for figure, opvar in OPVARS.items():
            simulated[figure] = sum(traces[name][0] for name in opvars if name.endswith(f"[{opvar}]"))
        predicted = predict(table, device.l, device.w, vgs, vds, vbs, device.fingers)
        for figure in FIGURES:
            rows.append(Row(f"bulk {vbs:+.1f} V", "mp1", figure, vgs, vds, vbs, simulated[figure], predicted[figure]))
    traces = spice.read_raw(Path(folder) / "bulk0.raw", dtmos_names())
    return rows + dtmos_rows({name: values[0] for name, values in traces.items()}, table, collector)


def dtmos_rows(op, table, collector):
    """The DTMOS finger against the device table and the pnps against the substrate table."""
    vgs = vbs = op["dtin"] - op["dtsource"]
    vds = -op["dtsource"]
    predicted = predict(table, DTMOS_LENGTH, tables.W_REF, vgs, vds, vbs)
    simulated = {"id": abs(op["i(vdtdrain)"]), "ib": table.sign * op["i(vdtbulk)"]}
    simulated.update({figure: op[name] for figure, name in dtmos_opvars().items()})
    rows = []
    for figure in (*FIGURES, "ib"):
        rows.append(Row("dtmos", "dtmos", figure, vgs, vds, vbs, simulated[figure], predicted[figure]))
    for index, (width, length) in enumerate(substrate.CELLS.values()):
        area, perimeter = substrate.emitter(width, length)
        current = collector.at(area, perimeter, -vgs)
        rows.append(Row("dtmos", f"q{width:g}", "isub", vgs, vds, vbs, op[f"i(vsubstrate{index})"], current))
    return rows


def run(sizing_path=design.CORE, folder=None, table_folder=tables.FOLDER, kit=None, log=print):
    sizing = design.load(sizing_path)
    folder = Path(folder or ROOT / "build" / "agreement")
    loaded = {kind: tables.load(kind, CORNER, TEMP, table_folder) for kind in ("pfet", "nfet")}
    collector = substrate.load(table_folder, CORNER, TEMP)

    # the bulk run holds MP1 at the operating point of the core run
    progress = archive.Progress(2, log)
    op = simulate_core(sizing, sizing_path, folder / "core", kit)
    progress("core")
    rows = core_rows(sizing, op, loaded.__getitem__)
    rows += bulk_rows(sizing, op, loaded["pfet"], collector, folder / "bulk", kit)
    progress("bulk")
    return rows


def worst(rows):
    if not rows:
        raise AgreementError("no figures to compare")
    return max(rows, key=lambda row: row.error)


def passes(row, tolerance=TOLERANCE):
    return not math.isnan(row.error) and row.error <= tolerance


def report(rows, tolerance=TOLERANCE):
    lines = [
        f"{CORNER}, {TEMP} C, Vin = {VIN} V, {CURRENT * 1e6:g} uA into out; tolerance {tolerance:.0%}",
        f"dtmos: pfet {tables.W_REF:g}/{DTMOS_LENGTH:g} with its bulk on its gate at {DTMOS_VIN:g} V,"
        f" {DTMOS_CURRENT * 1e6:g} uA into its source; q0.68 and q3.4 are the kit's pnps at its emitter-base voltage",
        f"{'case':<12} {'device':<6} {'VGS':>7} {'VDS':>7} {'VBS':>7} {'figure':<4} {'ngspice':>11} {'tables':>11} {'error':>7}",
    ]
    for row in rows:
        predicted = f"{row.predicted:11.4g}" if math.isfinite(row.predicted) else f"{'off table':>11}"
        lines.append(
            f"{row.case:<12} {row.device:<6} {row.vgs:7.3f} {row.vds:7.3f} {row.vbs:7.3f} {row.figure:<4}"
            f" {row.simulated:11.4g} {predicted} {row.error:7.1%}"
        )
    chosen = worst(rows)
    failing = [row for row in rows if not passes(row, tolerance)]
    where = f"{chosen.device} {chosen.figure} ({chosen.case}) off by {chosen.error:.1%}"
    if not math.isfinite(chosen.predicted):
        where = f"{chosen.device} {chosen.figure} ({chosen.case}) off the table"
    if failing:
        lines.append(f"AGREEMENT FAIL: {len(failing)} of {len(rows)} figures outside {tolerance:.0%}, worst {where}")
    else:
        lines.append(f"AGREEMENT PASS: worst {where}")
    return "\n".join(lines), not failing
