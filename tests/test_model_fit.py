import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_fit  # noqa: E402
from model_fit import (FitError, agreement_pct, fit_shaper, fit_stretcher, fit_trigger, fit_zero,  # noqa: E402
                       levenberg_marquardt, linear_response, read_ac, shaper_output, step_response)

CASES = Path(__file__).resolve().parent / "cases"


def test_levenberg_marquardt_finds_a_known_decay():
    time = np.linspace(0.0, 5.0, 200)
    data = 3.0 * np.exp(-time / 0.7)
    result, residual = levenberg_marquardt(lambda x: x[0] * np.exp(-time / x[1]) - data, [1.0, 2.0])
    assert result == pytest.approx([3.0, 0.7], rel=1e-6)
    assert np.max(np.abs(residual)) < 1e-8


def test_step_response_of_a_low_pass_and_a_differentiator():
    time = np.array([-1e-9, 0.0, 100e-9, 200e-9])
    tau = 100e-9
    low_pass = step_response([], [-1 / tau], 2.0 / tau, time)
    assert low_pass == pytest.approx([0.0, 0.0, 2.0 * (1 - math.exp(-1)), 2.0 * (1 - math.exp(-2))], abs=1e-12)
    differentiator = step_response([0.0], [-1 / tau], -3.0, time)
    assert differentiator == pytest.approx([0.0, -3.0, -3.0 * math.exp(-1), -3.0 * math.exp(-2)], abs=1e-12)


def test_linear_response_follows_a_late_step():
    interval = 1e-9
    samples = np.zeros(1000)
    samples[300:] = 0.5
    output = linear_response(samples, interval, [], [-1e7], 1e7)
    assert output[299] == pytest.approx(0.0, abs=1e-12)
    assert output[300 + 100] == pytest.approx(0.5 * (1 - math.exp(-1)), rel=1e-2)
    assert output[-1] == pytest.approx(0.5 * (1 - math.exp(-6.99)), rel=1e-2)


# Slow shaper

SHAPE = [105.0, 112.0, 1.45, 0.55, 1.66, 0.74]
STAGES = {"xslow_s1out": (10.0, 1.2), "xslow_s2out": (3.0, 1.2), "xslow_s3out": (1.8, 1.2), "shout": (1.5, 0.4)}


def shaper_trace(scale=1.0, step_time=1e-6, electrons=5000):
    """Stage outputs of a known shaper for a preamplifier step through 500 Ohm and 10 pF."""
    interval = 1e-9
    time = np.arange(0.0, 5e-6, interval)
    after = np.clip(time - step_time, 0.0, None)
    step = electrons * 6.40871e-6
    source = np.where(time > step_time, step * (1 - np.exp(-after / 5e-9)) * np.exp(-after / 1e-3), 0.0)
    trace = {"time": time, "in": 1.0 + source}
    s1 = linear_response(source, interval, [0.0], [-1e9 / SHAPE[0]], -10.0)
    s2 = linear_response(s1, interval, [], [-1e9 / SHAPE[1]], -3.0 * 1e9 / SHAPE[1])
    s3 = linear_response(s2, interval, [], model_fit.pair_poles(SHAPE[2] * 1e6, SHAPE[3]),
                         -1.8 * (2 * math.pi * SHAPE[2] * 1e6) ** 2)
    s4 = linear_response(s3, interval, [], model_fit.pair_poles(SHAPE[4] * 1e6, SHAPE[5]),
                         -1.5 * (2 * math.pi * SHAPE[4] * 1e6) ** 2)
    for name, signal in zip(STAGES, (s1, s2, s3, s4)):
        trace[name] = STAGES[name][1] + scale * signal
    return trace


@pytest.fixture(scope="module")
def shaper_fit():
    return fit_shaper(shaper_trace(), 1e-6, 5000, rise=0.0)


