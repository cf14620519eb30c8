"""Loop gain of every feedback loop, each broken by a probe in a copy of its block file made at run time."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_gain import LoopError, largest_gain_db, worst_margin  # noqa: E402
from traces import TraceError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit"
HIERARCHY = ["shaper_cr", "shaper_pole", "shaper_mfb", "slow_shaper", "fast_shaper"]
BIAS_SEARCH_LIMIT = 100e6
PROBE = "probe_gate"

# Slow stages at the untrimmed code 3 and at both ends of the trim range, the rest at code 3
SLOW_CODES = (3, 0, 7)


def trim_pins(code):
    """Rail nodes for T0 T1 T2 and T0B T1B T2B."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return " ".join(["vdd" if bit else "0" for bit in bits] + ["0" if bit else "vdd" for bit in bits])


class BlockError(Exception):
    pass


def logical_lines(text):
    """Lines of a SPICE file with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(path, name):
    """The lines of one subcircuit, from .subckt to .ends."""
    lines = logical_lines(Path(path).read_text())
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise BlockError(f"{path}: {len(start)} definitions of {name}")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines[start[0]:end + 1]
    raise BlockError(f"{path}: {name} has no .ends")


def split_comment(line):
    code, _, comment = line.partition("$")
    return code.split(), comment


def rename(lines, name):
    tokens, _ = split_comment(lines[0])
    return [" ".join([".subckt", name] + tokens[2:])] + lines[1:-1] + [f".ends {name}"]


def instance_index(lines, instance):
    found = [i for i, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise BlockError(f"{len(found)} instances named {instance}")
    return found[0]


def with_probe(lines, name, instance, pin):
    """Copy of a subcircuit whose instance has pin number pin fed through a probe source."""
    lines = rename(lines, name)
    index = instance_index(lines, instance)
    tokens, _ = split_comment(lines[index])
    if pin + 1 >= len(tokens):
        raise BlockError(f"{instance} has no pin {pin}")
    driven = tokens[pin + 1]
    tokens[pin + 1] = PROBE
    lines[index] = " ".join(tokens)
    lines.insert(index + 1, f"VPROBE {PROBE} {driven} dc 0 ac 1")
    return lines


def with_cell(lines, name, instance, cell):
    """Copy of a subcircuit whose instance uses another cell."""
    lines = rename(lines, name)
    index = instance_index(lines, instance)
    tokens, _ = split_comment(lines[index])
    positions = [i for i, token in enumerate(tokens) if "=" not in token]
    tokens[positions[-1]] = cell
    lines[index] = " ".join(tokens)
    return lines


def generated_blocks():
    """Probe copies of the blocks, and the node pair (return, injected) of each loop below its instance."""
    shaper_cr = subcircuit(CIRCUIT / "shaper_cr.spice", "shaper_cr")
    shaper_pole = subcircuit(CIRCUIT / "shaper_pole.spice", "shaper_pole")
    shaper_mfb = subcircuit(CIRCUIT / "shaper_mfb.spice", "shaper_mfb")
    slow = subcircuit(CIRCUIT / "slow_shaper.spice", "slow_shaper")
    fast = subcircuit(CIRCUIT / "fast_shaper.spice", "fast_shaper")
    bias = subcircuit(CIRCUIT / "bias.spice", "bias")

    amplifier_input = {
        "shaper_cr": (shaper_cr, "XAMP"),
        "shaper_pole": (shaper_pole, "XAMP"),
        "shaper_mfb": (shaper_mfb, "XAMP"),
    }
    blocks = []
    for cell, (lines, instance) in amplifier_input.items():
        blocks += with_probe(lines, f"{cell}_probe", instance, 1)
    slow_loops = {}
    for stage, cell in (("XS1", "shaper_cr"), ("XS2", "shaper_pole"), ("XS3", "shaper_mfb"), ("XS4", "shaper_mfb")):
        name = f"slow_shaper_probe_{stage[1:].lower()}"
        blocks += with_cell(slow, name, stage, f"{cell}_probe")
        slow_loops[stage] = name
    fast_loops = {}
    for stage in ("XA1", "XA2"):
        name = f"fast_shaper_probe_{stage[1:].lower()}"
        blocks += with_probe(fast, name, stage, 1)
        fast_loops[stage] = name
    blocks += with_probe(bias, "bias_probe", "XM2", 1)
    return blocks, slow_loops, fast_loops


def front_end(prefix, slow_cell, fast_cell, code=3):
    """Bias, both shapers and the discriminator on one bench input, as in the channel."""
    return f"""
