import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from loop_gain import LoopError, largest_gain_db, phase_margins, worst_margin  # noqa: E402
from stability import (BlockError, current_name, level_name, margin_lines, operating_point_failed,  # noqa: E402
                       read_loops, stretcher_families, with_cell, with_probe)

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(3, 9.5, 2000)


def integrator_with_pole(unity, pole, sign=1):
    """Loop gain unity/s times one pole, whose margin is 90 degrees less the pole's phase at the crossing."""
    s = 2j * math.pi * FREQUENCY
    return sign * (2 * math.pi * unity / s) / (1 + s / (2 * math.pi * pole))


def crossing_of(unity, pole):
    # |T| = 1 gives w^2 (1 + w^2/p^2) = u^2, a quadratic in w^2
    w2 = (-1 + math.sqrt(1 + 4 * unity ** 2 / pole ** 2)) * pole ** 2 / 2
    return math.sqrt(w2)


def shaped_loop(magnitudes, phases):
    """Loop gain through given (frequency, magnitude in dB, phase in degrees) points, log-interpolated."""
    logs = np.log10(FREQUENCY)
    decibels = np.interp(logs, [math.log10(f) for f, _ in magnitudes], [m for _, m in magnitudes])
    degrees = np.interp(logs, [math.log10(f) for f, _ in phases], [p for _, p in phases])
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(degrees))


def test_integrator_margin_is_ninety():
    crossing, margin = worst_margin(FREQUENCY, integrator_with_pole(1e6, 1e12))
    assert crossing == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_second_pole_at_crossing():
    unity, pole = 10e6, 10e6
    crossing, margin = worst_margin(FREQUENCY, integrator_with_pole(unity, pole))
    expected = crossing_of(unity, pole)
    assert crossing == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / pole)), abs=0.2)
    assert margin == pytest.approx(51.8, abs=0.2)


def test_factor_of_two_in_unity_frequency():
    _, wide = worst_margin(FREQUENCY, integrator_with_pole(20e6, 10e6))
    _, narrow = worst_margin(FREQUENCY, integrator_with_pole(10e6, 10e6))
    assert wide < narrow - 10


def test_positive_feedback_has_no_margin():
    _, margin = worst_margin(FREQUENCY, integrator_with_pole(10e6, 10e6, sign=-1))
    assert margin < 0


def test_worst_of_two_crossings_in_both_orders():
    magnitude = [(1e3, 20), (1e5, 0), (3e5, -6), (1e6, 6), (1e7, 0), (1e9, -40)]
    early_good = shaped_loop(magnitude, [(1e3, 0), (1e5, -100), (1e7, -150), (1e9, -170)])
    early_bad = shaped_loop(magnitude, [(1e3, 0), (1e5, -150), (1e7, -100), (1e9, -170)])
    margins = phase_margins(FREQUENCY, early_good)
    assert [f for f, _ in margins] == pytest.approx([1e5, 1e7], rel=1e-2)
    assert worst_margin(FREQUENCY, early_good)[1] == pytest.approx(30, abs=0.5)
    assert worst_margin(FREQUENCY, early_good)[0] == pytest.approx(1e7, rel=1e-2)
    assert worst_margin(FREQUENCY, early_bad)[1] == pytest.approx(30, abs=0.5)
    assert worst_margin(FREQUENCY, early_bad)[0] == pytest.approx(1e5, rel=1e-2)


def test_no_crossing_fails():
    with pytest.raises(LoopError):
        worst_margin(FREQUENCY, 0.5 * np.ones_like(FREQUENCY, dtype=complex))


