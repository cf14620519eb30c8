"""Plot of the model's throughput table for the datasheet: throughput and baseline shift against rate."""

import argparse
import sys

import numpy as np

COLUMNS = ("rate_mcps", "throughput_pct", "discarded_pct", "baseline_shift_mv", "droop_mv")


def read_table(path):
    """Columns of the throughput CSV that `make throughput` writes."""
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if tuple(header) != COLUMNS:
            raise ValueError(f"{path}: columns {','.join(header)}, expected {','.join(COLUMNS)}")
        rows = [[float(field) for field in line.strip().split(",")] for line in handle if line.strip()]
    if len(rows) < 2 or any(len(row) != len(COLUMNS) for row in rows):
        raise ValueError(f"{path}: fewer than two complete rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="throughput.csv of make throughput")
    parser.add_argument("output", help="PNG file to write")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter

    try:
        table = read_table(arguments.table)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, (accepted, shift) = plt.subplots(1, 2, figsize=(8, 3))
    accepted.plot(table["rate_mcps"], table["throughput_pct"], "o-", label="read")
    accepted.plot(table["rate_mcps"], table["discarded_pct"], "s--", label="discarded as pile-up")
    accepted.axhline(50, color="grey", linewidth=0.8, linestyle=":")
    accepted.set_xlabel("Poisson rate (Mcps)")
    accepted.set_ylabel("% of input pulses")
    accepted.legend(fontsize=8)
    accepted.grid(alpha=0.3)

    shift.plot(table["rate_mcps"], table["baseline_shift_mv"], "o-")
    shift.set_xlabel("Poisson rate (Mcps)")
    shift.set_ylabel("held value shift (mV)")
    shift.grid(alpha=0.3)

    # Rates on a log axis, labelled at the rates that were run
    for axes in (accepted, shift):
        axes.set_xscale("log")
        axes.set_xticks(table["rate_mcps"])
        axes.set_xticklabels([f"{rate:g}" for rate in table["rate_mcps"]])
        axes.xaxis.set_minor_formatter(NullFormatter())

    figure.suptitle("Channel model, typical fit, no clipping modelled, 20000 pulses of 500 to 10000 e per rate",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