def test_shaper_fit_reproduces_a_known_shaper(shaper_fit):
    trace = shaper_trace()
    assert shaper_fit["residual_pct"] < 0.05
    assert shaper_fit["stage_gains"] == pytest.approx([10.0, 3.0, 1.8, 1.5], rel=1e-3)
    assert shaper_fit["stage_shape"] == pytest.approx(SHAPE, rel=2e-3)
    peak = np.max(trace["shout"]) - 0.4
    assert shaper_fit["shaper_gain_uv_per_e"] == pytest.approx(peak / 5000 * 1e6, rel=1e-9)
    assert shaper_fit["shaper_gain_uv_per_e"] == pytest.approx(100.0, rel=0.15)
    assert shaper_fit["delay_ns"] == pytest.approx(5.0, abs=2.5)


def test_shaper_fit_scales_with_the_gain(shaper_fit):
    doubled = fit_shaper(shaper_trace(scale=2.0), 1e-6, 5000)
    assert doubled["shaper_gain_uv_per_e"] == pytest.approx(2 * shaper_fit["shaper_gain_uv_per_e"], rel=1e-6)
    assert doubled["stage_gains"][0] == pytest.approx(20.0, rel=1e-3)


def test_shaper_fit_refuses_an_inverted_stage():
    with pytest.raises(FitError):
        fit_shaper(shaper_trace(scale=-1.0), 1e-6, 5000)


def test_shaper_fit_needs_every_stage():
    trace = shaper_trace()
    del trace["xslow_s2out"]
    with pytest.raises(FitError):
        fit_shaper(trace, 1e-6, 5000)


def test_shaper_output_has_no_dc_gain():
    samples = np.ones(20000)
    samples[:100] = 0.0
    output = shaper_output(SHAPE, 80.0, 10.0, samples, 1e-9)
    assert np.max(output) > 10.0
    assert abs(output[-1]) < 1e-6


def test_zero_of_a_known_response():
    frequency = np.logspace(0, 4, 21)
    for zero in (0.0, 50.0):
        magnitude = 1e-3 * np.hypot(2 * math.pi * frequency, 2 * math.pi * zero)
        assert fit_zero(frequency, magnitude) == pytest.approx(zero, abs=0.05)


def test_zero_fit_refuses_a_flat_or_missing_response():
    frequency = np.logspace(0, 4, 21)
    with pytest.raises(FitError):
        fit_zero(frequency, 1.0 / (1.0 + frequency))
    with pytest.raises(FitError):
        fit_zero(frequency[-3:], frequency[-3:])


def test_ac_file_garbled_or_missing():
    with pytest.raises(FitError):
        read_ac(CASES / "model_ac_garbled.txt")
    with pytest.raises(FitError):
        read_ac(CASES / "no_such_file.txt")


# Stretcher

def stretcher_trace(gain, offset, droop_v_per_s=0.0):
    """Four pulses of known peak, each read as gain * peak + offset, the last read long and drooping."""
    time = np.arange(0.0, 16e-6, 2e-9)
    peaks = [0.54, 0.84, 1.14, 1.44]
    starts = [0.2e-6, 2.7e-6, 5.2e-6, 7.7e-6]
    reads = [1e-6, 1e-6, 1e-6, 5e-6]
    source = np.full_like(time, 0.4)
    out = np.full_like(time, 0.4)
    read = np.zeros_like(time)
    valid = np.zeros_like(time)
    for peak, start, length in zip(peaks, starts, reads):
        x = np.clip(time - start, 0.0, None) / 0.125e-6
        source += (peak - 0.4) * x ** 4 * np.exp(4 - x) / 256
        reading = (time >= start + 0.8e-6) & (time < start + 0.8e-6 + length)
        read[reading] = 1.2
        valid[(time >= start + 1.2e-6) & (time < start + 0.8e-6 + length)] = 1.2
        out[reading] = gain * peak + offset - droop_v_per_s * (time[reading] - start - 0.8e-6)
    return {"time": time, "st_in": source, "out": out, "valid_logic": valid, "rd_logic": read}


