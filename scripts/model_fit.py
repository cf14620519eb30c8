"""Fits of the channel model's parameters to block simulations: shaper, stretcher and trigger."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from held_error import held_errors  # noqa: E402
from traces import TraceError, logic_intervals  # noqa: E402

ELECTRON_VOLTS = 6.40871e-6  # bench preamplifier, per electron
PREAMP_DECAY = 1e-3
FULL_SCALE = 1.2
STAGE_RESIDUAL = 0.1  # of the stage's pulse; the first stage's fast edge leaves about 0.03


class FitError(Exception):
    pass


# Levenberg-Marquardt

def levenberg_marquardt(residuals, start, iterations=200, tolerance=1e-10):
    """Least-squares minimum of residuals(x) from start, with a forward-difference Jacobian."""
    x = np.array(start, dtype=float)
    error = residuals(x)
    if not np.all(np.isfinite(error)):
        raise FitError("the starting point gives residuals that are not finite")
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for i in range(len(x)):
            delta = 1e-7 * max(1.0, abs(x[i]))
            shifted = x.copy()
            shifted[i] += delta
            jacobian[:, i] = (residuals(shifted) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = residuals(x + step)
            trial_cost = float(trial @ trial) if np.all(np.isfinite(trial)) else math.inf
            if trial_cost < cost:
                break
            damping *= 10.0
            if damping > 1e12:
                return x, error
        x = x + step
        improvement = cost - trial_cost
        error, cost = trial, trial_cost
        damping = max(damping * 0.3, 1e-12)
        if improvement <= tolerance * cost and np.all(np.abs(step) <= 1e-9 * np.maximum(1.0, np.abs(x))):
            break
    return x, error


# Linear responses

def step_response(zeros, poles, gain, times):
    """Step response of gain * prod(s - z) / prod(s - p), by partial fractions of its simple poles."""
    zeros = [complex(z) for z in zeros]
    poles = np.array(poles, dtype=complex)
    times = np.asarray(times, dtype=float)
    integrator = True
    if 0j in zeros:
        zeros.remove(0j)
        integrator = False
    all_poles = np.concatenate((poles, [0j])) if integrator else poles
    zeros = np.array(zeros, dtype=complex)
    response = np.zeros(len(times), dtype=complex)
    running = np.clip(times, 0.0, None)
    for k, pole in enumerate(all_poles):
        others = np.delete(all_poles, k)
        residue = gain * np.prod(pole - zeros) / np.prod(pole - others)
        response += residue * np.exp(pole * running)
    result = response.real
    result[times < 0] = 0.0
    return result


def linear_response(samples, interval, zeros, poles, gain, delay=0.0):
    """Output for an input sampled at a fixed interval, each sample change taken as a step at its midpoint."""
    changes = np.diff(samples, prepend=samples[0])
    kernel = step_response(zeros, poles, gain, np.arange(len(samples)) * interval + 0.5 * interval - delay)
    size = 1 << (2 * len(samples) - 1).bit_length()
    return np.fft.irfft(np.fft.rfft(changes, size) * np.fft.rfft(kernel, size), size)[:len(samples)]


def pair_poles(frequency, quality):
    omega = 2.0 * math.pi * frequency
    return list(np.roots([1.0, omega / quality, omega * omega]))


# Slow shaper

SHAPER_NAMES = ("differentiator_tau_ns", "real_pole_tau_ns", "first_pair_mhz", "first_pair_q",
                "second_pair_mhz", "second_pair_q")


def shaper_poles(values):
    """Poles in 1/s of the shaper from its time constants in ns, pair frequencies in MHz and Q."""
    differentiator, real_pole, first_mhz, first_q, second_mhz, second_q = values
    return ([-1e9 / differentiator, -1e9 / real_pole] + pair_poles(first_mhz * 1e6, first_q)
            + pair_poles(second_mhz * 1e6, second_q))


def shaper_gain_constant(poles):
    """Numerator constant that gives the stages after the differentiator unit DC gain."""
    return float(np.prod(np.abs(poles[1:])))


def baseline_of(time, values, before):
    quiet = time < before
    if np.count_nonzero(quiet) < 10:
        raise FitError("no baseline samples before the step")
    return float(np.mean(values[quiet]))


def uniform(trace, names):
    """Check that a linearized trace has a fixed time step and return it."""
    time = trace["time"]
    steps = np.diff(time)
    interval = float(np.median(steps))
    if np.max(np.abs(steps - interval)) > 1e-3 * interval:
        raise FitError("the trace is not on a fixed time step")
    for name in names:
        if name not in trace:
            raise FitError(f"the trace has no {name}")
    return time, interval


def fit_stages(trace, step_time):
    """Each slow stage fitted on its own simulated input: gain, pole or pair, as a first estimate."""
    time, interval = uniform(trace, ["in", "xslow_s1out", "xslow_s2out", "xslow_s3out", "shout"])
    signals = {name: trace[name] - baseline_of(time, trace[name], step_time)
               for name in ("in", "xslow_s1out", "xslow_s2out", "xslow_s3out", "shout")}

    def fit(source, target, model, start):
        def error(x):
            if np.any(x <= 0):
                return np.full(len(time), 1e3)
            return linear_response(signals[source], interval, *model(x)) - signals[target]
        result, residual = levenberg_marquardt(error, start)
        if np.max(np.abs(residual)) > STAGE_RESIDUAL * np.max(np.abs(signals[target])):
            raise FitError(f"{target} does not follow an inverting stage of its input")
        return result

    # S1 has a fast pole of the amplifier and the input, which the later stages smooth away
    first = fit("in", "xslow_s1out",
                   lambda x: ([0.0], [-1e9 / x[1], -1e9 / x[2]], -x[0] * 1e9 / x[2]), [10.0, 100.0, 5.0])
    second = fit("xslow_s1out", "xslow_s2out", lambda x: ([], [-1e9 / x[1]], -x[0] * 1e9 / x[1]), [3.0, 110.0])
    biquad = lambda x: ([], pair_poles(x[1] * 1e6, x[2]), -x[0] * (2 * math.pi * x[1] * 1e6) ** 2)  # noqa: E731
    third = fit("xslow_s2out", "xslow_s3out", biquad, [1.8, 1.45, 0.55])
    fourth = fit("xslow_s3out", "shout", biquad, [1.5, 1.66, 0.74])
    gains = [float(first[0]), float(second[0]), float(third[0]), float(fourth[0])]
    return {
        "stage_gains": gains,
        "shape": [first[1], second[1], third[1], third[2], fourth[1], fourth[2]],
        "signals": signals,
        "interval": interval,
    }


def shaper_output(values, gain, delay_ns, samples, interval):
    """SHOUT for the input samples, from the shaper's poles, a zero at s = 0, a gain and a delay."""
    poles = shaper_poles(values)
    return linear_response(samples, interval, [0.0], poles, gain * shaper_gain_constant(poles), delay_ns * 1e-9)


