"""Plot of the slow shaper's pulse at every trim code, from the search runs of one peaking bench run."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from peaking_time import load_waveforms, peaking_time, step_midpoint  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of a peaking bench run, with search_code0.txt to search_code7.txt")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in range(8):
        path = os.path.join(arguments.folder, f"search_code{code}.txt")
        time, step, output = load_waveforms(path)
        start = step_midpoint(time, step)
        peaking = peaking_time(time, step, output)
        axes.plot((time - start) * 1e6, (output - output[0]) * 1e3, linewidth=1.0,
                  label=f"code {code}, {peaking * 1e6:.3f} us")

    # Axes
    axes.set_xlim(-0.2, 1.8)
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("SHOUT above baseline (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    if arguments.title:
        axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
