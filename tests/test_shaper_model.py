import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from shaper import gaussian_poles, normalised_peaking, step_response, synthesize  # noqa: E402


def test_fifth_order_poles():
    poles = gaussian_poles(5)
    real = poles[np.abs(poles.imag) < 1e-9]
    assert len(poles) == 5 and len(real) == 1
    assert -real[0].real == pytest.approx(1.4767, abs=1e-4)
    assert sorted(np.abs(poles[poles.imag > 0])) == pytest.approx([1.5377, 1.7713], abs=1e-4)


def test_cr_rc_known_answer():
    # CR-RC with equal time constants of one peaks at t = 1 with 1/e
    tp, peak = normalised_peaking(np.array([-1.0 + 0j]), 1.0)
    assert tp == pytest.approx(1.0, rel=1e-4)
    assert peak == pytest.approx(np.exp(-1.0), rel=1e-4)


def test_cr_rc_unequal_known_answer():
    # CR of one and RC of one half peak at ln 2 with one half
    tp, peak = normalised_peaking(np.array([-2.0 + 0j]), 1.0)
    assert tp == pytest.approx(np.log(2.0), rel=1e-4)
    assert peak == pytest.approx(0.5, rel=1e-4)


def test_synthesis_peaks_where_asked():
    result = synthesize(0.5e-6)
    times = np.linspace(0.0, 3e-6, 300001)
    response = step_response(result["poles"], 1.0 / result["differentiator_tau"], times)
    assert times[np.argmax(response)] == pytest.approx(0.5e-6, rel=1e-3)
    assert response.max() == pytest.approx(result["peak_per_step"], rel=1e-3)


def test_time_constants_scale_with_peaking_time():
    short = synthesize(0.5e-6)
    long = synthesize(1.0e-6)
    assert long["differentiator_tau"] == pytest.approx(2.0 * short["differentiator_tau"], rel=1e-6)
    assert long["pairs"][1]["tau"] == pytest.approx(2.0 * short["pairs"][1]["tau"], rel=1e-6)
    assert long["pairs"][1]["q"] == pytest.approx(short["pairs"][1]["q"], rel=1e-9)
    assert short["pairs"][0]["q"] < short["pairs"][1]["q"]
