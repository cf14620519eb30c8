"""Figures of the sequencer's OpenROAD flow: slack at both corners, derate, route violations and power."""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
# A derate measured over less delay than this is not resolved by the report's digits
SHORTEST_MEASURE_NS = 1.0


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"{what}: {error}")
    if not text.strip():
        raise ReportError(f"{what}: {path} is empty")
    return text


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def timing(text):
    """Worst setup and hold slack over both corners, per-corner slacks, and the smallest derate in percent."""
    slacks = {}
    derates = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("slack", "derate"):
            continue
        if fields[0] == "slack":
            match = re.fullmatch(r"slack (setup|hold) (\w+) (\S+)", line.strip())
            if not match:
                raise ReportError(f"timing: garbled line '{line.strip()}'")
            key = (match.group(1), match.group(2))
            table = slacks
            value = number(match.group(3), "timing")
        else:
            match = re.fullmatch(r"derate (early|late) (\w+) (\S+) over (\d+) paths of (\S+) ns", line.strip())
            if not match:
                raise ReportError(f"timing: garbled line '{line.strip()}'")
            key = (match.group(1), match.group(2))
            table = derates
            value = number(match.group(3), "timing")
            measured_ns = number(match.group(5), "timing")
            if measured_ns < SHORTEST_MEASURE_NS:
                raise ReportError(f"timing: the {key[0]} derate at {key[1]} is measured over only {measured_ns} ns")
        if key in table:
            raise ReportError(f"timing: two lines for {' '.join(key)}")
        table[key] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (check, corner) not in slacks:
                raise ReportError(f"timing: no {check} slack at the {corner} corner")
        for sense in ("late", "early"):
            if (sense, corner) not in derates:
                raise ReportError(f"timing: no {sense} derate at the {corner} corner")
    figures = {
        "setup_slack_ns": min(slacks[("setup", corner)] for corner in CORNERS),
        "hold_slack_ns": min(slacks[("hold", corner)] for corner in CORNERS),
        "derate_pct": min(
            min((derates[("late", corner)] - 1.0) * 100.0, (1.0 - derates[("early", corner)]) * 100.0)
            for corner in CORNERS
        ),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[("setup", corner)]
        figures[f"hold_slack_{corner}_ns"] = slacks[("hold", corner)]
    return figures


def route(report, log):
    """Violations left by the detailed router, counted in its final report and checked against its log."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("route: the detailed router did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("route: the log gives no violation count")
    markers = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if markers != int(counts[-1]):
        raise ReportError(f"route: the report lists {markers} violations, the log's last count is {counts[-1]}")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not antennas:
        raise ReportError("route: the log gives no antenna check after routing")
    return {"route_violations": markers + int(antennas[-1]), "antenna_violations": int(antennas[-1])}


def power(text):
    """Total power from OpenSTA's report_power, in microwatts, once activities were annotated."""
    annotated = re.search(r"Annotated (\d+) pin activities", text)
    if not annotated or int(annotated.group(1)) == 0:
        raise ReportError("power: no activity was annotated from the bench")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not total:
        raise ReportError("power: no Total line")
    internal, switching, leakage, watts = (number(value, "power") for value in total.groups())
    if watts <= 0 or abs(internal + switching + leakage - watts) > 1e-3 * watts:
        raise ReportError("power: the Total line does not add up")
    return {"power_uw": watts * 1e6}


def activity(text):
    """Clock and trigger rate of the gate-level bench, which must have read out pulses."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "activity":
            values[fields[1]] = number(fields[2], "activity")
    for key in ("clock_mhz", "record_us", "triggers", "trig_out", "reads"):
        if key not in values:
            raise ReportError(f"activity: no {key}")
    if values["record_us"] <= 0:
        raise ReportError("activity: empty record")
    if values["trig_out"] == 0 or values["reads"] == 0:
        raise ReportError("activity: the netlist gave no trigger output or no read")
    return {
        "clock_mhz": values["clock_mhz"],
        "trigger_rate_kcps": values["triggers"] / values["record_us"] * 1e3,
    }


def printed(name, value):
    """Slack is rounded down, so that a miss never prints as zero; the derate is resolved to 0.01%."""
    if isinstance(value, int):
        return str(value)
    if name.startswith("setup_slack") or name.startswith("hold_slack"):
        return f"{math.floor(value * 1e4) / 1e4:.4f}"
    if name == "derate_pct":
        return f"{value:.2f}"
    return f"{value:.3f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="output of flow/final_timing.tcl")
    parser.add_argument("--route", required=True, help="the detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="the detailed-route step's log")
    parser.add_argument("--power", required=True, help="output of flow/power.tcl")
    parser.add_argument("--activity", required=True, help="output of the gate-level activity bench")
    arguments = parser.parse_args()
    try:
        figures = timing(read_text(arguments.timing, "timing"))
        route_log = read_text(arguments.route_log, "route log")
        try:
            with open(arguments.route) as handle:
                report = handle.read()
        except OSError as error:
            raise ReportError(f"route: {error}")
        figures.update(route(report, route_log))
        figures.update(power(read_text(arguments.power, "power")))
        figures.update(activity(read_text(arguments.activity, "activity")))
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    order = ["setup_slack_ns", "hold_slack_ns", "derate_pct", "route_violations"]
    for name in order + [name for name in figures if name not in order]:
        print(f"{name} = {printed(name, figures[name])}")

if __name__ == "__main__":
    main()
