"""Conversion bench: the trim at 30 C and 1.8 V and its points, on the whole loop, in one ngspice launch.

    python3 -m jewel_therm.conversion               the point that signoff sets
    python3 -m jewel_therm.conversion supply-ends   0 and 70 C at 1.62 and 1.98 V
"""
import os
import sys

from . import loop, spice, trim, waveform
from .waveform import MeasureError

TRIM_VOLTS = 1.8
SUPPLY_ENDS = ((0.0, 1.62), (0.0, 1.98), (70.0, 1.62), (70.0, 1.98))


def convert(header, netlist, folder, points):
    """{"trim": (f, halves), point: (f, halves)} from the trim's run and one run a point."""
    trimming = (trim.TRIM_C, TRIM_VOLTS)
    conditions = [trimming] + [point for point in points if point != trimming]
    presets = loop.presets(header, netlist, folder, conditions)
    runs = [loop.Run("trim" if n == 0 else f"point{n}", *condition, presets[condition]) for n, condition in enumerate(conditions)]
    spice.run(loop.loop_deck(header, netlist, runs), folder, "loop")

    window = loop.window()
    measured = {}
    for run, condition in zip(runs, conditions):
        edges = loop.edges(folder, run)["fptat"]
        measured[condition] = (waveform.mean_frequency(edges, *window), waveform.halves_c(edges, *window, run.celsius))
    return measured, presets


def point_figures(measured, point, f_trim):
    f_point, halves = measured[point]
    error = trim.trimmed_error_c(f_point, point[0], f_trim)
    return {"f_ptat_mhz": f_point / 1e6, "reading_c": error + point[0], "trimmed_error_c": error, "halves_c": halves}


def main(argv):
    header, netlist, folder = spice.signoff_paths()
    trimming = (trim.TRIM_C, TRIM_VOLTS)
    if argv[1:] == ["supply-ends"]:
        points = list(SUPPLY_ENDS)
    elif len(argv) == 1:
        points = [(float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))]
    else:
        sys.exit("usage: python3 -m jewel_therm.conversion [supply-ends]")
    measured, presets = convert(header, netlist, folder, points)
    f_trim, halves_trim = measured[trimming]

    print(f"f_trim_mhz = {f_trim / 1e6:.6f}")
    for point in points:
        figures = point_figures(measured, point, f_trim)
        print(f"* {point[0]:g} C, {point[1]:g} V: VCTRL preset {presets[point].vctrl:.4f} V, formula {presets[point].f_lock / 1e6:.6f} MHz")
        print(f"ring_gain_per_v = {presets[point].slope:.3f}")
        for name, value in figures.items():
            print(f"{name} = {value:.6f}")
    print(f"halves_c = {halves_trim:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except KeyError as missing:
        sys.exit(f"conversion: {missing} is not set: run this bench through signoff")
    except MeasureError as error:
        sys.exit(f"conversion: {error}")
