"""Figures of the whole-channel benches, read from the waveforms that a deck writes with wrdata."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from traces import TraceError, read_trace  # noqa: E402

ELECTRON_CHARGE = 1.602176634e-19
FEEDBACK_CAPACITANCE = 25e-15
VOLTS_PER_ELECTRON = ELECTRON_CHARGE / FEEDBACK_CAPACITANCE
FULL_SCALE = 1.2
SAMPLE_DELAY = 0.8e-6
GROUP_GAP = 1.0e-6

READ_COLUMNS = ("step", "shout", "out", "trk_n", "rd", "valid", "trig_out", "vddd")
PILEUP_COLUMNS = READ_COLUMNS + ("pileup",)
TRIGGER_COLUMNS = ("step", "trig_out", "vddd")
POWER_COLUMNS = ("vdd", "supply_current", "vddd", "logic_current")


class MeasurementError(Exception):
    pass


def read_waveforms(path, columns):
    """Read the named columns, and time, of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        return read_trace(path, ["time", *columns])
    except TraceError as error:
        raise MeasurementError(str(error)) from None


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"sample time {when:.4g} s lies outside the record")
    return float(np.interp(when, time, signal))


def find_steps(time, step, volts_per_electron=VOLTS_PER_ELECTRON):
    """Charge steps of the preamplifier source: (time of the half-way point, electrons)."""
    rising = np.diff(step) > 1e-9
    steps = []
    i = 0
    while i < len(rising):
        if not rising[i]:
            i += 1
            continue
        start = i
        while i < len(rising) and rising[i]:
            i += 1
        low, high = step[start], step[i]
        half = crossings(time[start:i + 1], step[start:i + 1], 0.5 * (low + high))
        electrons = (high - low) / volts_per_electron
        if electrons > 1.0:
            steps.append((float(half[0]), float(electrons)))
    return steps


def group_steps(steps, gap=GROUP_GAP):
    """Steps closer than the gap form one group (a pile-up pair or a lone pulse)."""
    groups = []
    for step in steps:
        if groups and step[0] - groups[-1][-1][0] < gap:
            groups[-1].append(step)
        else:
            groups.append([step])
    return groups


def read_groups(waves):
    """For each group of steps, the reads that follow it and what they hold."""
    time = waves["time"]
    level = 0.5 * float(np.median(waves["vddd"]))
    steps = find_steps(time, waves["step"])
    if not steps:
        raise MeasurementError("the preamplifier source has no step")
    groups = group_steps(steps)
    read_starts = crossings(time, waves["rd"], level, rising=True)
    read_ends = crossings(time, waves["rd"], level, rising=False)
    write_starts = crossings(time, waves["trk_n"], level, rising=True)
    valid_starts = crossings(time, waves["valid"], level, rising=True)
    valid_ends = crossings(time, waves["valid"], level, rising=False)
    trigger_edges = crossings(time, waves["trig_out"], level, rising=True)
    pileup_edges = crossings(time, waves["pileup"], level, rising=True) if "pileup" in waves else None

    results = []
    for number, group in enumerate(groups):
        begin = group[0][0]
        end = groups[number + 1][0][0] if number + 1 < len(groups) else time[-1]
        reads = []
        for start in read_starts[(read_starts > begin) & (read_starts < end)]:
            finish = read_ends[read_ends > start]
            valid_on = valid_starts[(valid_starts > start) & (valid_starts < end)]
            if len(finish) == 0 or len(valid_on) == 0:
                raise MeasurementError(f"the read at {start:.4g} s has no end or no VALID")
            valid_off = valid_ends[valid_ends > valid_on[0]]
            if len(valid_off) == 0:
                raise MeasurementError(f"VALID at {valid_on[0]:.4g} s never falls")
            peak_window = (time >= begin) & (time <= start)
            peak = float(np.max(waves["shout"][peak_window]))
            held = value_at(time, waves["out"], start + SAMPLE_DELAY)
            in_valid = (time >= valid_on[0]) & (time <= valid_off[0])
            if not np.any(in_valid):
                raise MeasurementError(f"the read at {start:.4g} s has no samples")
            worst = float(np.max(np.abs(waves["out"][in_valid] - peak)))
            reads.append({"start": float(start), "end": float(finish[0]), "held": held, "peak": peak,
                          "worst_valid_error": worst})
        writes = write_starts[(write_starts > begin) & (write_starts < end)]
        results.append({
            "steps": group,
            "reads": reads,
            "write_delay": float(writes[0] - begin) if len(writes) else math.nan,
            "triggers": int(np.sum((trigger_edges > begin) & (trigger_edges < end))),
            "pileups": None if pileup_edges is None
            else int(np.sum((pileup_edges > begin) & (pileup_edges < end))),
        })
    return results


