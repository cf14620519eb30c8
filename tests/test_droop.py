import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir, "scripts"))

from droop import droops  # noqa: E402
from traces import TraceError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "scripts", "droop.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
COLUMNS = ["time", "out", "rd_logic"]
HELD = [0.52, 1.54]
NOMINAL = ["--baseline", "0.4", "--full-scale", "1.2", "--fractions", "0.10", "0.95"]


def synthetic(slopes, read_time=11.2e-6):
    """Two reads, OUT falling or rising linearly at the given rates in volts per second."""
    time = np.arange(0, 26e-6, 5e-9)
    out = np.full_like(time, 0.4)
    read = np.zeros_like(time)
    for start, slope, level in zip([1.0e-6, 14.0e-6], slopes, [0.52, 1.54]):
        reading = (time >= start) & (time < start + read_time)
        read[reading] = 1.2
        out[reading] = level + slope * (time[reading] - start)
    return {"time": time, "out": out, "rd_logic": read}


def write(path, trace):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in zip(*(trace[name] for name in COLUMNS)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(path, nominal=NOMINAL):
    return subprocess.run([sys.executable, SCRIPT, path, *nominal], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_known_droop_and_sign():
    results = droops(synthetic([-50.0, 20.0]), HELD)
    assert results[0][0] == pytest.approx(0.52 - 50.0 * 1e-6, abs=1e-6)
    assert results[1][0] == pytest.approx(1.54 + 20.0 * 1e-6, abs=1e-6)
    assert results[0][1] == pytest.approx(-0.5e-3, abs=1e-7)
    assert results[1][1] == pytest.approx(0.2e-3, abs=1e-7)


@pytest.mark.parametrize("slopes, worst", [([-30.0, 80.0], 0.8), ([80.0, -30.0], 0.8), ([-90.0, 10.0], 0.9)])
def test_worst_read_in_either_order(tmp_path, slopes, worst):
    path = tmp_path / "droop_trace.txt"
    write(path, synthetic(slopes))
    result = run(str(path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["droop_mv"] == pytest.approx(worst, abs=1e-3)


def test_short_read_fails():
    with pytest.raises(TraceError):
        droops(synthetic([0.0, 0.0], read_time=5e-6), HELD)


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails():
    result = run(os.path.join(CASES, "droop_trace_garbled.txt"))
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize("level", [0.4, 1.98])
def test_flat_or_stuck_output_fails(tmp_path, level):
    trace = synthetic([0.0, 0.0])
    trace["out"][:] = level
    path = tmp_path / "droop_trace.txt"
    write(path, trace)
    result = run(str(path))
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "nominal" in result.stderr


@pytest.mark.parametrize("held, passes", [([0.529, 1.531], True), ([0.532, 1.54], False), ([0.52, 1.528], False)])
def test_held_value_within_ten_millivolts(held, passes):
    trace = synthetic([0.0, 0.0])
    for start, level in zip([1.0e-6, 14.0e-6], held):
        trace["out"][(trace["time"] >= start) & (trace["time"] < start + 11.2e-6)] = level
    if passes:
        assert [value for value, _ in droops(trace, HELD)] == pytest.approx(held, abs=1e-9)
    else:
        with pytest.raises(TraceError, match="nominal"):
            droops(trace, HELD)


def test_pulses_in_swapped_order_fail(tmp_path):
    path = tmp_path / "droop_trace.txt"
    write(path, synthetic([0.0, 0.0]))
    result = run(str(path), ["--baseline", "0.4", "--full-scale", "1.2", "--fractions", "0.95", "0.10"])
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_read_count_against_nominal_fails(tmp_path):
    path = tmp_path / "droop_trace.txt"
    write(path, synthetic([0.0, 0.0]))
    result = run(str(path), ["--baseline", "0.4", "--full-scale", "1.2", "--fractions", "0.10"])
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_nominal_values_are_required(tmp_path):
    path = tmp_path / "droop_trace.txt"
    write(path, synthetic([0.0, 0.0]))
    result = run(str(path), [])
    assert result.returncode != 0
    assert "=" not in result.stdout
