import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import ROOT, archive, netlist, spice, substrate, wells
from .archive import read_arrays, write

FOLDER = ROOT / "build" / "tables"
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
LENGTHS = (0.15, 0.2, 0.25, 0.3, 0.35, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
W_REF = 10.0

# finger widths that scale from W_REF; narrower fingers fall into other
# model bins and move the threshold by their narrow-width terms
W_BAND = (7.0, 15.0)

# source and drain junctions drawn as the kit's xschem symbols size them
DIFFUSION = netlist.DIFFUSION

VGS_STEP = 0.025
VDS_STEP = 0.05
VBS_STEP = 0.05
VGS = np.round(np.arange(0, 81) * VGS_STEP, 6)
VDS = np.round(np.arange(1, 41) * VDS_STEP, 6)
QUANTITIES = ("id", "gm", "gmb", "gds", "cgg", "cbb", "ib")
OPVARS = {"gm": "gm", "gmb": "gmbs", "gds": "gds", "cgg": "cgg", "cbb": "cbb"}

# the bulk current changes sign near zero bias and grows by decades in forward bias, so
# it is interpolated as asinh(ib / BULK_SCALE), logarithmic above a few fA
BULK_SCALE = 1e-15


class TableError(RuntimeError):
    pass


class RangeError(TableError):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    model: str
    sign: int
    vbs: tuple


def vbs_grid(reverse, forward):
    count = int(round((reverse + forward) / VBS_STEP)) + 1
    return tuple(float(value) for value in np.round(-reverse + np.arange(count) * VBS_STEP, 6))


# voltages are stored in the n-channel sense: a pfet's VSG, VSD and VSB, so
# positive VBS is forward bias of the source junction for both kinds
#
# A pfet with its bulk on its gate (DTMOS) sits at VSB = VSG. Over 0.1 uA to 1 uA per um
# and L up to 1 um that is at most 0.98 V (ss, -40 C, L = 1 um, drain at the gate
# voltage), so the pfet grid runs to 1.1 V of forward bias.
KINDS = {
    "nfet": Kind("nfet", netlist.NFET, 1, vbs_grid(0.3, 0.3)),
    "pfet": Kind("pfet", netlist.PFET, -1, vbs_grid(0.3, 1.1)),
}

# narrow fingers of the bitcell at the kit's least length, one entry per
# drawn width, because under about 1 um each width falls into its own model
# bin and no width scales from another. The pass gate of the bitcell sits
# with its source on a storage node, up to 0.6 V of reverse bias, and the
# pull-ups have their well on their source
CELL_LENGTH = 0.15
CELL_KINDS = {
    "nfet_cell": Kind("nfet_cell", netlist.NFET, 1, vbs_grid(0.6, 0.0)),
    "pfet_cell": Kind("pfet_cell", netlist.PFET, -1, vbs_grid(0.05, 0.0)),
}
CELL_WIDTHS = {"nfet_cell": (0.42, 0.52, 0.64, 0.84), "pfet_cell": (0.42, 0.55, 0.64)}
ALL_KINDS = {**KINDS, **CELL_KINDS}


def path_of(folder, kind, corner, temp):
    return Path(folder) / f"{kind}_{corner}_{float(temp):g}.npz"


def device_path(index, kind):
    return f"@m.x{index}.m{ALL_KINDS[kind].model}"


def trace_names(kind, count):
    """Saved vectors of every device: drain and bulk sense currents, then the operating-point values."""
    names = []
    for index in range(count):
        names += [f"i(vdrain{index})", f"i(vbulk{index})"]
        names += [f"{device_path(index, kind)}[{opvar}]" for opvar in OPVARS.values()]
    return names


def sizes_of(kind, lengths):
    """(w, l) of every device of a table run."""
    if kind in CELL_KINDS:
        return [(w, CELL_LENGTH) for w in CELL_WIDTHS[kind]]
    return [(W_REF, l) for l in lengths]


def deck(kind, corner, temp, lengths, kit=None):
    spec = ALL_KINDS[kind]
    sign = spec.sign
    lines = [
        f"{kind} table at {corner}, {temp} C",
        f'.lib "{spice.kit_library(kit)}" {corner}',
        f".temp {temp}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    sizes = sizes_of(kind, lengths)
    for index, (width, length) in enumerate(sizes):
        area = width * DIFFUSION
        perimeter = 2 * (width + DIFFUSION)
        lines += [
            f"vdrain{index} d d{index} 0",
            f"vbulk{index} b b{index} 0",
            f"x{index} d{index} g 0 b{index} {spec.model} w={width:g} l={length:g}"
            f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ]
    vgs_sweep = f"vg 0 {sign * VGS[-1]:g} {sign * VGS_STEP:g}"
    vds_sweep = f"vd {sign * VDS[0]:g} {sign * VDS[-1]:g} {sign * VDS_STEP:g}"
    lines += [".control", "set num_threads=1", "save " + " ".join(trace_names(kind, len(sizes)))]
    for step, vbs in enumerate(spec.vbs):
        lines += [
            f"alter vb dc = {sign * vbs:g}",
            f"dc {vgs_sweep} {vds_sweep}",
            f"write vbs{step}.raw",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(kind, corner, temp, folder, lengths=LENGTHS, kit=None):
    """One ngspice run of every length at one corner and temperature; arrays in the n-channel sense."""
    spec = ALL_KINDS[kind]
    folder = Path(folder)
    spice.run(deck(kind, corner, temp, lengths, kit), folder, "table")
    sizes = sizes_of(kind, lengths)
    shape = (len(sizes), len(spec.vbs), len(VDS), len(VGS))
    arrays = {name: np.empty(shape, dtype=np.float32) for name in QUANTITIES}
    names = trace_names(kind, len(sizes))
    for step in range(len(spec.vbs)):
        traces = spice.read_raw(folder / f"vbs{step}.raw", names)
        for index in range(len(sizes)):
            found = {
                "id": spec.sign * np.asarray(traces[f"i(vdrain{index})"]),
                "ib": spec.sign * np.asarray(traces[f"i(vbulk{index})"]),
            }
            for name, opvar in OPVARS.items():
                found[name] = np.asarray(traces[f"{device_path(index, kind)}[{opvar}]"])
            for name, values in found.items():
                if values.size != len(VDS) * len(VGS):
                    raise TableError(f"{folder}: {values.size} sweep points, {len(VDS) * len(VGS)} expected")
                # the gate sweep is the inner one
                arrays[name][index, step] = values.reshape(len(VDS), len(VGS))
    arrays.update(
        kind=np.array(kind),
        corner=np.array(corner),
        temp=np.array(float(temp)),
        lengths=np.array([l for _, l in sizes], dtype=float),
        w_ref=np.array(W_REF),
        vgs=VGS,
        vds=VDS,
        vbs=np.array(spec.vbs),
    )
    if kind in CELL_KINDS:
        arrays["widths"] = np.array([w for w, _ in sizes], dtype=float)
    return arrays


def jobs(corners, temps, kinds=tuple(ALL_KINDS)):
    """Runs in the order that balances the pool: the long pfet runs first, the short bitcell runs last."""
    found = [(kind, corner, temp) for kind in kinds for corner in corners for temp in temps]
    return sorted(found, key=lambda job: (job[0] in CELL_KINDS, -len(ALL_KINDS[job[0]].vbs)))


def build(
    folder=FOLDER,
    corners=CORNERS,
    temps=TEMPS,
    lengths=LENGTHS,
    kit=None,
    log=print,
    pool_size=None,
    run_folder=None,
    kinds=tuple(KINDS),
):
    """Every table of kinds and every junction table of the corners and temperatures into folder once every run succeeded.

    Other files in folder are kept. The runs happen in run_folder/<job>, by default in
    <folder>-runs beside folder, and a failed job's run folder is kept for its log.
    """
    for corner in corners:
        if corner not in CORNERS:
            raise TableError(f"unknown corner {corner}; the tables hold {', '.join(CORNERS)}")
    spice.kit_library(kit)
    corners = tuple(dict.fromkeys(corners))
    temps = tuple(dict.fromkeys(temps))

    def device_job(kind, corner, temp):
        def job(run_folder, staging):
            path = path_of(staging, kind, corner, temp)
            write(run(kind, corner, temp, run_folder, lengths, kit), path)
            return path

        return path_of("", kind, corner, temp).stem, job

    def well_job(corner, temp):
        def job(run_folder, staging):
            path = wells.table_path(staging, corner, temp)
            wells.write(wells.run(corner, temp, run_folder, kit), path)
            return path

        return wells.table_path("", corner, temp).stem, job

    def substrate_job(corner, temp):
        def job(run_folder, staging):
            path = substrate.table_path(staging, corner, temp)
            substrate.write(substrate.run(corner, temp, run_folder, kit), path)
            return path

        return substrate.table_path("", corner, temp).stem, job

    unknown = [kind for kind in kinds if kind not in ALL_KINDS]
    if unknown:
        raise TableError(f"unknown device kind {', '.join(unknown)}")
    work = [device_job(*job) for job in jobs(corners, temps, kinds)]
    work += [well_job(corner, temp) for corner in corners for temp in temps]
    work += [substrate_job(corner, temp) for corner in corners for temp in temps]
    return archive.build(folder, work, TableError, run_folder, log, pool_size)


def load(kind, corner, temp, folder=FOLDER):
    path = path_of(folder, kind, corner, temp)
    if kind not in ALL_KINDS:
        raise TableError(f"unknown device kind {kind}")
    if not path.is_file():
        raise TableError(f"{path} is missing; build the tables with 'python -m blubuffersizer tables'")
    arrays = read_arrays(path, TableError)
    table = Table(path, arrays)
    held = (table.kind, str(arrays.get("corner", "")), float(arrays.get("temp", np.nan)))
    if held != (kind, corner, float(temp)):
        raise TableError(f"{path}: holds {held[0]} at {held[1]}, {held[2]:g} C, not {kind} at {corner}, {float(temp):g} C")
    return table


class Table:
    """Device table of one kind at one corner and temperature."""

    def __init__(self, path, arrays):
        self.path = path
        needed = ("kind", "lengths", "w_ref", "vgs", "vds", "vbs", *QUANTITIES)
        missing = [name for name in needed if name not in arrays]
        if missing:
            raise TableError(f"{path}: no {', '.join(missing)} in the table")
        self.kind = str(arrays["kind"])
        if self.kind not in ALL_KINDS:
            raise TableError(f"{path}: unknown device kind {self.kind}")
        self.sign = ALL_KINDS[self.kind].sign
        self.lengths = [float(value) for value in arrays["lengths"]]
        self.w_ref = float(arrays["w_ref"])

        # a bitcell table holds one entry per drawn width, none of which scales
        self.widths = None
        if self.kind in CELL_KINDS:
            if "widths" not in arrays:
                raise TableError(f"{path}: no widths in the bitcell table")
            self.widths = [float(value) for value in arrays["widths"]]
            if len(self.widths) != len(self.lengths):
                raise TableError(f"{path}: {len(self.widths)} widths for {len(self.lengths)} entries")
        self.axes = (arrays["vbs"], arrays["vds"], arrays["vgs"])
        shape = (len(self.lengths), *(len(axis) for axis in self.axes))
        self.values = {}
        for name in QUANTITIES:
            values = arrays[name]
            if values.shape != shape:
                raise TableError(f"{path}: {name} has shape {values.shape}, {shape} expected")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {name} holds values that are not finite")
            self.values[name] = values
        self._interpolators = {}

    def sense(self, vgs, vds, vbs):
        """Terminal voltages as ngspice gives them, in the table's n-channel sense."""
        return self.sign * vgs, self.sign * vds, self.sign * vbs

    def index_of(self, l, w=None):
        if self.widths is not None:
            for index, (length, width) in enumerate(zip(self.lengths, self.widths)):
                if abs(length - l) < 1e-6 and abs(width - w) < 1e-6:
                    return index
            raise TableError(
                f"W/L = {w:g}/{l:g} um is not in the {self.kind} table"
                f" ({', '.join(f'{x:g}/{y:g}' for x, y in zip(self.widths, self.lengths))})"
            )
        for index, length in enumerate(self.lengths):
            if abs(length - l) < 1e-6:
                return index
        raise TableError(
            f"L = {l:g} um is not in the {self.kind} table ({', '.join(f'{x:g}' for x in self.lengths)})"
        )

    def interpolator(self, index, name):
        key = (index, name)
        if key not in self._interpolators:
            values = self.values[name][index].astype(float)
            # currents and conductances spread over decades in weak inversion
            if np.all(values > 0):
                grid, scale = np.log(values), "log"
            elif name == "ib":
                grid, scale = np.arcsinh(values / BULK_SCALE), "asinh"
            else:
                grid, scale = values, "linear"
            function = RegularGridInterpolator(self.axes, grid, bounds_error=True)
            self._interpolators[key] = (function, scale)
        return self._interpolators[key]

    def at(self, l, w, vgs, vds, vbs, fingers=1):
        """ID, gm, gmb, gds, cgg, cbb and bulk current of fingers of width w, as magnitudes."""
        index = self.index_of(l, w)
        low, high = W_BAND
        if self.widths is None and not low - 1e-9 <= w <= high + 1e-9:
            raise TableError(f"finger width {w:g} um is outside {low:g} um to {high:g} um, where the table scales")
        factor = fingers if self.widths is not None else w * fingers / self.w_ref
        if fingers < 1 or int(fingers) != fingers:
            raise TableError(f"{fingers} fingers is not a positive whole number")
        point = self.sense(vgs, vds, vbs)[::-1]
        for value, axis, name in zip(point, self.axes, ("VBS", "VDS", "VGS")):
            low, high = float(axis[0]), float(axis[-1])
            if not low - 1e-9 <= value <= high + 1e-9:
                raise RangeError(
                    f"{name} = {value:g} V ({self.kind} sense) is outside the table, {low:g} V to {high:g} V"
                )
        clipped = tuple(min(max(value, float(axis[0])), float(axis[-1])) for value, axis in zip(point, self.axes))
        result = {}
        for name in QUANTITIES:
            function, scale = self.interpolator(index, name)
            value = float(function(clipped))
            if scale == "log":
                value = np.exp(value)
            elif scale == "asinh":
                value = np.sinh(value) * BULK_SCALE
            result[name] = float(value) * factor
        return result

    def dtmos_vsg(self, l, w, current, vsd=None, vin=0.0, fingers=1):
        """VSG at which pfet fingers with their bulk on their gate draw current at their drain.

        The drain sits vsd below the source, or on vss with the gate at vin when vsd is None,
        as in a source follower (VSD = vin + VSG).
        """
        if self.kind != "pfet":
            raise TableError(f"a DTMOS point is a pfet's, not an {self.kind}'s")
        vbs, vds, vgs = self.axes
        low = max(float(vgs[0]), float(vbs[0]), float(vds[0]) - vin if vsd is None else 0.0)
        high = min(float(vgs[-1]), float(vbs[-1]), float(vds[-1]) - vin if vsd is None else math.inf)

        def excess(vsg):
            drain = vin + vsg if vsd is None else vsd
            return self.at(l, w, -vsg, -drain, -vsg, fingers)["id"] - current

        if excess(low) > 0:
            raise RangeError(f"{current * 1e6:.4g} uA flows below VSG = {low:g} V, the low edge of the table")
        if excess(high) < 0:
            raise RangeError(f"{current * 1e6:.4g} uA needs more than {high:g} V of forward bulk bias, past the table")
        return brentq(excess, low, high, xtol=1e-6)
