"""Reading of ngspice wrdata traces and edge finding, shared by the stretcher scripts."""

import os
import sys

import numpy as np


class TraceError(Exception):
    pass


def run_folder():
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def read_table(path):
    """Header and numpy rows of a wrdata file with vector names."""
    if not os.path.isfile(path):
        raise TraceError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise TraceError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise TraceError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: values that are not finite")
    return header, data


def read_trace(path, columns):
    """Return a dict of numpy arrays for the named columns of a transient wrdata file."""
    header, data = read_table(path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise TraceError(f"{path}: missing columns {' '.join(missing)}")
    if "time" not in header:
        raise TraceError(f"{path}: no time column")
    if np.any(np.diff(data[:, header.index("time")]) <= 0):
        raise TraceError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in columns}


def logic_intervals(time, level):
    """Complete high intervals of a logic trace, as (rise, fall) times at half its swing."""
    low, high = np.min(level), np.max(level)
    if high - low < 0.5:
        raise TraceError("logic trace never switches")
    threshold = 0.5 * (low + high)
    above = level > threshold
    edges = np.flatnonzero(np.diff(above.astype(int)))
    crossings = []
    for index in edges:
        fraction = (threshold - level[index]) / (level[index + 1] - level[index])
        crossings.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    intervals = []
    rise = None
    for moment, rising in crossings:
        if rising:
            rise = moment
        elif rise is not None:
            intervals.append((rise, moment))
            rise = None
    return intervals


def value_at(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise TraceError(f"time {moment:.4g} s lies outside the trace")
    return float(np.interp(moment, time, values))


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