def test_stretcher_line_and_droop():
    result = fit_stretcher(stretcher_trace(1.002, -0.003, droop_v_per_s=20.0))
    assert result["stretch_gain"] == pytest.approx(1.002, abs=2e-4)
    assert result["stretch_offset_v"] == pytest.approx(-0.003, abs=2e-4)
    assert result["droop_mv_per_us"] == pytest.approx(0.02, rel=1e-3)


def test_stretcher_offset_sign_and_gain():
    result = fit_stretcher(stretcher_trace(0.5, 0.004))
    assert result["stretch_gain"] == pytest.approx(0.5, abs=2e-4)
    assert result["stretch_offset_v"] == pytest.approx(0.004, abs=2e-4)
    assert result["droop_mv_per_us"] == pytest.approx(0.0, abs=1e-6)


def test_stretcher_trace_without_reads_fails():
    trace = stretcher_trace(1.0, 0.0)
    trace["rd_logic"] = np.zeros_like(trace["time"])
    with pytest.raises(FitError):
        fit_stretcher(trace)


# Trigger

def trigger_trace(threshold, charges, times, delay=lambda q: 20e-9, width=lambda q: 100e-9, extra=False):
    time = np.arange(0.0, times[-1] + 0.6e-6, 0.5e-9)
    trig = np.zeros_like(time)
    for step, charge in zip(times, charges):
        if charge >= threshold:
            rising = step + 10e-9 + delay(charge)
            trig[(time >= rising) & (time < rising + width(charge))] = 1.2
            if extra:
                trig[(time >= rising + 200e-9) & (time < rising + 220e-9)] = 1.2
    return {"time": time, "trig": trig}


CHARGES = [200, 300, 400, 500, 600, 1000, 5000, 10000]
TIMES = [1e-6 + 0.5e-6 * n for n in range(len(CHARGES))]


def test_trigger_threshold_delay_and_width():
    trace = trigger_trace(450, CHARGES, TIMES, delay=lambda q: 1e-9 * (15 + 2e4 / q), width=lambda q: 0.02e-9 * q)
    result = fit_trigger(trace, TIMES, CHARGES)
    assert result["threshold_e"] == pytest.approx(450.0)
    assert result["trigger_delay_ns"] == pytest.approx(19.0, abs=0.6)
    assert result["trigger_resolve_ns"] == pytest.approx(100.0, abs=0.6)
    assert result["delay_at_threshold_ns"] == pytest.approx(55.0, abs=0.6)


def test_trigger_staircase_in_either_order():
    order = list(reversed(range(len(CHARGES))))
    charges = [CHARGES[i] for i in order]
    trace = trigger_trace(250, charges, TIMES)
    assert fit_trigger(trace, TIMES, charges)["threshold_e"] == pytest.approx(250.0)


def test_trigger_that_never_crosses_or_fires_twice_fails():
    with pytest.raises(FitError):
        fit_trigger(trigger_trace(20000, CHARGES, TIMES), TIMES, CHARGES)
    with pytest.raises(FitError):
        fit_trigger(trigger_trace(450, CHARGES, TIMES, extra=True), TIMES, CHARGES)
    with pytest.raises(FitError):
        fit_trigger(trigger_trace(100, CHARGES, TIMES), TIMES, CHARGES)


# Agreement

def test_agreement_in_both_orders():
    assert agreement_pct([0.5, 1.0], [0.5, 1.006]) == pytest.approx(0.5)
    assert agreement_pct([0.5, 1.006], [0.5, 1.0]) == pytest.approx(0.5)
    assert agreement_pct([0.512, 1.0], [0.5, 1.006]) == pytest.approx(1.0)


def test_agreement_needs_matching_reads():
    with pytest.raises(FitError):
        agreement_pct([0.5], [0.5, 1.0])
    with pytest.raises(FitError):
        agreement_pct([], [])
