import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from model_run import (ModelError, compile_model, model_defaults, poisson_photons, read_log,  # noqa: E402
                       record_figures, run_model, triggering_photons)

CASES = Path(__file__).resolve().parent / "cases"
PARAMETERS = {"gain_uv_per_e": 120.0, "baseline_v": 0.4, "trigger_delay_ns": 20.0}


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def known_log(tmp_path, held=(1.0, 0.4598)):
    """Two photons read and one discarded pair; the first read sits 1 mV low and droops by 0.2 mV."""
    return write_log(tmp_path / "log.txt", [
        "photon 1000.000 5000.000",
        "edge 1020.000",
        "trigger 1125.000",
        f"read 1125.000 1825.000 2225.000 2825.000 {held[0]:.7f} {held[0] - 0.0002:.7f}",
        "photon 4000.000 500.000",
        "edge 4020.000",
        f"read 4125.000 4825.000 5225.000 5825.000 {held[1]:.7f} {held[1]:.7f}",
        "photon 7000.000 9500.000",
        "edge 7020.000",
        "photon 7300.000 5000.000",
        "edge 7320.000",
        "pileup 7425.000",
        "end 12500.000 4",
    ])


def test_record_figures_of_a_known_log(tmp_path):
    log = read_log(known_log(tmp_path, held=(0.999, 0.459)))
    assert list(triggering_photons(log, 20.0)) == [5000.0, 500.0]
    figures = record_figures(log, PARAMETERS)
    assert figures["throughput_pct"] == pytest.approx(50.0)
    assert figures["discarded_pct"] == pytest.approx(25.0)
    assert figures["droop_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["baseline_shift_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_baseline_shift_sign(tmp_path):
    figures = record_figures(read_log(known_log(tmp_path, held=(1.003, 0.463))), PARAMETERS)
    assert figures["baseline_shift_mv"] == pytest.approx(3.0, abs=1e-6)


def test_read_without_its_photon_fails(tmp_path):
    log = read_log(known_log(tmp_path))
    with pytest.raises(ModelError):
        triggering_photons(log, 25.0)


def test_garbled_or_unfinished_logs_fail(tmp_path):
    with pytest.raises(ModelError):
        read_log(CASES / "model_log_garbled.txt")
    with pytest.raises(ModelError):
        read_log(tmp_path / "missing.txt")
    lines = known_log(tmp_path).read_text().splitlines()
    with pytest.raises(ModelError):
        read_log(write_log(tmp_path / "unfinished.txt", lines[:-1]))
    with pytest.raises(ModelError):
        read_log(write_log(tmp_path / "miscounted.txt", lines[:-1] + ["end 12500.000 5"]))


def test_model_defaults_are_read_from_the_source():
    defaults = model_defaults()
    assert 110.0 < defaults["gain_uv_per_e"] < 130.0
    assert 0.3 < defaults["baseline_v"] < 0.5
    assert 5.0 < defaults["trigger_delay_ns"] < 100.0


def test_poisson_record():
    times, charges = poisson_photons(200e3, count=20000, seed=3)
    intervals = np.diff(times)
    assert np.mean(intervals) == pytest.approx(5000.0, rel=0.03)
    assert np.std(intervals) == pytest.approx(5000.0, rel=0.03)
    assert 500 <= np.min(charges) and np.max(charges) <= 10000
    again, _ = poisson_photons(200e3, count=20000, seed=3)
    assert np.array_equal(times, again)
    with pytest.raises(ModelError):
        poisson_photons(0.0)


# The model itself, in Icarus

pytestmark_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

MODEL = {"gain_uv_per_e": 120.0, "baseline_v": 0.40, "threshold_e": 400.0, "trigger_delay_ns": 20.0,
         "trigger_resolve_ns": 125.0, "shaper_gain_uv_per_e": 119.0, "shaper_baseline_v": 0.397,
         "droop_mv_per_us": 0.0}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def run(binary, tmp_path, photons, **changes):
    times = [time for time, _ in photons]
    charges = [charge for _, charge in photons]
    return run_model(binary, tmp_path, "case", times, charges, {**MODEL, **changes})


@pytestmark_icarus
def test_lone_photon_is_held_on_the_line(binary, tmp_path):
    log = run(binary, tmp_path, [(1000.0, 5000.0), (5000.0, 1000.0)])
    assert len(log["read"]) == 2
    assert log["read"][0, 4] == pytest.approx(0.40 + 0.6, abs=2e-6)
    # The second pulse sits on the first one's undershoot through the preamplifier's decay
    assert log["read"][1, 4] == pytest.approx(0.40 + 0.12, abs=0.5e-3)
    assert log["read"][1, 4] < 0.40 + 0.12


@pytestmark_icarus
def test_gain_and_baseline_plusargs(binary, tmp_path):
    log = run(binary, tmp_path, [(1000.0, 5000.0)], gain_uv_per_e=60.0, baseline_v=0.5)
    assert log["read"][0, 4] == pytest.approx(0.5 + 0.3, abs=2e-6)


@pytestmark_icarus
def test_pair_in_the_write_window_is_discarded(binary, tmp_path):
    log = run(binary, tmp_path, [(1000.0, 5000.0), (1300.0, 5000.0)])
    assert len(log["read"]) == 0
    assert len(log["pileup"]) == 1
    assert len(log["edge"]) == 2


@pytestmark_icarus
def test_pair_within_the_resolving_time_is_one_trigger(binary, tmp_path):
    log = run(binary, tmp_path, [(1000.0, 3000.0), (1060.0, 3000.0)])
    assert len(log["edge"]) == 1
    assert len(log["read"]) == 1
    assert log["read"][0, 4] > 0.40 + 0.6


@pytestmark_icarus
def test_threshold(binary, tmp_path):
    log = run(binary, tmp_path, [(1000.0, 390.0), (4000.0, 410.0)])
    assert len(log["edge"]) == 1
    assert log["edge"][0, 0] == pytest.approx(4020.0, abs=1e-3)
    assert len(log["read"]) == 1


@pytestmark_icarus
def test_sequencer_ignores_a_photon_in_its_dead_time(binary, tmp_path):
    log = run(binary, tmp_path, [(1000.0, 5000.0), (2500.0, 5000.0), (8000.0, 5000.0)])
    assert len(log["read"]) == 2
    assert len(log["pileup"]) == 0


@pytestmark_icarus
def test_rate_lowers_the_held_values(binary, tmp_path):
    times, charges = poisson_photons(1e6, count=2000, seed=5)
    log = run_model(binary, tmp_path, "rate", times, charges, {**MODEL, "track_follow": 0})
    figures = record_figures(log, MODEL)
    assert figures["baseline_shift_mv"] < -5.0
    assert 2.0 < figures["throughput_pct"] < 30.0


@pytestmark_icarus
def test_unordered_photon_list_fails(binary, tmp_path):
    with pytest.raises(ModelError):
        run(binary, tmp_path, [(2000.0, 5000.0), (1000.0, 5000.0)])


def test_throughput_table_for_the_plot(tmp_path):
    from plot_throughput import read_table
    table = tmp_path / "throughput.csv"
    table.write_text("rate_mcps,throughput_pct,discarded_pct,baseline_shift_mv,droop_mv\n"
                     "0.2,59.5,6.9,-58.1,0.0\n2,6.0,3.0,-500.0,0.0\n")
    columns = read_table(table)
    assert list(columns["rate_mcps"]) == [0.2, 2.0]
    assert list(columns["baseline_shift_mv"]) == [-58.1, -500.0]
    table.write_text("rate,throughput\n0.2,59.5\n")
    with pytest.raises(ValueError):
        read_table(table)
