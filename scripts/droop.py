"""Droop of the held output over an extended read: OUT 11 us into each read against OUT 1 us into it."""

import argparse
import os

from traces import TraceError, fail, logic_intervals, read_trace, run_folder, value_at


def droops(trace, first=1e-6, last=11e-6):
    """Per read: OUT at its start plus last, less OUT at its start plus first, in volts."""
    time = trace["time"]
    reads = logic_intervals(time, trace["rd_logic"])
    if not reads:
        raise TraceError("no complete read")
    results = []
    for start, end in reads:
        if end < start + last:
            raise TraceError(f"read at {start:.4g} s lasts {end - start:.4g} s, shorter than {last:.4g} s")
        results.append(value_at(time, trace["out"], start + last) - value_at(time, trace["out"], start + first))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", nargs="?", default=os.path.join(run_folder(), "droop_trace.txt"))
    arguments = parser.parse_args()
    try:
        results = droops(read_trace(arguments.trace, ["time", "out", "rd_logic"]))
    except TraceError as error:
        fail(str(error))
    for number, change in enumerate(results, start=1):
        print(f"droop_{number}_mv = {change * 1e3:.4f}")
    print(f"droop_mv = {max(abs(change) for change in results) * 1e3:.4f}")


if __name__ == "__main__":
    main()
