"""Semi-Gaussian shaper synthesis: CR differentiator and complex-pole integrator."""

import math

import numpy as np


def gaussian_poles(order=5):
    """Left-half-plane poles of the truncated Gaussian, normalised to a time unit of one."""
    # Taylor series of exp(-s^2) up to s^(2 order), highest power first
    coefficients = np.zeros(2 * order + 1)
    for k in range(order + 1):
        coefficients[2 * order - 2 * k] = (-1) ** k / math.factorial(k)
    roots = np.roots(coefficients)
    poles = roots[roots.real < 0]
    return poles[np.argsort(-np.abs(poles.imag))]


def step_response(poles, differentiator_pole, times):
    """Output for a unit input step, through s/(s+p0) and the all-pole integrator of unit DC gain."""
    gain = np.prod(-poles).real
    # Partial fractions of gain / prod(s - p); the step into s/(s+p0) leaves no pole at zero.
    # The differentiator pole may coincide with the real pole, which makes it a double pole.
    response = np.zeros_like(times, dtype=float)
    double = np.isclose(poles, -differentiator_pole, rtol=1e-9, atol=0.0)
    simple = list(poles[~double]) + ([] if double.any() else [-differentiator_pole])
    for i, pole in enumerate(simple):
        others = np.array(simple[:i] + simple[i + 1:])
        denominator = np.prod(pole - others)
        if double.any():
            denominator *= (pole + differentiator_pole) ** 2
        response += ((gain / denominator) * np.exp(pole * times)).real
    if double.any():
        pole = -differentiator_pole
        others = np.array(simple)
        leading = gain / np.prod(pole - others)
        trailing = leading * np.sum(-1.0 / (pole - others))
        response += ((leading * times + trailing) * np.exp(pole * times)).real
    return response


def normalised_peaking(poles, differentiator_pole, points=20001):
    """Peaking time and peak value of the step response for a time unit of one."""
    times = np.linspace(0.0, 20.0 / np.min(np.abs(poles.real)), points)
    response = step_response(poles, differentiator_pole, times)
    i = int(np.argmax(response))
    # Parabolic refinement of the maximum
    y0, y1, y2 = response[i - 1], response[i], response[i + 1]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = times[1] - times[0]
    peak = y1 - 0.25 * (y0 - y2) * shift
    return times[i] + shift * step, peak


def synthesize(peaking_time, order=5):
    """Poles and stage time constants of the shaper for a given peaking time (seconds).

    The differentiator pole sits on the real pole of the integrator, so the CR stage
    and the real-pole stage share one time constant.
    """
    poles = gaussian_poles(order)
    real_pole = float(-poles[np.abs(poles.imag) < 1e-9][0].real)
    tp_norm, peak = normalised_peaking(poles, real_pole)
    scale = tp_norm / peaking_time
    scaled = poles * scale

    pairs = []
    for pole in scaled[scaled.imag > 1e-9 * scale]:
        omega = float(abs(pole))
        pairs.append({"omega0": omega, "q": omega / (-2.0 * pole.real), "tau": 1.0 / omega})
    pairs.sort(key=lambda pair: pair["q"])
    return {
        "poles": scaled,
        "differentiator_tau": 1.0 / (real_pole * scale),
        "real_pole_tau": 1.0 / (real_pole * scale),
        "pairs": pairs,
        "peak_per_step": float(peak),
    }


if __name__ == "__main__":
    result = synthesize(0.5e-6)
    print(f"differentiator tau = {result['differentiator_tau'] * 1e9:.2f} ns")
    print(f"real pole tau = {result['real_pole_tau'] * 1e9:.2f} ns")
    for pair in result["pairs"]:
        print(f"pair f0 = {pair['omega0'] / (2 * math.pi) * 1e-6:.4f} MHz, "
              f"tau = {pair['tau'] * 1e9:.2f} ns, Q = {pair['q']:.4f}")
    print(f"peak per unit step, unit gains = {result['peak_per_step']:.5f}")
