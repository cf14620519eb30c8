"""Plot of the held peak against charge and its residual from the straight line, from linearity bench runs."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_read import (FULL_SCALE, READ_COLUMNS, least_squares, read_groups,  # noqa: E402
                          read_waveforms, single_reads)


def held_against_charge(path):
    groups = read_groups(read_waveforms(path, READ_COLUMNS))
    reads = single_reads(groups, len(groups))
    charge = np.array([q for q, _ in reads])
    held = np.array([r["held"] for _, r in reads])
    return charge, held


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("runs", nargs="+", help="LABEL=linearity_waves.txt, one for each corner")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (held_axes, residual_axes) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True,
                                                     gridspec_kw={"height_ratios": [3, 2]})
    for run in arguments.runs:
        label, path = run.split("=", 1)
        charge, held = held_against_charge(path)
        slope, offset = least_squares(charge, held)
        residual = held - (offset + slope * charge)
        held_axes.plot(charge, held, marker="o", markersize=3, linewidth=1.0,
                       label=f"{label}, {slope * 1e6:.1f} uV/e")
        residual_axes.plot(charge, residual / FULL_SCALE * 100.0, marker="o", markersize=3, linewidth=1.0,
                           label=label)

    # Axes
    held_axes.set_ylabel("held peak at OUT (V)")
    held_axes.grid(True, linewidth=0.3)
    held_axes.legend(fontsize=7)
    residual_axes.axhline(0.5, color="gray", linewidth=0.6, linestyle="--")
    residual_axes.axhline(-0.5, color="gray", linewidth=0.6, linestyle="--")
    residual_axes.set_xlabel("charge (electrons)")
    residual_axes.set_ylabel("residual (% of full scale)")
    residual_axes.grid(True, linewidth=0.3)
    if arguments.title:
        held_axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
