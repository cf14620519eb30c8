"""Phase margin and largest gain of a loop gain sampled over frequency."""

import math

import numpy as np


class LoopError(Exception):
    pass


def check_loop(frequency, loop):
    """Reject a sweep that is empty, unsorted or not finite."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape:
        raise LoopError("frequency and loop gain differ in shape")
    if len(frequency) < 3:
        raise LoopError("fewer than three frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("a frequency or loop gain value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies are not positive and rising")
    return frequency, loop


def unity_crossings(frequency, loop):
    """Frequencies where the loop gain falls through 1, interpolated in log frequency and dB."""
    frequency, loop = check_loop(frequency, loop)
    decibels = 20 * np.log10(np.maximum(np.abs(loop), 1e-300))
    crossings = []
    for index in range(len(frequency) - 1):
        upper, lower = decibels[index], decibels[index + 1]
        if upper >= 0 > lower:
            share = upper / (upper - lower)
            logs = np.log10(frequency[index:index + 2])
            crossings.append((10 ** (logs[0] + share * (logs[1] - logs[0])), index, share))
    return crossings


def phase_margins(frequency, loop):
    """Phase margin at every falling unity crossing, as (frequency, degrees).

    The phase at a crossing is folded into one turn below zero, because the unwrapped phase can jump by a
    turn where a doublet's magnitude dips between two samples.
    """
    frequency, loop = check_loop(frequency, loop)
    margins = []
    for crossing, index, share in unity_crossings(frequency, loop):
        before, after = loop[index], loop[index + 1]
        step = math.degrees(np.angle(after / before))
        phase = math.degrees(np.angle(before)) + share * step
        phase = phase - 360 * math.ceil(phase / 360)
        margins.append((crossing, 180 + phase))
    return margins


def worst_margin(frequency, loop):
    """Smallest phase margin of the loop and its crossing frequency."""
    margins = phase_margins(frequency, loop)
    if not margins:
        raise LoopError("the loop gain never falls through unity")
    return min(margins, key=lambda item: item[1])


def largest_gain_db(frequency, loop, up_to):
    """Largest loop gain in dB from the first point up to the frequency given."""
    frequency, loop = check_loop(frequency, loop)
    inside = frequency <= up_to
    if np.count_nonzero(inside) < 2:
        raise LoopError(f"fewer than two points below {up_to:g} Hz")
    return float(np.max(20 * np.log10(np.maximum(np.abs(loop[inside]), 1e-300))))
