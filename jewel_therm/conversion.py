"""Conversion bench: the trim at 30 C and 1.8 V and one point, on the whole loop, in one ngspice launch.

Each run starts near lock. The ring's curve at the point's corner and temperature, from a short
run of jt_vco alone, and the lock formula give the starting VCTRL.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import design, spice, trim, waveform
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "loop_fixture.sp"
PROBE_VCTRL = tuple(round(0.30 + 0.05 * n, 2) for n in range(23))
PROBE_US = 12
SETTLE_US = 30
AVERAGE_US = 50
TRIM_VOLTS = 1.8


def probe_deck(header, netlist, conditions):
    """A short run of jt_vco alone at each probe VCTRL, for each (celsius, volts) condition."""
    lines = ["* ring curve probe", f".include {header}", f".include {netlist}", f".param vdd={conditions[0][1]}", "vsupply vdda 0 {vdd}"]
    for n, volts in enumerate(PROBE_VCTRL):
        lines += [f"vctrl{n} vc{n} 0 {volts}", f"xvco{n} vdda 0 vc{n} clk{n} jt_vco", f"xload{n} vdda 0 clk{n} p1_{n} p2_{n} jt_phases"]
    clocks = " ".join(f"v(clk{n})" for n in range(len(PROBE_VCTRL)))
    lines += [f".save {clocks}", ".control"]
    for celsius, volts in conditions:
        lines += [f"option temp={celsius}", f"alterparam vdd={volts}", "reset", f"tran 5n {PROBE_US}u",
                  f"wrdata {_name('probe', celsius, volts)}.data {clocks}"]
    return "\n".join(lines + [".endc", ".end", ""])


def _name(stem, celsius, volts):
    return f"{stem}_{celsius:g}C_{volts:g}V".replace(".", "p").replace("-", "m")


def ring_curve(folder, celsius, volts):
    names = [f"clk{n}" for n in range(len(PROBE_VCTRL))]
    waves = waveform.read(Path(folder) / f"{_name('probe', celsius, volts)}.data", names)
    curve = []
    for vctrl, name in zip(PROBE_VCTRL, names):
        edges = waveform.rising_edges(*waves[name], volts / 2)
        try:
            curve.append((vctrl, waveform.mean_frequency(edges, PROBE_US * 1e-6 / 3, PROBE_US * 1e-6)))
        except MeasureError:
            continue
    return curve


def starting_vctrl(curve, frequency):
    """VCTRL at which the ring runs at frequency, interpolated in log frequency along its rising curve.

    The curve is cut where it stops rising by 1 % a step, because the ring's top frequency is
    bounded and the flat end would make the interpolation ambiguous.
    """
    rising = curve[:1]
    for vctrl, hertz in curve[1:]:
        if hertz < rising[-1][1]:
            raise MeasureError(f"the ring's frequency falls with VCTRL: {curve}")
        if hertz < 1.01 * rising[-1][1]:
            break
        rising.append((vctrl, hertz))
    if len(rising) < 2:
        raise MeasureError(f"the ring's curve rises over {len(rising)} of the probe's VCTRL values")
    volts, hertz = np.array(rising).T
    if not hertz[0] <= frequency <= hertz[-1]:
        raise MeasureError(f"{frequency / 1e6:.3f} MHz lies outside the ring's rising curve, {hertz[0] / 1e6:.3f} to {hertz[-1] / 1e6:.3f} MHz")
    return float(np.interp(np.log(frequency), np.log(hertz), volts))


def loop_deck(header, netlist, runs):
    """runs: (name, celsius, volts, vctrl) in order; each is one transient of SETTLE_US + AVERAGE_US."""
    stop = SETTLE_US + AVERAGE_US
    fixture = FIXTURE.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    lines = ["* conversion", f".include {header}", f".include {netlist}", f".param vdd={runs[0][2]} vctrl0={runs[0][3]:.4f}",
             "vsupply vsup 0 {vdd}", "vrefstep refstep 0 0", fixture, ".save v(fptat) v(xdut.vctrl)", ".control"]
    for name, celsius, volts, vctrl in runs:
        lines += [f"option temp={celsius}", f"alterparam vdd={volts}", f"alterparam vctrl0={vctrl:.4f}", "reset",
                  f"tran 10n {stop}u", f"wrdata {name}.data v(fptat) v(xdut.vctrl)"]
    return "\n".join(lines + [".endc", ".end", ""])


def frequency(folder, name, volts):
    waves = waveform.read(Path(folder) / f"{name}.data", ["fptat", "vctrl"])
    edges = waveform.rising_edges(*waves["fptat"], volts / 2)
    start, stop = SETTLE_US * 1e-6, (SETTLE_US + AVERAGE_US) * 1e-6
    return waveform.mean_frequency(edges, start, stop), edges, (start, stop)


def main():
    header, netlist, folder = spice.signoff_paths()
    point = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    trimming = (trim.TRIM_C, TRIM_VOLTS)
    conditions = [trimming] + [point] * (point != trimming)

    spice.run(probe_deck(header, netlist, conditions), folder, "probe")
    starts = [starting_vctrl(ring_curve(folder, *condition), design.lock_frequency(condition[0])) for condition in conditions]

    runs = [(name, *condition, vctrl) for name, condition, vctrl in zip(("trim", "point"), conditions, starts)]
    spice.run(loop_deck(header, netlist, runs), folder, "loop")

    measured = {name: frequency(folder, name, volts) for name, celsius, volts, _ in runs}
    f_trim, edges_trim, window = measured["trim"]
    f_point, edges, window = measured[runs[-1][0]]
    error = trim.trimmed_error_c(f_point, point[0], f_trim)
    print(f"vctrl_start = {starts[-1]:.4f}")
    print(f"f_trim_mhz = {f_trim / 1e6:.6f}")
    print(f"f_ptat_mhz = {f_point / 1e6:.6f}")
    print(f"reading_c = {error + point[0]:.4f}")
    print(f"trimmed_error_c = {error:.4f}")
    print(f"halves_c = {waveform.halves_c(edges, *window, point[0]):.4f}")
    print(f"halves_c = {waveform.halves_c(edges_trim, *window, trim.TRIM_C):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"conversion: {error}")
