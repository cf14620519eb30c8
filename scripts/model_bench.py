"""Model bench: fits the channel model to its blocks at the corner, runs it, and compares it with the transistors."""

import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_decks  # noqa: E402
from model_decks import DeckError  # noqa: E402
from model_fit import (FitError, agreement_pct, fit_shaper, fit_stretcher, fit_trigger, fit_zero,  # noqa: E402
                       read_ac, transistor_held, SHAPER_NAMES)
from model_run import ModelError, compile_model, poisson_photons, record_figures, run_model  # noqa: E402
from traces import TraceError, read_trace  # noqa: E402

RECORD_RATE_HZ = 200e3


class BenchError(Exception):
    pass


def cpu_seconds():
    """CPU time of this script and of the simulators it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Simulation:
    """One deck running in the run folder, so that independent decks of the bench overlap."""

    def __init__(self, directory, name, text, waves=("waves",)):
        self.directory = directory
        self.name = name
        self.paths = [directory / f"{name}_{wave}.txt" for wave in waves]
        (directory / f"{name}.sp").write_text(text)
        for path in self.paths:
            if path.exists():
                path.unlink()
        self.log = open(directory / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=self.log,
                                        stderr=subprocess.STDOUT)

    def result(self):
        """Wait for the deck and return the paths of its wave files."""
        code = self.process.wait()
        self.log.close()
        if code != 0 or not all(path.exists() for path in self.paths):
            raise BenchError(f"ngspice failed on {self.name}.sp, see {self.name}.log")
        print(f"{self.name} simulated, {cpu_seconds():.1f} CPU seconds so far")
        return self.paths

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def simulate(directory, name, text, waves=("waves",)):
    return Simulation(directory, name, text, waves).result()


def trace(path, columns):
    try:
        return read_trace(path, ["time"] + columns)
    except TraceError as error:
        raise BenchError(str(error)) from None


def fit(directory, header, netlist):
    """Model parameters from the shaper, trigger and stretcher runs."""
    trigger_run = Simulation(directory, "trigger", model_decks.trigger_deck(header, netlist))
    try:
        shaper_waves, shaper_ac = simulate(directory, "shaper", model_decks.shaper_deck(header, netlist),
                                           ("waves", "ac"))
        shaper_trace = trace(shaper_waves, ["in", "xslow_s1out", "xslow_s2out", "xslow_s3out", "shout"])
        shaper = fit_shaper(shaper_trace, model_decks.SHAPER_STEP, model_decks.SHAPER_ELECTRONS)
        baseline = float(shaper_trace["shout"][shaper_trace["time"] < model_decks.SHAPER_STEP].mean())
        zero_hz = fit_zero(*read_ac(shaper_ac))

        # The stretcher deck starts from the shaper's baseline, so it follows the shaper
        (stretcher_waves,) = simulate(directory, "stretcher",
                                      model_decks.stretcher_deck(header, netlist, baseline))
        stretcher = fit_stretcher(trace(stretcher_waves, ["st_in", "out", "valid_logic", "rd_logic"]))

        (trigger_waves,) = trigger_run.result()
        times, charges = model_decks.trigger_times()
        trigger = fit_trigger(trace(trigger_waves, ["trig"]), times, charges)
    finally:
        trigger_run.stop()

    parameters = {
        "gain_uv_per_e": stretcher["stretch_gain"] * shaper["shaper_gain_uv_per_e"],
        "baseline_v": stretcher["stretch_offset_v"] + stretcher["stretch_gain"] * baseline,
        "threshold_e": trigger["threshold_e"],
        "trigger_delay_ns": trigger["trigger_delay_ns"],
        "trigger_resolve_ns": trigger["trigger_resolve_ns"],
        "shaper_gain_uv_per_e": shaper["shaper_gain_uv_per_e"],
        "shaper_baseline_v": baseline,
        "differentiator_zero_hz": zero_hz,
        "shaper_delay_ns": shaper["delay_ns"],
        "droop_mv_per_us": stretcher["droop_mv_per_us"],
    }
    parameters.update(dict(zip(SHAPER_NAMES, shaper["shape"])))
    details = {
        "shaper_fit_residual_pct": shaper["residual_pct"],
        "shaper_ideal_step_gain_uv_per_e": shaper["ideal_step_gain_uv_per_e"],
        "stretch_gain": stretcher["stretch_gain"],
        "stretch_offset_mv": stretcher["stretch_offset_v"] * 1e3,
        "stretch_fit_residual_mv": stretcher["residual_mv"],
        "delay_at_threshold_ns": trigger["delay_at_threshold_ns"],
    }
    return parameters, details


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    agreement_run = None
    try:
        binary = compile_model(directory)

        # The agreement deck uses no fit, so it runs beside the fits and the long record
        agreement_run = Simulation(directory, "agreement", model_decks.agreement_deck(header, netlist))
        parameters, details = fit(directory, header, netlist)
        for name, value in {**parameters, **details}.items():
            print(f"{name} = {value:.6g}")

        # Long Poisson record at 200 kcps
        times, charges = poisson_photons(RECORD_RATE_HZ)
        record = record_figures(run_model(binary, directory, "record", times, charges,
                                          {**parameters, "track_follow": 0}), parameters)

        # Agreement with the transistors on charges that no fit used
        (agreement_waves,) = agreement_run.result()
        transistors = transistor_held(trace(agreement_waves, ["st_in", "out", "valid_logic", "rd_logic"]))
        arrivals = [(start + 0.5 * model_decks.STEP_RISE) * 1e9 for start in model_decks.agreement_starts()]
        log = run_model(binary, directory, "agreement", arrivals, model_decks.AGREEMENT_ELECTRONS, parameters)
        model_held = list(log["read"][:, 4])
        for charge, held_model, held_transistors in zip(model_decks.AGREEMENT_ELECTRONS, model_held, transistors):
            print(f"held_{charge}e: model {held_model:.5f} V, transistors {held_transistors:.5f} V, "
                  f"difference {(held_model - held_transistors) * 1e3:+.3f} mV")
        print(f"agreement_pct = {agreement_pct(model_held, transistors):.4f}")

        print(f"record: {record['photons']} photons over {record['record_ms']:.1f} ms, {record['reads']} reads")
        print(f"throughput_pct = {record['throughput_pct']:.3f}")
        print(f"discarded_pct = {record['discarded_pct']:.3f}")
        print(f"droop_mv = {record['droop_mv']:.5f}")
        print(f"baseline_shift_mv = {record['baseline_shift_mv']:.4f}")
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (BenchError, DeckError, FitError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        if agreement_run is not None:
            agreement_run.stop()


if __name__ == "__main__":
    main()