X{prefix}_BIAS vdd 0 {prefix}_vbn {prefix}_vbp {prefix}_vmid {prefix}_vls {prefix}_vth bias
V{prefix}_PRE {prefix}_pre 0 1.0
R{prefix}_SOURCE {prefix}_pre {prefix}_in 500 noisy=0
X{prefix}_SLOW {prefix}_in {prefix}_shout {prefix}_vmid {prefix}_vls {trim_pins(code)} {prefix}_vbn {prefix}_vbp vdd 0 {slow_cell}
X{prefix}_FAST {prefix}_in {prefix}_fout {prefix}_vmid {prefix}_vbn {prefix}_vbp vdd 0 {fast_cell}
X{prefix}_DISC {prefix}_fout {prefix}_vth {prefix}_vmid {prefix}_disc {prefix}_vbn {prefix}_vbp vdd 0 discriminator
X{prefix}_WIN {prefix}_in 0 cparasitic c=40f
X{prefix}_WSHOUT {prefix}_shout 0 cparasitic c=30f
X{prefix}_WFOUT {prefix}_fout 0 cparasitic c=20f
C{prefix}_LOAD {prefix}_shout 0 100f
"""


# Stretcher loops, each broken at SENSE with a bench current at the hold node. The write current falls
# towards zero at the peak, where the held value forms, so the sweep starts at 0.1 uA.
LEVELS = (0.4, 1.0, 1.6)
WRITE_CURRENTS = (0.1e-6, 0.3e-6, 1e-6, 10e-6, 22e-6)
TRACK_CURRENTS = (0.1e-6, 0.3e-6, 1e-6, 10e-6)

# Phase pins TRK WR RD TRKB WRB RDB
PHASES = {"write": "0 vdd 0 vdd 0 vdd", "track": "vdd vdd 0 0 0 vdd"}


def current_name(current):
    """Current in a figure name, as 0p3u for 0.3 uA and 22u for 22 uA."""
    return f"{current * 1e6:.3g}".replace(".", "p") + "u"


def level_name(level):
    """Level in a figure name, as 1p0v for 1.0 V."""
    return f"{level:.1f}".replace(".", "p") + "v"


def stretcher_loop(prefix, phase, level, current, direction):
    """Stretcher loop in write or track, with the hold node sourced (pull-up) or sunk (pull-down)."""
    if direction == "source":
        load = f"I{prefix}_LOAD {prefix}_hold 0 {current:g}"
    else:
        load = f"I{prefix}_LOAD 0 {prefix}_hold {current:g}"
    return f"""
X{prefix}_BIAS vdd 0 {prefix}_vbn {prefix}_vbp {prefix}_vmid {prefix}_vls {prefix}_vth bias
V{prefix}_LEVEL {prefix}_level 0 {level:g}
X{prefix}_ST {prefix}_level {prefix}_hold {prefix}_sense {prefix}_drive {prefix}_out {PHASES[phase]}
+ {prefix}_vbn {prefix}_vbp vdd 0 stretcher
X{prefix}_BUFFER {prefix}_drive {prefix}_out {prefix}_out {prefix}_vbn {prefix}_vbp vdd 0 output_buffer
V{prefix}_PROBE {prefix}_hold {prefix}_sense dc 0 ac 1
{load}
C{prefix}_OUT {prefix}_out 0 5p
"""


def stretcher_families():
    """One deck per phase and level: the write loop sourced, the track loop both ways."""
    result = []
    for level in LEVELS:
        for phase, currents, directions in (("write", WRITE_CURRENTS, ("source",)),
                                            ("track", TRACK_CURRENTS, ("source", "sink"))):
            parts, loops = [], {}
            for direction in directions:
                for current in currents:
                    words = [phase] + ([direction] if phase == "track" else [])
                    name = "_".join(words + [current_name(current), level_name(level)])
                    prefix = f"{phase[0]}{direction[1]}{len(loops)}"
                    parts.append(stretcher_loop(prefix, phase, level, current, direction))
                    loops[name] = (f"v({prefix}_hold)", f"v({prefix}_sense)", -1)
            result.append((f"{phase}_{level_name(level)}", parts, loops))
    return result


def families(slow_loops, fast_loops):
    """Circuit parts and loops of each deck; a deck holds a few loops, because one large deck costs more."""
    result = []
    for code in SLOW_CODES:
        parts, loops = [], {}
        for stage, cell in slow_loops.items():
            prefix = f"s{stage[2]}"
            parts.append(front_end(prefix, cell, "fast_shaper", code))
            node = f"x{prefix}_slow.{stage.lower()}"
            loops[f"slow_{stage[1:].lower()}_code{code}"] = (f"v({node}.vg)", f"v({node}.{PROBE})", -1)
        result.append((f"slow_code{code}", parts, loops))

    parts, loops = [], {}
    for stage, cell in fast_loops.items():
        prefix = f"f{stage[2]}"
        parts.append(front_end(prefix, "slow_shaper", cell))
        inverting = "sum1" if stage == "XA1" else "sum2"
        loops[f"fast_{stage[1:].lower()}"] = (f"v(x{prefix}_fast.{inverting})", f"v(x{prefix}_fast.{PROBE})", -1)
    result.append(("fast", parts, loops))

    result += stretcher_families()

    # Read loop and buffer at both ends and the middle of the range, one deck per level, and the bias loop.
    # In one deck together the three read stages had no DC solution at ss, 3.0 V and -40 C with typical
    # passives, although each alone solves at once.
    for index, level in enumerate(LEVELS):
        read, buffer = f"r{index}", f"b{index}"
        parts = [f"""
