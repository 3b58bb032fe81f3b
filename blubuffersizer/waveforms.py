import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform was written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time" or len(header) < 2:
        raise WaveformError(f"{path}: the first line must name time and the traces, not {' '.join(lines[0])}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(fields)} columns, the header {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}: line {number} is not numbers") from error
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise WaveformError(f"{path}: {len(rows)} samples, too few for a waveform")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    columns = dict(zip(header, data))
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no trace {', '.join(missing)}")
    return columns["time"], [columns[name.lower()] for name in names]


def thd(time, value, frequency, periods=5, settle=1, harmonics=9, density=20):
    """Distortion in percent over the last periods of a record, from the second to the (harmonics + 1)th harmonic.

    The record must hold settle periods before the window, and sample the highest
    harmonic at least density times per period.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    for name, count in (("periods", periods), ("harmonics", harmonics)):
        if count < 1:
            raise WaveformError(f"{name} must be 1 or more, not {count}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"frequency {frequency} is not a positive number")
    period = 1.0 / frequency
    end = time[-1]
    start = end - periods * period
    covered = (end - time[0]) / period
    if covered < periods + settle - 1e-9:
        raise WaveformError(
            f"the record spans {covered:.3f} periods; {settle} to settle and {periods} to judge are needed"
        )
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    coarsest = float(np.max(np.diff(time[first:])))
    finest = period / ((harmonics + 1) * density)
    if coarsest > finest * (1 + 1e-9):
        raise WaveformError(
            f"a step of {coarsest:.4g} s in the window; harmonic {harmonics + 1} needs steps of {finest:.4g} s or less"
        )

    # a whole number of periods on a uniform grid puts every harmonic on its own bin
    count = periods * 64 * (harmonics + 1)
    grid = start + np.arange(count) * (periods * period / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) * 2 / count
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise WaveformError("the record holds no fundamental")
    higher = spectrum[[periods * order for order in range(2, harmonics + 2)]]
    return 100.0 * math.sqrt(float(np.sum(higher**2))) / float(fundamental)


def crossing(time, value, level, after):
    """First time after the given time at which value passes level, linearly interpolated, or None."""
    index = np.searchsorted(time, after, side="right")
    relative = value[index - 1 :] - level
    sign = np.sign(relative[0]) if relative[0] != 0 else 0
    if sign == 0:
        return float(max(time[index - 1], after))
    passed = np.nonzero(np.sign(relative) != sign)[0]
    if passed.size == 0:
        return None
    right = index - 1 + passed[0]
    left = right - 1
    fraction = (level - value[left]) / (value[right] - value[left])
    return float(max(time[left] + fraction * (time[right] - time[left]), after))


def edges(time, drive, tolerance=0.01):
    """Steps of a drive through its midpoint, each as (departure, sense), and the drive's swing.

    The departure is the last sample before the midpoint at which the drive still lies
    within tolerance times the swing of its level before the step, so a step is judged
    from before anything that the input edge couples across.
    """
    low, high = float(np.min(drive)), float(np.max(drive))
    if not high > low:
        raise WaveformError("the input does not step")
    middle = (low + high) / 2
    above = drive > middle
    indices = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    previous = 0
    for index in indices:
        level = drive[(previous + index) // 2]
        near = np.nonzero(np.abs(drive[previous : index + 1] - level) <= tolerance * (high - low))[0]
        departure = previous + near[-1] if near.size else index
        found.append((float(time[departure]), 1 if above[index + 1] else -1))
        previous = index + 1
    return found, high - low


def slew(time, drive, response, low=0.1, high=0.9, follow=0.5, settled=0.02, tail=0.1):
    """Slowest 10 % to 90 % slope of the response in V/s over the rising and the falling steps of the drive.

    Each step is judged from the response where the drive departs to its value where
    the drive departs for the next step (or at the end), which must be settled: its
    spread over the last tail of the step at most settled times the step, and the step
    at least follow times the drive's.
    """
    time, drive, response = (np.asarray(array, float) for array in (time, drive, response))
    found, swing = edges(time, drive)
    senses = {sense for _, sense in found}
    if senses != {1, -1}:
        raise WaveformError("the input must step both up and down")
    slopes = {1: [], -1: []}
    bounds = [edge for edge, _ in found] + [float(time[-1])]
    for (edge, sense), stop in zip(found, bounds[1:]):
        begin = float(np.interp(edge, time, response))
        final = float(np.interp(stop, time, response))
        step = final - begin
        if step * sense <= 0 or abs(step) < follow * swing:
            raise WaveformError(
                f"the output moves {step * 1e3:.1f} mV after the edge at {edge * 1e6:.3f} us"
                f" against an input step of {sense * swing * 1e3:.1f} mV"
            )
        window = (time >= stop - tail * (stop - edge)) & (time <= stop)
        spread = float(np.ptp(response[window])) if np.count_nonzero(window) > 1 else 0.0
        if spread > settled * abs(step):
            raise WaveformError(
                f"the output is not settled before {stop * 1e6:.3f} us ({spread * 1e3:.2f} mV over the last"
                f" {tail:.0%} of the step, more than {settled:.0%} of it)"
            )
        first = crossing(time, response, begin + low * step, edge)
        last = crossing(time, response, begin + high * step, edge)
        if first is None or last is None or not last > first:
            raise WaveformError(f"the output never passes {high:.0%} of the step after the edge at {edge * 1e6:.3f} us")
        slopes[sense].append((high - low) * abs(step) / (last - first))
    rising, falling = min(slopes[1]), min(slopes[-1])
    return rising, falling, min(rising, falling)
