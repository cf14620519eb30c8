"""Runs the real-number channel model in Icarus on a photon list and reads its log."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "channel_model.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "record_bench.sv"]

# Poisson records
RECORD_PULSES = 20000
RECORD_SEED = 20240611
RECORD_LOW_E = 500
RECORD_HIGH_E = 10000
RECORD_START_NS = 1000.0
THROUGHPUT_RATES_MCPS = (0.2, 0.5, 1.0, 2.0)


class ModelError(Exception):
    pass


def compile_model(directory):
    """Build the model and its record bench into the given folder."""
    directory.mkdir(parents=True, exist_ok=True)
    binary = directory / "record.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def write_photons(path, times_ns, electrons):
    with open(path, "w") as handle:
        for time, charge in zip(times_ns, electrons):
            handle.write(f"{time:.3f} {charge:.3f}\n")


def plusargs(parameters):
    return [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}"
            for name, value in parameters.items()]


def run_model(binary, directory, name, times_ns, electrons, parameters):
    """Run the model on the photons and return its parsed log."""
    photons = directory / f"{name}_photons.txt"
    log = directory / f"{name}_model.log"
    write_photons(photons, times_ns, electrons)
    if log.exists():
        log.unlink()
    command = ["vvp", "-n", str(binary), f"+photons={photons}", f"+log={log}"] + plusargs(parameters)
    result = subprocess.run(command, capture_output=True, text=True)
    (directory / f"{name}_model.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model failed on {name}, see {name}_model.out")
    return read_log(log)


FIELDS = {"photon": 2, "edge": 1, "trigger": 1, "pileup": 1, "read": 6, "end": 2}


def read_log(path):
    """Photons, TRIG edges, captured triggers, discards and reads of a record bench log."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    log = {kind: [] for kind in FIELDS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in FIELDS or len(fields) != FIELDS[kind] + 1:
            raise ModelError(f"{path}:{number}: not a log line: {line.strip()}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: a value is not finite")
        log[kind].append(values)
    if len(log["end"]) != 1:
        raise ModelError(f"{path}: the record did not finish")
    if int(log["end"][0][1]) != len(log["photon"]):
        raise ModelError(f"{path}: {int(log['end'][0][1])} photons sent, {len(log['photon'])} logged")
    return {kind: np.array(rows, dtype=float).reshape(-1, FIELDS[kind]) for kind, rows in log.items()}


def triggering_photons(log, trigger_delay_ns):
    """Charge of the photon whose TRIG edge started each read's write."""
    photons = log["photon"]
    edges = log["edge"][:, 0]
    charges = []
    for write_ns in log["read"][:, 0]:
        before = edges[edges < write_ns]
        if len(before) == 0:
            raise ModelError(f"the write at {write_ns:.1f} ns has no TRIG edge before it")
        arrival = before[-1] - trigger_delay_ns
        match = np.nonzero(np.abs(photons[:, 0] - arrival) < 0.01)[0]
        if len(match) != 1:
            raise ModelError(f"no photon arrived {trigger_delay_ns} ns before the TRIG edge at {before[-1]:.1f} ns")
        charges.append(photons[match[0], 1])
    return np.array(charges)


def record_figures(log, parameters):
    """Throughput, discards, droop over each read and shift of the held values against the low-rate line."""
    photons = len(log["photon"])
    reads = log["read"]
    if photons == 0:
        raise ModelError("the record has no photons")
    if len(reads) == 0:
        raise ModelError("the record has no reads")
    charges = triggering_photons(log, parameters["trigger_delay_ns"])
    line = parameters["baseline_v"] + parameters["gain_uv_per_e"] * 1e-6 * charges
    shift = reads[:, 4] - line
    return {
        "throughput_pct": 100.0 * len(reads) / photons,
        "discarded_pct": 100.0 * len(log["pileup"]) / photons,
        "droop_mv": float(np.max(reads[:, 4] - reads[:, 5]) * 1e3),
        "baseline_shift_mv": float(np.median(shift) * 1e3),
        "reads": len(reads),
        "photons": photons,
        "record_ms": float((log["end"][0][0]) * 1e-6),
    }


def poisson_photons(rate_hz, count=RECORD_PULSES, seed=RECORD_SEED, low=RECORD_LOW_E, high=RECORD_HIGH_E):
    """Arrival times in ns and charges in electrons of a Poisson record with a flat spectrum."""
    if rate_hz <= 0 or count < 1 or not low < high:
        raise ModelError("a record needs a positive rate, one photon or more and a charge range")
    generator = np.random.default_rng(seed)
    times = RECORD_START_NS + np.cumsum(generator.exponential(1e9 / rate_hz, count))
    return times, generator.uniform(low, high, count)


def model_defaults():
    """The model's default parameters, read from its source, for the figures of a run without plusargs."""
    text = SOURCES[0].read_text()
    defaults = {}
    for name in ("gain_uv_per_e", "baseline_v", "trigger_delay_ns"):
        for line in text.splitlines():
            fields = line.split()
            if len(fields) >= 4 and fields[0] == "real" and fields[1] == name and fields[2] == "=":
                defaults[name] = float(fields[3].rstrip(";"))
        if name not in defaults:
            raise ModelError(f"{SOURCES[0].name} has no default for {name}")
    return defaults


def throughput_table(directory, rates=THROUGHPUT_RATES_MCPS):
    directory = Path(directory)
    binary = compile_model(directory)
    parameters = model_defaults()
    rows = []
    for rate in rates:
        times, charges = poisson_photons(rate * 1e6)
        log = run_model(binary, directory, f"record_{rate:g}mcps", times, charges, {"track_follow": 0})
        figures = record_figures(log, parameters)
        rows.append((rate, figures))
        print(f"{rate:g} Mcps: throughput {figures['throughput_pct']:.2f} %, "
              f"discarded {figures['discarded_pct']:.2f} %, baseline shift {figures['baseline_shift_mv']:.2f} mV, "
              f"droop {figures['droop_mv']:.4f} mV")
    lines = ["| Rate (Mcps) | Throughput (%) | Discarded as pile-up (%) | Baseline shift (mV) | Droop in a read (mV) |",
             "|---|---|---|---|---|"]
    for rate, figures in rows:
        lines.append(f"| {rate:g} | {figures['throughput_pct']:.1f} | {figures['discarded_pct']:.1f} | "
                     f"{figures['baseline_shift_mv']:.1f} | {figures['droop_mv']:.4f} |")
    (directory / "throughput.md").write_text("\n".join(lines) + "\n")
    with open(directory / "throughput.csv", "w") as handle:
        handle.write("rate_mcps,throughput_pct,discarded_pct,baseline_shift_mv,droop_mv\n")
        for rate, figures in rows:
            handle.write(f"{rate:g},{figures['throughput_pct']:.4f},{figures['discarded_pct']:.4f},"
                         f"{figures['baseline_shift_mv']:.4f},{figures['droop_mv']:.6f}\n")
    return rows


def main():
    parser = argparse.ArgumentParser(
        description="Poisson records at 0.2 to 2 Mcps with the model's defaults, the typical-corner fit, "
                    "written as throughput.md and throughput.csv into the folder.")
    parser.add_argument("command", choices=["throughput"])
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()
    try:
        throughput_table(arguments.folder)
    except ModelError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
