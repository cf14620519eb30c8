import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir)
CASES = os.path.join(ROOT, "tests", "cases")
STAND_IN = os.path.join(CASES, "channel_stand_in.sv")
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
BENCH = [os.path.join(ROOT, "tb", "sequencer_bench.sv"), os.path.join(ROOT, "tb", "sequencer_scoreboard.sv")]
RESET_TEST = os.path.join(ROOT, "tb", "reset_test.sv")
FAULT = os.path.join(ROOT, "tests", "faults", "dead_time_from_accepted_pulse.patch")

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def simulate(tmp_path, sources, top, plusargs=()):
    binary = os.path.join(tmp_path, top + ".vvp")
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", binary, *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        return build.returncode, {}
    run = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True, timeout=600)
    return run.returncode, figures(run.stdout)


def bench(tmp_path, rtl=RTL, plusargs=()):
    return simulate(tmp_path, [*BENCH, STAND_IN, rtl], "sequencer_bench", ["+quick", *plusargs])


def mutant(tmp_path, old, new):
    text = open(RTL).read()
    assert old in text
    path = os.path.join(tmp_path, "sequencer.sv")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


def make(tmp_path, target, **variables):
    settings = [f"{name}={value}" for name, value in variables.items()]
    return subprocess.run(["make", "-s", "-C", ROOT, target, f"SIGNOFF_DIR={tmp_path}", *settings],
                          capture_output=True, text=True, timeout=600)


# Sequencer bench

def test_clean_channel_passes(tmp_path):
    status, result = bench(tmp_path)
    assert status == 0
    assert result["failures"] == 0
    assert result["reads"] == result["observed_reads"] > 100
    assert result["discards"] == result["observed_discards"] > 10
    assert result["triggers"] == result["observed_triggers"]
    assert result["values_checked"] > 100
    assert result["worst_value_error_pct_fs"] < 0.01


def test_write_window_one_cycle_short_fails(tmp_path):
    rtl = mutant(tmp_path, "WRITE_CYCLES = 13", "WRITE_CYCLES = 12")
    status, result = bench(tmp_path, rtl)
    assert status == 0
    assert result["state_failures"] > 0


def test_planted_fault_fails(tmp_path):
    copy = os.path.join(tmp_path, "copy")
    os.makedirs(os.path.join(copy, "rtl"))
    shutil.copy(RTL, os.path.join(copy, "rtl"))
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=patch, check=True)
    status, result = bench(tmp_path, os.path.join(copy, "rtl", "sequencer.sv"))
    assert status == 0
    assert result["state_failures"] > 0


def test_held_value_twice_the_line_fails(tmp_path):
    status, result = bench(tmp_path, plusargs=["+held_scale=2"])
    assert status == 0
    assert result["value_failures"] > 100
    assert result["worst_value_error_pct_fs"] > 50


@pytest.mark.parametrize("offset, caught", [(-0.007, True), (0.005, False)])
def test_held_value_offset(tmp_path, offset, caught):
    status, result = bench(tmp_path, plusargs=[f"+later_offset_v={offset}"])
    assert status == 0
    assert (result["value_failures"] > 0) == caught
    assert result["worst_value_error_pct_fs"] == pytest.approx(100 * abs(offset) / 1.2, abs=0.002)


@pytest.mark.parametrize("first, later", [(0.002, 0.004), (0.004, 0.002)])
def test_worst_value_in_either_order(tmp_path, first, later):
    status, result = bench(tmp_path, plusargs=[f"+first_offset_v={first}", f"+later_offset_v={later}"])
    assert status == 0
    assert result["value_failures"] == 0
    assert result["worst_value_error_pct_fs"] == pytest.approx(100 * 0.004 / 1.2, abs=0.002)


def test_unknown_output_fails(tmp_path):
    status, result = bench(tmp_path, plusargs=["+unknown_at_ns=200000"])
    assert status == 0
    assert result["unknown_failures"] == 1
    assert result["failures"] >= 1


def test_make_target_runs_the_stand_in(tmp_path):
    run = make(tmp_path, "sequencer-bench", CHANNEL_MODEL=STAND_IN, BENCH_ARGS="+quick")
    assert run.returncode == 0
    assert figures(run.stdout)["failures"] == 0


@pytest.mark.parametrize("model", [os.path.join(CASES, "channel_model_missing.sv"),
                                   os.path.join(CASES, "channel_model_garbled.sv")])
def test_make_target_fails_without_a_model(tmp_path, model):
    run = make(tmp_path, "sequencer-bench", CHANNEL_MODEL=model)
    assert run.returncode != 0
    assert "failures" not in figures(run.stdout)


# Reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    status, result = simulate(tmp_path, [RESET_TEST, RTL], "reset_test")
    assert status == 0
    assert result["scenarios"] == 6
    assert result["unknown_outputs"] == 0


def test_reset_finds_an_output_left_out_of_reset(tmp_path):
    rtl = mutant(tmp_path, "      trig_out <= 1'b0;\n", "")
    status, result = simulate(tmp_path, [RESET_TEST, rtl], "reset_test")
    assert status == 0
    assert result["unknown_outputs"] >= 1


def test_reset_target_fails_without_its_sources(tmp_path):
    sources = os.path.join(tmp_path, "copy")
    shutil.copytree(os.path.join(ROOT, "tb"), os.path.join(sources, "tb"))
    shutil.copy(os.path.join(ROOT, "Makefile"), sources)
    run = subprocess.run(["make", "-s", "-C", sources, "reset-test", f"SIGNOFF_DIR={tmp_path}"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert "unknown_outputs" not in figures(run.stdout)
