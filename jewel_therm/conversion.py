"""Conversion bench: the trim at 30 C and 1.8 V and one point, on the whole loop, in one ngspice launch."""
import os
import sys

from . import loop, spice, trim, waveform
from .waveform import MeasureError

TRIM_VOLTS = 1.8


def main():
    header, netlist, folder = spice.signoff_paths()
    point = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    trimming = (trim.TRIM_C, TRIM_VOLTS)
    conditions = [trimming] + [point] * (point != trimming)
    presets = loop.presets(header, netlist, folder, conditions)

    runs = [loop.Run(name, *condition, presets[condition]) for name, condition in zip(("trim", "point"), conditions)]
    spice.run(loop.loop_deck(header, netlist, runs), folder, "loop")

    window = loop.window()
    measured = {}
    for run in runs:
        edges = loop.edges(folder, run)["fptat"]
        measured[run.name] = (waveform.mean_frequency(edges, *window), waveform.halves_c(edges, *window, run.celsius))
    f_trim, halves_trim = measured["trim"]
    f_point, halves_point = measured[runs[-1].name]
    error = trim.trimmed_error_c(f_point, point[0], f_trim)
    print(f"vctrl_start = {presets[point].vctrl:.4f}")
    print(f"f_lock_formula_mhz = {presets[point].f_lock / 1e6:.6f}")
    print(f"f_trim_mhz = {f_trim / 1e6:.6f}")
    print(f"f_ptat_mhz = {f_point / 1e6:.6f}")
    print(f"reading_c = {error + point[0]:.4f}")
    print(f"trimmed_error_c = {error:.4f}")
    print(f"halves_c = {halves_point:.4f}")
    print(f"halves_c = {halves_trim:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"conversion: {error}")