def least_squares(charge, held):
    charge = np.asarray(charge, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(charge) < 2 or np.ptp(charge) == 0:
        raise MeasurementError("a line needs two different charges")
    slope, offset = np.polyfit(charge, held, 1)
    return float(slope), float(offset)


def linearity_pct(charge, held, full_scale=FULL_SCALE):
    slope, offset = least_squares(charge, held)
    residual = np.asarray(held) - (offset + slope * np.asarray(charge))
    return float(np.max(np.abs(residual)) / full_scale * 100.0)


def single_reads(groups, count):
    """The first read of each of the first count groups, which must each hold one pulse and one read."""
    chosen = []
    for group in groups[:count]:
        if len(group["steps"]) != 1 or len(group["reads"]) != 1:
            raise MeasurementError(
                f"the pulse at {group['steps'][0][0]:.4g} s gave {len(group['reads'])} reads")
        chosen.append((group["steps"][0][1], group["reads"][0]))
    if len(chosen) != count:
        raise MeasurementError(f"{count} pulses expected, {len(chosen)} found")
    return chosen


def channel_figures(groups):
    """Three pulses for the gain, then one pulse right after a long read."""
    if len(groups) != 5:
        raise MeasurementError(f"the channel bench has five pulses, {len(groups)} found")
    reads = single_reads(groups[:3], 3)
    slope, _ = least_squares([q for q, _ in reads], [r["held"] for q, r in reads])
    long_read = single_reads(groups[3:4], 1)[0][1]
    late_step = groups[4]["steps"][0][0]
    late = single_reads(groups[4:], 1)[0][1]
    delays = [group["write_delay"] for group in groups if not math.isnan(group["write_delay"])]
    if len(delays) != len(groups):
        raise MeasurementError("a pulse started no write")
    return {
        "gain_uv_per_e": slope * 1e6,
        "held_error_after_long_read_mv": abs(late["held"] - late["peak"]) * 1e3,
        "long_read_us": (long_read["end"] - long_read["start"]) * 1e6,
        "step_after_long_read_us": (late_step - long_read["end"]) * 1e6,
        "write_delay_us": max(delays) * 1e6,
    }


def linearity_figures(groups):
    reads = single_reads(groups, len(groups))
    charge = [q for q, _ in reads]
    held = [r["held"] for _, r in reads]
    slope, _ = least_squares(charge, held)
    return {
        "linearity_pct": linearity_pct(charge, held),
        "linearity_gain_uv_per_e": slope * 1e6,
        "reads": len(reads),
    }


def pair_seen(group):
    """A close pair counts only when the sequencer saw both pulses: a PILEUP pulse or two TRIG_OUT edges."""
    if group["pileups"] is None:
        raise MeasurementError("the record has no PILEUP trace")
    return group["pileups"] >= 1 or group["triggers"] >= 2


def close_reads(pairs):
    """Reads after close pairs, or None when a pair went unseen, so that no read proves nothing."""
    if not all(pair_seen(pair) for pair in pairs):
        return None
    return sum(len(pair["reads"]) for pair in pairs)


def pileup_figures(groups):
    """Close 5000 e pair, far 5000 e pair, close 10000 e pair, then close pairs of small pulses.

    A close-pair figure is None (printed as failed) when one of its pairs gave neither a PILEUP
    pulse nor two TRIG_OUT edges.
    """
    if len(groups) < 5:
        raise MeasurementError(f"the pileup bench has at least five groups, {len(groups)} found")
    close, far_first, far_second, full_scale = groups[:4]
    if len(close["steps"]) != 2 or len(full_scale["steps"]) != 2:
        raise MeasurementError("the close pairs were not found as pairs")
    far = single_reads([far_first, far_second], 2)
    small = groups[4:]
    if any(len(group["steps"]) != 2 for group in small):
        raise MeasurementError("a small pair was not found as a pair")
    return {
        "reads_close": close_reads([close]),
        "held_error_far_mv": max(abs(r["held"] - r["peak"]) for _, r in far) * 1e3,
        "reads_close_full_scale": close_reads([full_scale]),
        "reads_close_small": close_reads(small),
    }


def trigger_figures(waves):
    """A staircase of rising charge: the smallest charge that gives a trigger, and misses above it."""
    time = waves["time"]
    level = 0.5 * float(np.median(waves["vddd"]))
    steps = find_steps(time, waves["step"])
    if not steps:
        raise MeasurementError("the preamplifier source has no step")
    triggers = crossings(time, waves["trig_out"], level, rising=True)
    ends = [t for t, _ in steps[1:]] + [time[-1]]
    fired = [(q, int(np.sum((triggers > t) & (triggers < end)))) for (t, q), end in zip(steps, ends)]
    if any(b <= a for (a, _), (b, _) in zip(fired, fired[1:])):
        raise MeasurementError("staircase charges must rise")
    firing = [q for q, count in fired if count > 0]
    if not firing:
        raise MeasurementError("no step gave a trigger")
    threshold = firing[0]
    missed = sum(1 for q, count in fired if q >= threshold and count != 1)
    return {"threshold_e": threshold, "missed_triggers": missed}


def power_figures(waves):
    """Mean power drawn from both supplies; a supply current is negative when it is drawn."""
    time = waves["time"]
    if time[-1] <= time[0]:
        raise MeasurementError("the record has no length")
    drawn = -(waves["vdd"] * waves["supply_current"] + waves["vddd"] * waves["logic_current"])
    energy = float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(time)))
    return {"power_mw": energy / (time[-1] - time[0]) * 1e3}


BENCHES = {
    "channel": (READ_COLUMNS, lambda waves: channel_figures(read_groups(waves))),
    "linearity": (READ_COLUMNS, lambda waves: linearity_figures(read_groups(waves))),
    "pileup": (PILEUP_COLUMNS, lambda waves: pileup_figures(read_groups(waves))),
    "trigger": (TRIGGER_COLUMNS, trigger_figures),
    "power": (POWER_COLUMNS, power_figures),
}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: channel_read.py {{{'|'.join(BENCHES)}}} WAVEFORM_FILE", file=sys.stderr)
        return 2
    path = argv[2]
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    try:
        columns, measure = BENCHES[argv[1]]
        figures = measure(read_waveforms(path, columns))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is None:
            print(f"error: {name} has a pair that the sequencer never saw", file=sys.stderr)
            print(f"{name} = failed")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