def test_garbled_sweeps_fail():
    loop = integrator_with_pole(1e6, 1e8)
    with pytest.raises(LoopError):
        worst_margin(FREQUENCY[::-1], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(LoopError):
        worst_margin(FREQUENCY, broken)
    with pytest.raises(LoopError):
        worst_margin(FREQUENCY[:-1], loop)


def test_largest_gain_below_limit():
    loop = shaped_loop([(1e3, -10), (1e7, -3), (1e8, -20), (3e8, 10), (1e9, 10)], [(1e3, 0), (1e9, 0)])
    assert largest_gain_db(FREQUENCY, loop, 1e8) == pytest.approx(-3, abs=0.05)
    assert largest_gain_db(FREQUENCY, loop, 1e9) == pytest.approx(10, abs=0.05)


def test_probe_copy_of_a_block():
    lines = [".subckt stage IN OUT VSS", "XR IN VG VSS rppd w=1u l=2u", "XAMP REF VG OUT VSS amplifier cc=1p  $ why",
             ".ends stage"]
    copy = with_probe(lines, "stage_probe", "XAMP", 1)
    assert copy[0] == ".subckt stage_probe IN OUT VSS"
    assert copy[2] == "XAMP REF probe_gate OUT VSS amplifier cc=1p"
    assert copy[3] == "VPROBE probe_gate VG dc 0 ac 1"
    assert copy[-1] == ".ends stage_probe"
    assert with_cell(lines, "stage_other", "XAMP", "other")[2] == "XAMP REF VG OUT VSS other cc=1p"
    with pytest.raises(BlockError):
        with_probe(lines, "stage_probe", "XMISSING", 1)
    with pytest.raises(BlockError):
        with_probe(lines, "stage_probe", "XR", 7)


def test_garbled_loop_file_fails():
    with pytest.raises(LoopError):
        read_loops(CASES / "loops_garbled.txt", ["read"])
    with pytest.raises(FileNotFoundError):
        read_loops(CASES / "no_such_file.txt", ["read"])


def test_loop_without_crossing_prints_fail():
    lines = margin_lines("write_0p1u_1p0v", FREQUENCY, 0.5 * np.ones_like(FREQUENCY, dtype=complex))
    assert "phase_margin_write_0p1u_1p0v_deg = fail" in lines
    assert "phase_margin_deg = fail" in lines
    lines = margin_lines("write_0p1u_1p0v", FREQUENCY, integrator_with_pole(10e6, 10e6))
    name, _, value = lines[1].partition(" = ")
    assert name == "phase_margin_write_0p1u_1p0v_deg"
    assert float(value) == pytest.approx(51.8, abs=0.2)
    assert lines[2] == f"phase_margin_deg = {value}"


def test_failed_operating_point_is_found_in_the_log():
    assert operating_point_failed((CASES / "stability_transient_op.txt").read_text())
    assert not operating_point_failed((CASES / "stability_gmin_stepping.txt").read_text())
    assert operating_point_failed("DC solution failed -\nLast Node Voltages\n")


def test_stretcher_loop_names_and_loads():
    families = stretcher_families()
    names = [name for _, _, loops in families for name in loops]
    assert len(names) == len(set(names)) == 3 * (5 + 2 * 4)
    assert "phase_margin_track_sink_0p3u_1p0v_deg" in [f"phase_margin_{name}_deg" for name in names]
    for expected in ("write_0p1u_0p4v", "write_22u_1p6v", "track_source_10u_0p4v", "track_sink_0p1u_1p6v"):
        assert expected in names
    decks = {family: (parts, loops) for family, parts, loops in families}
    parts, loops = decks["track_1p0v"]
    source = parts[list(loops).index("track_source_0p3u_1p0v")]
    sink = parts[list(loops).index("track_sink_0p3u_1p0v")]
    assert re.search(r"^I\S+ (\S+)_hold 0 3e-07$", source, re.M)
    assert re.search(r"^I\S+ 0 (\S+)_hold 3e-07$", sink, re.M)
    assert re.search(r"_level 0 1$", source, re.M)
    write_parts, _ = decks["write_0p4v"]
    assert all(" 0 vdd 0 vdd 0 vdd\n" in part for part in write_parts)
    assert all(" vdd vdd 0 0 0 vdd\n" in part for part in parts)
    assert current_name(0.1e-6) == "0p1u" and current_name(22e-6) == "22u" and level_name(1.0) == "1p0v"