def fit_shaper(trace, step_time, electrons, rise=20e-9):
    """Poles, gain and delay of the whole shaper from IN to SHOUT, starting from the stage fits.

    The differentiator and the real pole enter the response alike, so the stage fits pick which is which.
    """
    stages = fit_stages(trace, step_time)
    signals, interval = stages["signals"], stages["interval"]
    start = [float(np.prod(stages["stage_gains"]))] + stages["shape"] + [10.0]

    def error(x):
        if np.any(x[:7] <= 0) or x[7] < 0:
            return np.full(len(signals["shout"]), 1e3)
        return shaper_output(x[1:7], x[0], x[7], signals["in"], interval) - signals["shout"]

    result, residual = levenberg_marquardt(error, start)
    peak = float(np.max(signals["shout"]))
    if peak <= 0:
        raise FitError("SHOUT has no positive pulse")
    residual_pct = float(np.max(np.abs(residual)) / peak * 100.0)

    # The model's photon is an ideal step into the bench preamplifier. Its delay is fitted against SHOUT from
    # the midpoint of the bench's step, and its gain is the measured peak of the bench's 20 ns step, which
    # every other bench also uses.
    time = np.arange(len(signals["shout"])) * interval + trace["time"][0]
    poles = [-1.0 / PREAMP_DECAY] + shaper_poles(result[1:7])
    constant = result[0] * shaper_gain_constant(poles[1:]) * ELECTRON_VOLTS * electrons

    def ideal(delay_ns):
        return step_response([0.0, 0.0], poles, constant, time - step_time - 0.5 * rise - delay_ns * 1e-9)

    timing, _ = levenberg_marquardt(lambda x: x[1] * ideal(x[0]) - signals["shout"], [result[7], 1.0])
    return {
        "shape": [float(value) for value in result[1:7]],
        "delay_ns": float(timing[0]),
        "shaper_gain_uv_per_e": peak / electrons * 1e6,
        "ideal_step_gain_uv_per_e": float(np.max(ideal(0.0)) / electrons * 1e6),
        "residual_pct": residual_pct,
        "stage_gains": stages["stage_gains"],
        "stage_shape": stages["shape"],
    }


def fit_zero(frequency, magnitude, highest=1e3):
    """Zero in Hz of a low-frequency response |H| = K sqrt(w^2 + z^2), from points up to the given frequency.

    The fit is of |H|^2 / w^2 = K^2 + K^2 z^2 / w^2 against 1 / w^2, whose slope the lowest points set.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    chosen = (frequency > 0) & (frequency <= highest)
    if np.count_nonzero(chosen) < 3:
        raise FitError("fewer than three low-frequency points")
    if not np.all(np.isfinite(magnitude[chosen])) or np.any(magnitude[chosen] <= 0):
        raise FitError("the low-frequency gain is not positive")
    omega_squared = (2.0 * math.pi * frequency[chosen]) ** 2
    ratio = magnitude[chosen] ** 2 / omega_squared
    scale = ratio.max()
    slope, intercept = np.polyfit(1.0 / omega_squared, ratio / scale, 1)
    if intercept <= 0 or slope < -1e-6 * intercept / np.min(1.0 / omega_squared):
        raise FitError("the low-frequency gain does not rise with frequency, so the shaper passes DC")
    return math.sqrt(max(slope, 0.0) / intercept) / (2.0 * math.pi)


def read_ac(path):
    """Frequency and gain magnitude from a wrdata file of the real and imaginary parts of a ratio."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["frequency", "gain_re", "gain_im"]:
            raise FitError(f"{path}: columns {' '.join(header)}, expected frequency gain_re gain_im")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise FitError(f"{path}:{number}: {len(fields)} fields")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise FitError(f"{path}:{number}: not a number") from None
    data = np.array(rows).reshape(-1, 3)
    if len(data) < 3 or np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: fewer than three points, or frequencies that do not increase")
    return data[:, 0], np.hypot(data[:, 1], data[:, 2])


