"""Whole-loop benches: supply, ripple, power and loop_step start near lock, startup from the ramp.

    python3 -m jewel_therm.benches {supply|ripple|power|loop_step|startup}

The first four run the probes of jewel_therm.loop for their conditions, then all their loop runs
in one ngspice launch. Each prints its figures as 'name = number'.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import loop, post, spice, waveform
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_ENDS = (1.62, 1.98)
STEP_US, STEP_STOP_US = 40, 160
RIPPLE_FIRST_US, RIPPLE_STOP_US, RIPPLE_LIMIT_C = 50, 170, 0.5
RIPPLE_CEILING_NS = 2
BLOCKS = ("reference", "ptat", "integrator", "vco", "feedback", "converter")


def supply(header, netlist, folder, celsius, volts):
    """f_PTAT at 1.98 V against 1.62 V, in C equivalent; the point at 1.8 V is the conversion's."""
    conditions = [(celsius, end) for end in SUPPLY_ENDS]
    presets = loop.presets(header, netlist, folder, conditions)
    runs = [loop.Run(name, *condition, presets[condition]) for name, condition in zip(("low", "high"), conditions)]
    spice.run(loop.loop_deck(header, netlist, runs), folder, "loop")
    window = loop.window()
    found = {run.name: loop.edges(folder, run)["fptat"] for run in runs}
    f = {name: waveform.mean_frequency(edges, *window) for name, edges in found.items()}
    return {"f_low_mhz": f["low"] / 1e6, "f_high_mhz": f["high"] / 1e6,
            "shift_c": waveform.shift_c(f["high"], f["low"], celsius),
            "halves_low_c": waveform.halves_c(found["low"], *window, celsius),
            "halves_high_c": waveform.halves_c(found["high"], *window, celsius)}


def ripple(header, netlist, folder, celsius, volts):
    """f_PTAT under 100 mVpp at 12.5 MHz against the quiet run from the same start; runts under ripple.

    The ripple runs from the start, and the shift is read over every 50 us window from RIPPLE_FIRST_US
    to RIPPLE_STOP_US in steps of 10 us; shift_c is the conversion's window, shift_worst_c the
    largest over all of them. The halves are judged on the quiet run, because under ripple each edge
    moves by nanoseconds, and the quiet run's windows must agree within quiet_spread_c, which
    bounds what the solver alone adds to a shift.
    """
    condition = (celsius, volts)
    preset = loop.presets(header, netlist, folder, [condition])[condition]
    vectors = ("v(fptat)", "v(xdut.phi1f)")
    common = dict(step_ns=2, ceiling_ns=RIPPLE_CEILING_NS, stop_us=RIPPLE_STOP_US, vectors=vectors, pulsed=True)
    runs = [loop.Run("quiet", *condition, preset, **common),
            loop.Run("ripple", *condition, preset, params=(("ripple", 0.1),), **common)]
    spice.run(loop.loop_deck(header, netlist, runs), folder, "loop")
    window = loop.window()
    quiet, noisy = (loop.edges(folder, run, ("fptat", "phi1f")) for run in runs)
    f_quiet, f_noisy = (waveform.mean_frequency(run["fptat"], *window) for run in (quiet, noisy))
    starts = np.arange(RIPPLE_FIRST_US, RIPPLE_STOP_US - loop.AVERAGE_US + 1, 10)
    windows = [loop.window(start) for start in starts]
    f_windows = [(waveform.mean_frequency(quiet["fptat"], *w), waveform.mean_frequency(noisy["fptat"], *w)) for w in windows]
    quiet_c = [waveform.shift_c(f_q, f_quiet, celsius) for f_q, _ in f_windows]
    shifts = [waveform.shift_c(f_n, f_q, celsius) for f_q, f_n in f_windows]
    span = (windows[0][0], windows[-1][1])
    return {"f_quiet_mhz": f_quiet / 1e6, "f_ripple_mhz": f_noisy / 1e6, "shift_c": waveform.shift_c(f_noisy, f_quiet, celsius),
            "shift_worst_c": max(shifts, key=abs), "shift_low_c": min(shifts), "shift_high_c": max(shifts),
            "windows_beyond": sum(abs(shift) > RIPPLE_LIMIT_C for shift in shifts),
            "quiet_spread_c": max(quiet_c) - min(quiet_c),
            "extra_edges": post.unmatched_edges(noisy["fptat"], noisy["phi1f"], *span),
            "shortest_period": post.shortest_period(noisy["fptat"], *span),
            "halves_c": waveform.halves_c(quiet["fptat"], *window, celsius),
            "halves_ripple_c": waveform.halves_c(noisy["fptat"], *window, celsius)}


def power(header, netlist, folder, celsius, volts):
    """Core power and each block's supply current, averaged over the transient's window in lock."""
    condition = (celsius, volts)
    preset = loop.presets(header, netlist, folder, [condition])[condition]
    ammeters = tuple(f"i(vm{block})" for block in BLOCKS)
    run = loop.Run("power", *condition, preset, vectors=("v(fptat)", "i(vsupply)") + ammeters)
    spice.run(loop.loop_deck(header, netlist, [run], fixture=ROOT / "benches" / "power.sp", prefix=""), folder, "loop")
    waves = waveform.read(Path(folder) / f"{run.name}.data", ["fptat", "supply"] + list(BLOCKS))
    start, stop = loop.window()

    def mean(name):
        time, value = waves[name]
        inside = (time >= start) & (time <= stop)
        return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    edges = waveform.rising_edges(*waves["fptat"], volts / 2)
    figures = {"f_ptat_mhz": waveform.mean_frequency(edges, start, stop) / 1e6, "core_uw": -mean("supply") * volts * 1e6}
    figures.update({f"{block}_na": mean(block) * 1e9 for block in BLOCKS})
    return figures


def loop_step(header, netlist, folder, celsius, volts):
    """Overshoot of f_PTAT after a 40 mV step of VREF, which moves the lock by about 7 %."""
    condition = (celsius, volts)
    preset = loop.presets(header, netlist, folder, [condition])[condition]
    run = loop.Run("step", *condition, preset, stop_us=STEP_STOP_US, params=(("dref", 0.04), ("tstep", STEP_US)))
    spice.run(loop.loop_deck(header, netlist, [run]), folder, "loop")
    return post.overshoot(loop.edges(folder, run)["fptat"], STEP_US, STEP_STOP_US)


def startup(header, netlist, folder, celsius, volts):
    """The plain deck benches/startup.sp, from the supply ramp, with the loop fixture written in."""
    title, body = (ROOT / "benches" / "startup.sp").read_text().split("\n", 1)
    fixture = (ROOT / "benches" / "loop_fixture.sp").read_text().replace("$ROOT", str(ROOT))
    body = body.replace(".include loop_fixture.sp", fixture).replace(".control\n", ".control\nset num_threads=1\n", 1)
    log = spice.run("\n".join([f"* {title}", f".include {header}", f".include {netlist}", body]), folder, "startup")
    printed = spice.values(log)
    figures = post.startup(folder, volts, celsius)
    for name in ("ring_start_us", "vctrl_lock_us"):
        if name not in printed:
            raise MeasureError(f"the start-up deck printed no {name}")
        figures[name] = printed[name]
    return figures


BENCHES = {"supply": supply, "ripple": ripple, "power": power, "loop_step": loop_step, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m jewel_therm.benches {{{'|'.join(BENCHES)}}}")
    try:
        header, netlist, folder = spice.signoff_paths()
        figures = BENCHES[argv[1]](header, netlist, folder, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        sys.exit(f"{argv[1]}: {missing} is not set: run this bench through signoff")
    except MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
