"""Held-peak error of the stretcher: read output against the peak at the stretcher input."""

import argparse
import os

import numpy as np

from traces import TraceError, fail, logic_intervals, read_trace, run_folder, value_at


def pulses(trace, write_span=0.7e-6):
    """Per VALID window: its read's start, the input peak before that read, and the window.

    The peak is taken over the write and gap before each read (write_span), because the tail of a large
    pulse before them can stand higher than the peak of a small pulse that follows it.
    """
    time = trace["time"]
    reads = logic_intervals(time, trace["rd_logic"])
    windows = logic_intervals(time, trace["valid"])
    if not windows:
        raise TraceError("no complete VALID window")
    found = []
    previous_end = time[0]
    for valid_start, valid_end in windows:
        starts = [start for start, end in reads if start <= valid_start <= end]
        if not starts:
            raise TraceError(f"VALID at {valid_start:.4g} s lies outside every read")
        read_start = starts[0]
        before = (time >= max(previous_end, read_start - write_span)) & (time <= read_start)
        if not np.any(before):
            raise TraceError(f"no input samples before the read at {read_start:.4g} s")
        found.append((read_start, float(np.max(trace["st_in"][before])), valid_start, valid_end))
        previous_end = valid_end
    return found


def held_errors(trace, sample_delay=0.8e-6, write_span=0.7e-6):
    """Per pulse: input peak, worst error over the VALID window and error at the sample point, in volts."""
    time = trace["time"]
    results = []
    for read_start, peak, valid_start, valid_end in pulses(trace, write_span):
        inside = (time >= valid_start) & (time <= valid_end)
        if not np.any(inside):
            raise TraceError(f"no samples in the VALID window at {valid_start:.4g} s")
        worst = np.max(np.abs(trace["out"][inside] - peak))
        sample = value_at(time, trace["out"], read_start + sample_delay) - peak
        results.append((peak, worst, sample))
    return results


def input_heights(trace, nominal, step_lead, tolerance=0.2, write_span=0.7e-6):
    """Height of each input pulse above the input at its step, step_lead before its read, in volts.

    Each height must lie within the tolerance of its nominal height, so that a shaper that never moved, or
    that stands stuck at a rail, cannot pass for a small held error.
    """
    found = pulses(trace, write_span)
    if len(found) != len(nominal):
        raise TraceError(f"{len(nominal)} pulses expected, {len(found)} VALID windows found")
    heights = []
    for (read_start, peak, _, _), expected in zip(found, nominal):
        height = peak - value_at(trace["time"], trace["st_in"], read_start - step_lead)
        if abs(height - expected) > tolerance * expected:
            raise TraceError(f"the input before the read at {read_start:.4g} s rose {height * 1e3:.1f} mV, "
                             f"nominal {expected * 1e3:.1f} mV")
        heights.append(height)
    return heights


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", nargs="?", default=os.path.join(run_folder(), "held_trace.txt"))
    parser.add_argument("--electrons", type=float, nargs="+", required=True, help="charge of each pulse in order")
    parser.add_argument("--volts-per-electron", type=float, required=True, help="nominal gain to the stretcher input")
    parser.add_argument("--step-lead", type=float, required=True, help="time from each step to its read, in s")
    parser.add_argument("--tolerance", type=float, default=0.2, help="allowed part of the nominal height")
    parser.add_argument("--sample-delay", type=float, default=0.8e-6)
    parser.add_argument("--write-span", type=float, default=0.7e-6)
    arguments = parser.parse_args()
    nominal = [charge * arguments.volts_per_electron for charge in arguments.electrons]
    if min(nominal) <= 0:
        fail("nominal heights must be positive")
    try:
        trace = read_trace(arguments.trace, ["time", "st_in", "out", "valid", "rd_logic"])
        heights = input_heights(trace, nominal, arguments.step_lead, arguments.tolerance, arguments.write_span)
        results = held_errors(trace, arguments.sample_delay, arguments.write_span)
    except TraceError as error:
        fail(str(error))
    for number, (height, (peak, worst, sample)) in enumerate(zip(heights, results), start=1):
        print(f"held_peak_{number}_v = {peak:.6f}")
        print(f"held_input_height_{number}_v = {height:.6f}")
        print(f"held_error_{number}_mv = {worst * 1e3:.4f}")
        print(f"held_error_sample_{number}_mv = {sample * 1e3:.4f}")
    print(f"held_error_mv = {max(worst for _, worst, _ in results) * 1e3:.4f}")
    print(f"held_error_sample_mv = {max(abs(sample) for _, _, sample in results) * 1e3:.4f}")


if __name__ == "__main__":
    main()
