import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from peaking_time import nearest_code, peaking_time, peaking_time_from_file  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def cr_rc_pulse(tau, order, step_at, amplitude=0.6, baseline=0.4):
    """CR-RC^n response to a 1 ns step at step_at, so the peaking time is order times tau."""
    coarse = np.linspace(0.0, 4e-6, 1500)
    fine = np.linspace(step_at - 2e-9, step_at + 2e-9, 41)
    time = np.unique(np.concatenate((coarse, fine)))
    step = np.clip((time - (step_at - 0.5e-9)) / 1e-9, 0.0, 1.0) * 32e-3
    x = np.clip(time - step_at, 0.0, None) / tau
    shape = x ** order * np.exp(-x) / (order ** order * math.exp(-order))
    return time, step, baseline + amplitude * shape


def test_known_peaking_time():
    time, step, output = cr_rc_pulse(125e-9, 4, 1e-6)
    assert peaking_time(time, step, output) == pytest.approx(0.5e-6, rel=2e-3)


def test_factor_of_two():
    time, step, output = cr_rc_pulse(250e-9, 4, 1e-6)
    assert peaking_time(time, step, output) == pytest.approx(1.0e-6, rel=2e-3)


def test_counts_from_the_step_not_from_zero():
    time, step, output = cr_rc_pulse(100e-9, 5, 0.3e-6)
    assert peaking_time(time, step, output) == pytest.approx(0.5e-6, rel=2e-3)


def test_negative_pulse_fails():
    time, step, output = cr_rc_pulse(125e-9, 4, 1e-6)
    with pytest.raises(ValueError):
        peaking_time(time, step, 0.8 - output)


def test_falling_step_fails():
    time, step, output = cr_rc_pulse(125e-9, 4, 1e-6)
    with pytest.raises(ValueError):
        peaking_time(time, step[::-1], output)


def test_maximum_at_record_edge_fails():
    time, step, output = cr_rc_pulse(2e-6, 4, 1e-6)
    with pytest.raises(ValueError):
        peaking_time(time, step, output)


def test_file_round_trip(tmp_path):
    time, step, output = cr_rc_pulse(125e-9, 4, 1e-6)
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack((time, step, time, output)))
    assert peaking_time_from_file(path) == pytest.approx(0.5e-6, rel=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        peaking_time_from_file(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        peaking_time_from_file(CASES / "peaking_garbled.txt")


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text("0 0 0\n1e-9 1 1e-9\n")
    with pytest.raises(ValueError):
        peaking_time_from_file(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        peaking_time_from_file(path)


def test_nearest_code_in_both_orders():
    assert nearest_code({2: 0.46e-6, 3: 0.51e-6, 4: 0.55e-6}, 0.5e-6) == 3
    assert nearest_code({4: 0.55e-6, 3: 0.51e-6, 2: 0.46e-6}, 0.5e-6) == 3
    assert nearest_code({0: 0.52e-6, 1: 0.49e-6}, 0.5e-6) == 1
    assert nearest_code({1: 0.49e-6, 0: 0.52e-6}, 0.5e-6) == 1


def test_nearest_code_without_data_fails():
    with pytest.raises(ValueError):
        nearest_code({}, 0.5e-6)