V{read}_LEVEL {read}_level 0 {level:g}
X{read}_BIAS vdd 0 {read}_vbn {read}_vbp {read}_vmid {read}_vls {read}_vth bias
X{read}_ST {read}_level {read}_level {read}_level {read}_drive {read}_fb 0 0 vdd vdd vdd 0 {read}_vbn {read}_vbp vdd 0 stretcher
X{read}_BUFFER {read}_drive {read}_out {read}_out {read}_vbn {read}_vbp vdd 0 output_buffer
V{read}_PROBE {read}_out {read}_fb dc 0 ac 1
C{read}_OUT {read}_out 0 5p
X{buffer}_BIAS vdd 0 {buffer}_vbn {buffer}_vbp {buffer}_vmid {buffer}_vls {buffer}_vth bias
X{buffer}_BUFFER {read}_level {buffer}_fb {buffer}_out {buffer}_vbn {buffer}_vbp vdd 0 output_buffer
V{buffer}_PROBE {buffer}_out {buffer}_fb dc 0 ac 1
C{buffer}_OUT {buffer}_out 0 5p
"""]
        loops = {f"read_{level_name(level)}": (f"v({read}_out)", f"v({read}_fb)", -1),
                 f"buffer_{level_name(level)}": (f"v({buffer}_out)", f"v({buffer}_fb)", -1)}
        result.append((f"read_{level_name(level)}", parts, loops))
    parts = ["""
XK_BIAS vdd 0 k_vbn k_vbp k_vmid k_vls k_vth bias_probe
"""]
    result.append(("bias", parts, {"bias": ("v(k_vbn)", f"v(xk_bias.{PROBE})", 1)}))
    return result


def deck(header, netlist, blocks, parts, loops, wave):
    measures = []
    names = []
    for name, (returned, injected, sign) in loops.items():
        measures.append(f"let {name}_re = real({sign}*{returned}/{injected})")
        measures.append(f"let {name}_im = imag({sign}*{returned}/{injected})")
        names += [f"{name}_re", f"{name}_im"]
    return "\n".join([
        "* Squill loop gains, generated from the block files",
        f".include {header}",
        f".include {netlist}",
        *[f".include {CIRCUIT / (cell + '.spice')}" for cell in HIERARCHY],
        "",
        *blocks,
        "",
        "VDD vdd 0 {vdd}",
        *parts,
        ".control",
        "set num_threads=1",
        "ac dec 50 1k 3g",
        *measures,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} " + " ".join(names),
        ".endc",
        ".end",
        "",
    ])


def read_loops(path, names):
    """Frequency and complex loop gain of every loop from the wrdata file."""
    if not Path(path).is_file():
        raise FileNotFoundError(path)
    try:
        header, data = read_table(path)
    except TraceError as error:
        raise LoopError(str(error))
    column = {name: index for index, name in enumerate(header)}
    frequency = data[:, 0]
    loops = {}
    for name in names:
        if f"{name}_re" not in column or f"{name}_im" not in column:
            raise LoopError(f"{path}: no columns for loop {name}")
        loops[name] = data[:, column[f"{name}_re"]] + 1j * data[:, column[f"{name}_im"]]
    return frequency, loops


def operating_point_failed(log):
    """True where ngspice found no DC solution and fell back to a transient start or stopped."""
    text = log.lower()
    return any(mark in text for mark in ("transient op started", "operating point failed", "dc solution failed"))


def margin_lines(name, frequency, loop):
    """Printed lines of one loop, with fail where the loop never crosses unity or its sweep is broken."""
    try:
        crossing, margin = worst_margin(frequency, loop)
    except LoopError as error:
        return [f"loop {name}: {error}", f"phase_margin_{name}_deg = fail", "phase_margin_deg = fail"]
    return [f"loop {name}: unity gain at {crossing:.4g} Hz", f"phase_margin_{name}_deg = {margin:.3f}",
            f"phase_margin_deg = {margin:.3f}"]


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    blocks, slow_loops, fast_loops = generated_blocks()
    measured = {}
    for family, parts, family_loops in families(slow_loops, fast_loops):
        wave = f"loops_{family}.txt"
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], blocks, parts, family_loops, wave)
        (directory / f"stability_{family}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"stability_{family}.sp"], cwd=directory, capture_output=True,
                                text=True)
        log = result.stdout + result.stderr
        (directory / f"stability_{family}.log").write_text(log)
        if result.returncode != 0:
            sys.exit(f"ngspice failed on stability_{family}.sp, see stability_{family}.log")
        if operating_point_failed(log):
            sys.exit(f"no DC operating point in stability_{family}.sp, see stability_{family}.log")
        frequency, loops = read_loops(directory / wave, list(family_loops))
        for name, loop in loops.items():
            measured[name] = (frequency, loop)

    for name, (frequency, loop) in measured.items():
        if name != "bias":
            print("\n".join(margin_lines(name, frequency, loop)))

    # The beta multiplier's positive feedback stays below unity, so it has no crossing to measure.
    # The search stops at 100 MHz, above which the probed gate no longer looks high-impedance.
    gain = largest_gain_db(*measured["bias"], BIAS_SEARCH_LIMIT)
    print(f"bias_loop_gain_db = {gain:.3f}")


if __name__ == "__main__":
    main()
