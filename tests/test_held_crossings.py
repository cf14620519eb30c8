import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir, "scripts"))

from held_crossings import SweepError, condition, read_values, summary  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_groups_by_condition_and_keeps_other_rows_out(tmp_path):
    path = write(tmp_path, [
        "held_error,slow_cold temp=85 vdd=3.0 sample 1,4.5,mV,schematic",
        "held_error,slow_cold temp=85 vdd=3.0 sample 2,1.5,mV,schematic",
        "held_error,slow_cold temp=-40 vdd=3.6 sample 1,2.0,mV,schematic",
        "held_error_hot_low_supply,slow_cold temp=85 vdd=3.0 sample 1,9.0,mV,schematic",
    ])
    groups = read_values(path)
    assert groups == {"slow_cold temp=85 vdd=3.0": {1: 4.5, 2: 1.5}, "slow_cold temp=-40 vdd=3.6": {1: 2.0}}


def test_summary_of_known_values_in_both_orders():
    for values in ([1.0, 2.0, 3.0, 6.0], [6.0, 3.0, 2.0, 1.0]):
        worst, mean, sigma, bound = summary(values, 4)
        assert worst == 6.0
        assert mean == pytest.approx(3.0)
        assert sigma == pytest.approx(2.160247, rel=1e-6)
        assert bound == pytest.approx(3.0 + 3 * 2.160247, rel=1e-6)


def test_summary_fails_on_missing_samples():
    with pytest.raises(SweepError):
        summary([1.0, 2.0], 20)


def test_condition_reads_supply_and_temperature():
    assert condition("fast_hot temp=-40 vdd=3.0") == ("fast_hot", 3.0, -40.0)
    with pytest.raises(SweepError):
        condition("typ sample 3")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SweepError):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["held_error,typ temp=85 vdd=3.0 sample 1,fail,mV,schematic"])
    with pytest.raises(SweepError):
        read_values(path)


def test_line_without_sample_fails(tmp_path):
    path = write(tmp_path, ["held_error,typ temp=85 vdd=3.0,2.0,mV,schematic"])
    with pytest.raises(SweepError):
        read_values(path)


def test_run_without_figures_fails(tmp_path):
    path = write(tmp_path, ["noise,typ,5.0,e rms,schematic"])
    with pytest.raises(SweepError):
        read_values(path)
