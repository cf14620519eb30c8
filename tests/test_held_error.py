import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir, "scripts"))

from held_error import held_errors, input_heights  # noqa: E402
from traces import TraceError, read_trace  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "scripts", "held_error.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
COLUMNS = ["time", "st_in", "out", "valid", "rd_logic"]
HEIGHTS = [0.12, 1.14]
STEP_LEAD = 0.8e-6
NOMINAL = ["--electrons", "1000", "9500", "--volts-per-electron", "120e-6", "--step-lead", "0.8e-6"]


def synthetic(errors, settle=None):
    """Two pulses of known peak, each read with OUT offset by the given error in volts."""
    time = np.arange(0, 6e-6, 2e-9)
    peaks = [0.52, 1.54]
    starts = [0.2e-6, 3.2e-6]
    source = np.full_like(time, 0.4)
    out = np.full_like(time, 0.4)
    read = np.zeros_like(time)
    valid = np.zeros_like(time)
    for peak, start, error in zip(peaks, starts, errors):
        shape = np.where(time > start, ((time - start) / 0.125e-6) ** 4 * np.exp(4 - (time - start) / 0.125e-6) / 256, 0)
        source += (peak - 0.4) * shape
        reading = (time >= start + 0.8e-6) & (time < start + 1.8e-6)
        read[reading] = 1.2
        valid[(time >= start + 1.2e-6) & (time < start + 1.8e-6)] = 1.2
        out[reading] = peak + error
        if settle is not None:
            out[reading & (time < start + 1.3e-6)] = peak + settle
    return {"time": time, "st_in": source, "out": out, "valid": valid, "rd_logic": read}


def write(path, trace):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in zip(*(trace[name] for name in COLUMNS)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(path, nominal=NOMINAL):
    return subprocess.run([sys.executable, SCRIPT, path, *nominal], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_known_errors_and_signs():
    results = held_errors(synthetic([0.002, -0.004]))
    assert [round(peak, 4) for peak, _, _ in results] == [0.52, 1.54]
    assert results[0][1] == pytest.approx(0.002, abs=1e-6)
    assert results[1][1] == pytest.approx(0.004, abs=1e-6)
    assert results[0][2] == pytest.approx(0.002, abs=1e-6)
    assert results[1][2] == pytest.approx(-0.004, abs=1e-6)


@pytest.mark.parametrize("errors, worst", [([0.001, 0.003], 3.0), ([0.003, 0.001], 3.0), ([-0.005, 0.002], 5.0)])
def test_worst_pulse_in_either_order(tmp_path, errors, worst):
    path = tmp_path / "held_trace.txt"
    write(path, synthetic(errors))
    result = run(str(path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["held_error_mv"] == pytest.approx(worst, abs=1e-3)
    assert values["held_error_sample_mv"] == pytest.approx(worst, abs=1e-3)


def test_window_excludes_settling_before_valid():
    results = held_errors(synthetic([0.001, 0.001], settle=0.050))
    assert results[0][1] == pytest.approx(0.050, abs=1e-6)
    results = held_errors(synthetic([0.001, 0.001], settle=None))
    assert results[0][1] == pytest.approx(0.001, abs=1e-6)


def test_sample_point_is_late_in_read():
    trace = synthetic([0.0, 0.0])
    reading = trace["rd_logic"] > 0.6
    late = trace["time"] >= 0.2e-6 + 0.8e-6 + 0.9e-6
    trace["out"][reading & late & (trace["time"] < 2e-6)] = 0.52 + 0.010
    results = held_errors(trace)
    assert results[0][2] == pytest.approx(0.0, abs=1e-6)
    assert results[0][1] == pytest.approx(0.010, abs=1e-6)


def test_tail_of_earlier_pulse_before_write_is_ignored():
    trace = synthetic([0.001, -0.002])
    tail = (trace["time"] > 2.1e-6) & (trace["time"] < 3.25e-6)
    trace["st_in"][tail] = 1.9
    results = held_errors(trace)
    assert results[1][0] == pytest.approx(1.54, abs=1e-4)
    assert results[1][2] == pytest.approx(-0.002, abs=1e-6)
    tail = (trace["time"] > 3.5e-6) & (trace["time"] < 3.6e-6)
    trace["st_in"][tail] = 1.9
    assert held_errors(trace)[1][0] == pytest.approx(1.9, abs=1e-6)


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails():
    result = run(os.path.join(CASES, "held_trace_garbled.txt"))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_column_fails(tmp_path):
    path = tmp_path / "held_trace.txt"
    path.write_text("time st_in out valid\n0 0.4 0.4 0\n1e-9 0.4 0.4 0\n")
    with pytest.raises(TraceError):
        read_trace(str(path), COLUMNS)


def test_no_valid_window_fails(tmp_path):
    trace = synthetic([0.0, 0.0])
    trace["valid"][:] = 0.0
    path = tmp_path / "held_trace.txt"
    write(path, trace)
    result = run(str(path))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_known_input_heights():
    assert input_heights(synthetic([0.002, -0.004]), HEIGHTS, STEP_LEAD) == pytest.approx(HEIGHTS, abs=1e-4)
    trace = synthetic([0.0, 0.0])
    trace["st_in"] = 0.4 + 1.15 * (trace["st_in"] - 0.4)
    assert input_heights(trace, HEIGHTS, STEP_LEAD) == pytest.approx([1.15 * h for h in HEIGHTS], abs=1e-4)


def flat(level):
    """Phases as in the synthetic trace, with the input and OUT standing at one level throughout."""
    trace = synthetic([0.0, 0.0])
    trace["st_in"][:] = level
    trace["out"][:] = level
    return trace


@pytest.mark.parametrize("level", [0.4, 1.98])
def test_flat_or_stuck_input_fails(tmp_path, level):
    path = tmp_path / "held_trace.txt"
    write(path, flat(level))
    result = run(str(path))
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "nominal" in result.stderr


def test_input_stuck_after_first_pulse_fails():
    trace = synthetic([0.001, 0.001])
    stuck = trace["time"] > 2.0e-6
    trace["st_in"][stuck] = 1.98
    trace["out"][stuck] = 1.98
    with pytest.raises(TraceError, match="nominal"):
        input_heights(trace, HEIGHTS, STEP_LEAD)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_pulse_off_its_nominal_height_fails(scale):
    trace = synthetic([0.001, 0.001])
    trace["st_in"] = 0.4 + scale * (trace["st_in"] - 0.4)
    with pytest.raises(TraceError, match="nominal"):
        input_heights(trace, HEIGHTS, STEP_LEAD)


@pytest.mark.parametrize("electrons", [["9500", "1000"], ["1000", "9500", "500"]])
def test_pulses_against_nominal_in_wrong_order_or_count_fail(tmp_path, electrons):
    path = tmp_path / "held_trace.txt"
    write(path, synthetic([0.001, 0.001]))
    result = run(str(path), ["--electrons", *electrons, "--volts-per-electron", "120e-6", "--step-lead", "0.8e-6"])
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_nominal_values_are_required(tmp_path):
    path = tmp_path / "held_trace.txt"
    write(path, synthetic([0.001, 0.001]))
    result = run(str(path), [])
    assert result.returncode != 0
    assert "=" not in result.stdout
