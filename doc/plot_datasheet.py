"""Draws the datasheet's curves from one sign-off run and the model's sweep.

    python3 doc/plot_datasheet.py RUN_FOLDER

RUN_FOLDER is the sign-off's build/signoff/jewel_therm of the run; the sweep is doc/model_sweep.csv.
Writes doc/f_ptat.png, doc/trimmed_error.png and doc/startup.png.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jewel_therm import waveform  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def sweep():
    rows = list(csv.DictReader(open(ROOT / "doc" / "model_sweep.csv")))
    if not rows:
        sys.exit("plot_datasheet: doc/model_sweep.csv is empty")
    return rows


def points(folder, row):
    """{corner: [(celsius, value)]} of one row at 1.8 V from the run's spec/values.csv."""
    found = {}
    for line in csv.DictReader(open(Path(folder) / "spec" / "values.csv")):
        if line["row"] != row:
            continue
        words = dict(word.split("=") for word in line["where"].split()[1:] if "=" in word)
        if float(words.get("vdd", 1.8)) != 1.8:
            continue
        found.setdefault(line["where"].split()[0], []).append((float(words["temp"]), float(line["value"])))
    if not found:
        sys.exit(f"plot_datasheet: no {row} in {folder}/spec/values.csv")
    return found


def against_temperature(folder, column, row, label, out):
    table = sweep()
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, colour in CORNERS.items():
        mine = [(float(r["celsius"]), float(r[column])) for r in table if r["corner"] == corner]
        if mine:
            axes.plot(*zip(*mine), color=colour, label=f"{corner}, model")
        for celsius, value in sorted(points(folder, row).get(corner, [])):
            axes.plot(celsius, value, "o", color=colour, markerfacecolor="none")
    axes.plot([], [], "ok", markerfacecolor="none", label="transistors, extracted core")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(label)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / out)


def startup(folder):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for celsius, colour in (("0", "tab:blue"), ("70", "tab:red")):
        found = sorted(Path(folder).glob(f"spec/startup/tt_temp_{celsius}*/startup.data"))
        if not found:
            sys.exit(f"plot_datasheet: no startup data at tt, {celsius} C in {folder}")
        waves = waveform.read(found[0], ["fptat"])
        edges = waveform.rising_edges(*waves["fptat"], 0.9)
        if len(edges) < 3:
            sys.exit(f"plot_datasheet: {found[0]} holds {len(edges)} FPTAT edges")
        axes.plot(1e6 * edges[1:], 1e-6 / np.diff(edges), color=colour, label=f"tt, {celsius} C")
    axes.set_xlabel("time from the supply ramp (us)")
    axes.set_ylabel("f_PTAT, period by period (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png")


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    folder = Path(argv[1])
    against_temperature(folder, "f_ptat_mhz", "f_ptat_range", "f_PTAT (MHz)", "f_ptat.png")
    against_temperature(folder, "trimmed_error_c", "trimmed_error", "trimmed error (C)", "trimmed_error.png")
    startup(folder)


if __name__ == "__main__":
    main(sys.argv)
