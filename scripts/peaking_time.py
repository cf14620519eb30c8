"""Peaking time of a shaper pulse, from the step's 50% point to the output maximum."""

import numpy as np


def load_waveforms(path):
    """Time, step and output columns from an ngspice wrdata file of two vectors."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != 4:
        raise ValueError(f"{path}: expected 4 columns (time step time output)")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the two vectors have different time points")
    return data[:, 0], data[:, 1], data[:, 3]


def step_midpoint(time, step):
    """Time at which a rising step crosses halfway between its first and last value."""
    start, end = step[0], step[-1]
    if not end > start:
        raise ValueError("the input step does not rise")
    half = 0.5 * (start + end)
    above = np.nonzero(step >= half)[0]
    i = int(above[0])
    if i == 0:
        raise ValueError("the input step starts above its midpoint")
    fraction = (half - step[i - 1]) / (step[i] - step[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def output_maximum(time, output):
    """Time of the output maximum, refined by a parabola through three samples."""
    i = int(np.argmax(output))
    if i == 0 or i == len(output) - 1:
        raise ValueError("the output maximum lies at the edge of the record")
    t = time[i - 1:i + 2]
    y = output[i - 1:i + 2]
    curvature, slope, _ = np.polyfit(t - t[1], y, 2)
    if curvature >= 0:
        return time[i]
    return t[1] - slope / (2.0 * curvature)


def peaking_time(time, step, output):
    """Peaking time of a positive pulse in seconds."""
    time = np.asarray(time, dtype=float)
    step = np.asarray(step, dtype=float)
    output = np.asarray(output, dtype=float)
    if not (len(time) == len(step) == len(output)) or len(time) < 5:
        raise ValueError("waveforms of unequal or too short length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    start = step_midpoint(time, step)
    after = time >= start
    baseline = np.interp(start, time, output)
    excursion = output[after] - baseline
    if excursion.max() <= -excursion.min():
        raise ValueError("the output pulse is not positive")
    return output_maximum(time[after], output[after]) - start


def peaking_time_from_file(path):
    """Peaking time in seconds of the pulse that a wrdata file holds."""
    return peaking_time(*load_waveforms(path))


def nearest_code(peaking_times, target):
    """Trim code whose peaking time lies nearest the target; the lower code wins a tie."""
    if not peaking_times:
        raise ValueError("no peaking times to choose from")
    return min(sorted(peaking_times), key=lambda code: abs(peaking_times[code] - target))
