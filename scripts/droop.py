"""Droop of the held output over an extended read: OUT 11 us into each read against OUT 1 us into it."""

import argparse
import os

from traces import TraceError, fail, logic_intervals, read_trace, run_folder, value_at


def droops(trace, held, tolerance=0.010, first=1e-6, last=11e-6):
    """Per read: OUT at its start plus first, and OUT at its start plus last less that, in volts.

    The value at first must lie within the tolerance of the read's nominal held value, so that a core that
    acquired nothing, or a wrong pulse, cannot pass as a flat hold.
    """
    time = trace["time"]
    reads = logic_intervals(time, trace["rd_logic"])
    if not reads:
        raise TraceError("no complete read")
    if len(reads) != len(held):
        raise TraceError(f"{len(held)} reads expected, {len(reads)} found")
    results = []
    for (start, end), nominal in zip(reads, held):
        if end < start + last:
            raise TraceError(f"read at {start:.4g} s lasts {end - start:.4g} s, shorter than {last:.4g} s")
        value = value_at(time, trace["out"], start + first)
        if abs(value - nominal) > tolerance:
            raise TraceError(f"read at {start:.4g} s holds {value:.4f} V, nominal {nominal:.4f} V")
        results.append((value, value_at(time, trace["out"], start + last) - value))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", nargs="?", default=os.path.join(run_folder(), "droop_trace.txt"))
    parser.add_argument("--baseline", type=float, required=True, help="input level between pulses, in V")
    parser.add_argument("--full-scale", type=float, required=True, help="in V")
    parser.add_argument("--fractions", type=float, nargs="+", required=True, help="of full scale, pulse by pulse")
    parser.add_argument("--tolerance", type=float, default=0.010, help="on the held value, in V")
    arguments = parser.parse_args()
    held = [arguments.baseline + fraction * arguments.full_scale for fraction in arguments.fractions]
    try:
        results = droops(read_trace(arguments.trace, ["time", "out", "rd_logic"]), held, arguments.tolerance)
    except TraceError as error:
        fail(str(error))
    for number, (value, change) in enumerate(results, start=1):
        print(f"droop_held_{number}_v = {value:.6f}")
        print(f"droop_{number}_mv = {change * 1e3:.4f}")
    print(f"droop_mv = {max(abs(change) for _, change in results) * 1e3:.4f}")


if __name__ == "__main__":
    main()
