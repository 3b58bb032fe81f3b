import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from . import tables

# bias of the fit: moderate inversion at zero VBS, saturated
GM_ID = 10.0
VDS = 0.9
VBS_RANGE = (-0.3, 0.3)
CHART_LENGTHS = {"pfet": (0.25, 1.0, 8.0), "nfet": (0.5, 3.0, 8.0)}


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Fit:
    kind: str
    corner: str
    temp: float
    l: float
    vgs: float
    gamma: float
    two_phi: float
    error: float


def ratio(vbs, gamma, two_phi):
    """gmb/gm of eq. 1 with beta taken as gm^2 / (2 ID)."""
    return gamma / (2 * np.sqrt(two_phi - np.asarray(vbs)))


def fit_points(vbs, gm, gmb):
    vbs, gm, gmb = (np.asarray(values, dtype=float) for values in (vbs, gm, gmb))
    if len(vbs) < 3 or np.any(gm <= 0) or np.any(gmb <= 0) or not np.all(np.isfinite(gmb)):
        raise FitError("the fit needs three or more points of positive gm and gmb")
    measured = gmb / gm
    floor = float(np.max(vbs)) + 0.02
    try:
        (gamma, two_phi), _ = curve_fit(
            ratio, vbs, measured, p0=(0.5, max(0.8, floor + 0.2)), bounds=((1e-3, floor), (10.0, 5.0)), maxfev=10000
        )
    except (RuntimeError, ValueError) as error:
        raise FitError(f"eq. 1 did not fit: {error}") from error
    error = float(np.max(np.abs(ratio(vbs, gamma, two_phi) / measured - 1)))
    return float(gamma), float(two_phi), error


def bias_index(table, index):
    """Gate voltage where gm/ID falls to GM_ID at zero VBS."""
    vbs = list(np.round(table.axes[0], 6))
    vds = list(np.round(table.axes[1], 6))
    if 0.0 not in vbs or VDS not in vds:
        raise FitError(f"{table.path}: no VBS = 0 or VDS = {VDS} V in the table")
    row = (index, vbs.index(0.0), vds.index(VDS))
    efficiency = table.values["gm"][row] / table.values["id"][row]
    # leakage holds gm/ID low near VGS = 0, so search above the weak-inversion peak
    peak = int(np.argmax(efficiency))
    below = np.nonzero(efficiency[peak:] <= GM_ID)[0]
    if len(below) == 0:
        raise FitError(f"{table.path}: gm/ID stays above {GM_ID} at L = {table.lengths[index]:g} um")
    return peak + int(below[0])


def fit_table(table, l, corner="", temp=math.nan):
    index = table.index_of(l)
    gate = bias_index(table, index)
    vbs = np.round(table.axes[0], 6)
    drain = list(np.round(table.axes[1], 6)).index(VDS)
    inside = (vbs >= VBS_RANGE[0] - 1e-9) & (vbs <= VBS_RANGE[1] + 1e-9)
    gm = table.values["gm"][index, inside, drain, gate]
    gmb = table.values["gmb"][index, inside, drain, gate]
    gamma, two_phi, error = fit_points(vbs[inside], gm, gmb)
    return Fit(table.kind, corner, temp, l, float(table.axes[2][gate]), gamma, two_phi, error)


def fit_all(folder=tables.FOLDER, corners=tables.CORNERS, temps=tables.TEMPS):
    fits = []
    for kind in tables.KINDS:
        for corner in corners:
            for temp in temps:
                table = tables.load(kind, corner, temp, folder)
                fits += [fit_table(table, l, corner, temp) for l in table.lengths]
    return fits


def report(fits):
    lines = [f"{'kind':<5} {'corner':<6} {'temp':>5} {'L um':>6} {'VGS':>6} {'gamma':>7} {'2phiF':>7} {'error':>7}"]
    for fit in fits:
        lines.append(
            f"{fit.kind:<5} {fit.corner:<6} {fit.temp:5.0f} {fit.l:6.2f} {fit.vgs:6.3f}"
            f" {fit.gamma:7.3f} {fit.two_phi:7.3f} {fit.error:7.1%}"
        )
    worst = max(fits, key=lambda fit: fit.error)
    lines.append(
        f"worst fit error {worst.error:.1%} ({worst.kind}, {worst.corner}, {worst.temp:g} C, L = {worst.l:g} um)"
    )
    return "\n".join(lines)


def csv(fits):
    lines = ["kind,corner,temp,l_um,vgs_v,gamma_sqrtv,two_phi_v,error"]
    for fit in fits:
        lines.append(
            f"{fit.kind},{fit.corner},{fit.temp:g},{fit.l:g},{fit.vgs:g},{fit.gamma:.4f},{fit.two_phi:.4f},{fit.error:.4f}"
        )
    return "\n".join(lines) + "\n"


def chart(folder, path, fits, corner="tt", temp=27, lengths=CHART_LENGTHS, command="python -m blubuffersizer fit"):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.8), constrained_layout=True)
    for axis, kind in zip(axes, tables.KINDS):
        table = tables.load(kind, corner, temp, folder)
        vbs = np.asarray(table.axes[0])
        drain = list(np.round(table.axes[1], 6)).index(VDS)
        for l in lengths[kind]:
            index = table.index_of(l)
            gate = bias_index(table, index)
            fit = next(
                fit for fit in fits if (fit.kind, fit.corner, fit.temp, fit.l) == (kind, corner, temp, l)
            )
            current = table.values["id"][index, :, drain, gate]
            gm = table.values["gm"][index, :, drain, gate]
            gmb = table.values["gmb"][index, :, drain, gate]
            line = axis.plot(vbs, gmb / current, "o", markersize=3, label=f"L = {l:g} um, table")[0]
            inside = vbs < fit.two_phi - 0.05
            axis.plot(
                vbs[inside],
                ratio(vbs[inside], fit.gamma, fit.two_phi) * gm[inside] / current[inside],
                "-",
                color=line.get_color(),
                label=f"eq. 1, gamma {fit.gamma:.2f}, 2phiF {fit.two_phi:.2f} V",
            )
        axis.axvspan(*VBS_RANGE, color="0.92", zorder=0)
        axis.set_title(f"{tables.KINDS[kind].model}, {corner}, {temp} C")
        axis.set_xlabel("forward VBS (V)")
        axis.set_ylabel("gmb/ID (1/V)")
        axis.legend(fontsize=7)
    figure.savefig(path, dpi=110, metadata={"Description": f"generated by {command}"})
    pyplot.close(figure)
    return Path(path)
