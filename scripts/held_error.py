"""Held-peak error of the stretcher: read output against the peak at the stretcher input."""

import argparse
import os

import numpy as np

from traces import TraceError, fail, logic_intervals, read_trace, run_folder, value_at


def held_errors(trace, heights, step_lead, tolerance=0.2, sample_delay=0.8e-6, write_span=0.7e-6):
    """Per pulse: input peak, input height, worst error over the VALID window and error at the sample point.

    The peak is taken over the write and gap before each read (write_span), because the tail of a large
    pulse before them can stand higher than the peak of a small pulse that follows it. The height is the
    peak less the input at the step, step_lead before the read, and it must lie within the tolerance of the
    pulse's nominal height, so that a shaper that never moved cannot pass.
    """
    time = trace["time"]
    reads = logic_intervals(time, trace["rd_logic"])
    windows = logic_intervals(time, trace["valid"])
    if not windows:
        raise TraceError("no complete VALID window")
    if len(windows) != len(heights):
        raise TraceError(f"{len(heights)} pulses expected, {len(windows)} VALID windows found")
    results = []
    previous_end = time[0]
    for (valid_start, valid_end), nominal in zip(windows, heights):
        starts = [start for start, end in reads if start <= valid_start <= end]
        if not starts:
            raise TraceError(f"VALID at {valid_start:.4g} s lies outside every read")
        read_start = starts[0]
        before = (time >= max(previous_end, read_start - write_span)) & (time <= read_start)
        if not np.any(before):
            raise TraceError(f"no input samples before the read at {read_start:.4g} s")
        peak = np.max(trace["st_in"][before])

        # Input pulse against its nominal height
        height = peak - value_at(time, trace["st_in"], read_start - step_lead)
        if abs(height - nominal) > tolerance * nominal:
            raise TraceError(f"the input before the read at {read_start:.4g} s rose {height * 1e3:.1f} mV, "
                             f"nominal {nominal * 1e3:.1f} mV")

        inside = (time >= valid_start) & (time <= valid_end)
        if not np.any(inside):
            raise TraceError(f"no samples in the VALID window at {valid_start:.4g} s")
        worst = np.max(np.abs(trace["out"][inside] - peak))
        sample = value_at(time, trace["out"], read_start + sample_delay) - peak
        results.append((peak, height, worst, sample))
        previous_end = valid_end
    return results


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
    heights = [charge * arguments.volts_per_electron for charge in arguments.electrons]
    if not heights or min(heights) <= 0:
        fail("nominal heights must be positive")
    try:
        trace = read_trace(arguments.trace, ["time", "st_in", "out", "valid", "rd_logic"])
        results = held_errors(trace, heights, arguments.step_lead, arguments.tolerance, arguments.sample_delay,
                              arguments.write_span)
    except TraceError as error:
        fail(str(error))
    for number, (peak, height, worst, sample) in enumerate(results, start=1):
        print(f"held_peak_{number}_v = {peak:.6f}")
        print(f"held_input_height_{number}_v = {height:.6f}")
        print(f"held_error_{number}_mv = {worst * 1e3:.4f}")
        print(f"held_error_sample_{number}_mv = {sample * 1e3:.4f}")
    print(f"held_error_mv = {max(worst for _, _, worst, _ in results) * 1e3:.4f}")
    print(f"held_error_sample_mv = {max(abs(sample) for _, _, _, sample in results) * 1e3:.4f}")


if __name__ == "__main__":
    main()
