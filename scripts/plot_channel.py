"""Plot of a channel bench's waveforms for the documents: SHOUT, OUT and the phases."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_read import READ_COLUMNS, MeasurementError, read_waveforms  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="channel_waves.txt of a channel bench run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        waves = read_waveforms(arguments.waves, READ_COLUMNS)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    time_us = waves["time"] * 1e6
    figure, (analog, logic) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5),
                                            gridspec_kw={"height_ratios": [3, 1]})
    analog.plot(time_us, waves["shout"], label="SHOUT", linewidth=0.8)
    analog.plot(time_us, waves["out"], label="OUT", linewidth=0.8)
    analog.set_ylabel("V")
    analog.legend(loc="upper left")
    analog.grid(alpha=0.3)
    if arguments.title:
        analog.set_title(arguments.title, fontsize=10)

    # Phase lines stacked
    for offset, name in enumerate(["trk_n", "rd", "valid"]):
        logic.plot(time_us, waves[name] / max(waves["vddd"].max(), 1e-9) * 0.8 + 1.1 * offset,
                   linewidth=0.8)
    logic.set_yticks([0.4, 1.5, 2.6], ["TRK_N", "RD", "VALID"])
    logic.set_xlabel("time (us)")
    logic.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