# Stretcher

def fit_stretcher(trace, droop_start=1.0e-6):
    """Held value against the input peak as a line, and the droop over the last, long read."""
    try:
        results = held_errors({"time": trace["time"], "st_in": trace["st_in"], "out": trace["out"],
                               "valid": trace["valid_logic"], "rd_logic": trace["rd_logic"]})
    except (TraceError, KeyError) as error:
        raise FitError(f"stretcher trace: {error}") from None
    if len(results) < 3:
        raise FitError(f"three reads or more are needed, {len(results)} found")
    peaks = np.array([peak for peak, _, _ in results])
    held = peaks + np.array([sample for _, _, sample in results])
    if np.ptp(peaks) < 0.1:
        raise FitError("the input peaks span less than 0.1 V")
    gain, offset = np.polyfit(peaks, held, 1)

    # Droop as the slope of OUT late in the long read, where the read has settled
    time, out = trace["time"], trace["out"]
    reads = logic_intervals(time, trace["rd_logic"])
    start, end = reads[-1]
    late = (time >= start + droop_start) & (time <= end - 50e-9)
    if np.count_nonzero(late) < 100:
        raise FitError("the last read is too short for the droop")
    slope = np.polyfit(time[late] - time[late][0], out[late], 1)[0]
    return {
        "stretch_gain": float(gain),
        "stretch_offset_v": float(offset),
        "residual_mv": float(np.max(np.abs(held - (gain * peaks + offset))) * 1e3),
        "droop_mv_per_us": float(-slope * 1e3 * 1e-6),
        "peaks": peaks,
        "held": held,
    }


# Trigger

def fit_trigger(trace, times, charges, reference_electrons=5000, window=0.45e-6, rise=20e-9):
    """Threshold between the largest charge that never fires and the smallest that fires, with the delay from
    the step's midpoint to TRIG rising and the TRIG width at the reference charge."""
    time = trace["time"]
    try:
        pulses = logic_intervals(time, trace["trig"])
    except TraceError as error:
        raise FitError(f"trigger trace: {error}") from None
    fired = []
    delays = {}
    widths = {}
    for step, charge in zip(times, charges):
        if step + window > time[-1]:
            raise FitError(f"the trace ends before the step at {step:.4g} s has been watched")
        hits = [(rising, falling) for rising, falling in pulses if step < rising < step + window]
        if len(hits) > 1:
            raise FitError(f"{charge} e gave {len(hits)} TRIG pulses")
        fired.append(bool(hits))
        if hits:
            delays[charge] = (hits[0][0] - step - 0.5 * rise) * 1e9
            widths[charge] = (hits[0][1] - hits[0][0]) * 1e9
    order = np.argsort(charges)
    ordered = [fired[i] for i in order]
    ordered_charges = [charges[i] for i in order]
    if not any(ordered) or all(ordered):
        raise FitError("the staircase does not cross the threshold")
    first = ordered.index(True)
    if not all(ordered[first:]) or any(ordered[:first]) or first == 0:
        raise FitError("the trigger does not fire above a single threshold")
    if reference_electrons not in delays:
        raise FitError(f"no trigger at the reference charge of {reference_electrons} e")
    return {
        "threshold_e": 0.5 * (ordered_charges[first - 1] + ordered_charges[first]),
        "trigger_delay_ns": delays[reference_electrons],
        "trigger_resolve_ns": widths[reference_electrons],
        "delay_at_threshold_ns": delays[ordered_charges[first]],
        "delays": delays,
        "widths": widths,
    }


# Agreement

def transistor_held(trace):
    """Held value at the sample point of each read of the agreement run."""
    try:
        results = held_errors({"time": trace["time"], "st_in": trace["st_in"], "out": trace["out"],
                               "valid": trace["valid_logic"], "rd_logic": trace["rd_logic"]})
    except (TraceError, KeyError) as error:
        raise FitError(f"agreement trace: {error}") from None
    return [peak + sample for peak, _, sample in results]


def agreement_pct(model_held, transistor_held_values, full_scale=FULL_SCALE):
    """Largest difference between the model's and the transistors' held values, in % of full scale."""
    if len(model_held) != len(transistor_held_values) or not model_held:
        raise FitError(f"{len(model_held)} model reads against {len(transistor_held_values)} transistor reads")
    difference = np.abs(np.asarray(model_held) - np.asarray(transistor_held_values))
    return float(np.max(difference) / full_scale * 100.0)
