"""Draw doc/loop_step.png: f_PTAT period by period on loop_step, before and after the feedforward unit.

    python3 doc/plot_loop_step.py BEFORE.data AFTER.data

Each file is the wrdata output of a loop_step run at tt and 27 C, v(fptat) in its first two columns.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jewel_therm import waveform  # noqa: E402

STEP_US = 40


def periods(path):
    table = np.loadtxt(path)
    edges = waveform.rising_edges(table[:, 0], table[:, 1], 0.9)
    return edges[1:] * 1e6, 1e-6 / np.diff(edges)


def main(before, after):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for path, label in ((before, "C_int 1.2 pF, no feedforward"), (after, "C_int 0.6 pF, feedforward unit")):
        time, frequency = periods(path)
        axes.plot(time, frequency, marker=".", markersize=2, linewidth=0.8, label=label)
    axes.axvline(STEP_US, color="grey", linewidth=0.6)
    axes.set_xlabel("time (us), VREF steps from 0.60 to 0.64 V at 40 us")
    axes.set_ylabel("f_PTAT of each period (MHz)")
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).resolve().parent / "loop_step.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plot_loop_step.py BEFORE.data AFTER.data")
    main(*sys.argv[1:])
