"""Mismatch spread of the lock frequency, from jt_ptat, jt_integrator and jt_converter without the ring.

The converter is clocked at two fixed frequencies while VCTRL is held. The net current into VCTRL
falls linearly with the frequency, and the lock frequency is where it crosses zero. The sample's
mismatch stays the same across the runs of one launch.
"""
import argparse
import os
import sys

from . import spice, trim
from .waveform import MeasureError

FREQUENCIES = (0.34e6, 0.40e6)
VCTRL = 0.52
SETTLE_US = 40
AVERAGE_US = 40


def deck(header, netlist, supply, temperatures):
    stop = SETTLE_US + AVERAGE_US
    lines = ["* mismatch spread", f".include {header}", f".include {netlist}", f".param vdd={supply} fclk={FREQUENCIES[0]}",
             "vsupply vdda 0 {vdd}",
             "vclock fclock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)", "rclock fclock fref 200",
             "xreference vdda 0 fref phi1r phi2r jt_phases",
             "xptat vdda 0 phi1r phi2r iptat ibias c1top jt_ptat",
             "xintegrator vdda 0 iptat iout vctrl jt_integrator",
             f"vhold vctrl 0 {VCTRL}",
             "vfeedback ffeedback 0 pulse(0 {vdd} 0.1u 1n 1n {0.5/fclk-1n} {1/fclk})", "rfeedback ffeedback fptat 200",
             "xfeedback vdda 0 fptat phi1f phi2f jt_phases",
             "xconverter vdda 0 vref phi1f phi2f c1top ibias iout vctrl jt_converter",
             "vreference vref 0 0.6",
             ".save i(vhold)", ".control"]
    for celsius in temperatures:
        for n, hertz in enumerate(FREQUENCIES):
            lines += [f"alterparam fclk={hertz:.6g}", "reset", f"option temp={celsius}", f"tran 20n {stop}u",
                      f"meas tran inet_{int(celsius)}_{n} avg i(vhold) from={SETTLE_US}u to={stop}u",
                      f"print inet_{int(celsius)}_{n}"]
    return "\n".join(lines + [".endc", ".end", ""])


def lock_frequency(net_currents):
    """Zero of the net current into VCTRL, from its values at the two clock frequencies."""
    (fa, fb), (ia, ib) = FREQUENCIES, net_currents
    slope = (ib - ia) / (fb - fa)
    if not slope < 0:
        raise MeasureError(f"the net current into VCTRL does not fall with frequency: {ia:.4g} A, {ib:.4g} A")
    return fa - ia / slope


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewel_therm.spread")
    parser.add_argument("--temperatures", default="30", help="comma-separated, in C; 30 C is always run")
    arguments = parser.parse_args(argv)
    temperatures = sorted({trim.TRIM_C, *(float(word) for word in arguments.temperatures.split(","))})
    header, netlist, folder = spice.signoff_paths()
    supply = float(os.environ["SIGNOFF_VDD"])
    log = spice.run(deck(header, netlist, supply, temperatures), folder, "spread")
    found = spice.values(log)
    locks = {}
    for celsius in temperatures:
        names = [f"inet_{int(celsius)}_{n}" for n in range(len(FREQUENCIES))]
        if any(name not in found for name in names):
            raise MeasureError(f"the spread run printed no net current at {celsius:g} C")
        locks[celsius] = lock_frequency([found[name] for name in names])
    print(f"f_ptat_mhz = {locks[trim.TRIM_C] / 1e6:.6f}")
    for celsius in temperatures:
        if celsius != trim.TRIM_C:
            print(f"trimmed_error_c = {trim.trimmed_error_c(locks[celsius], celsius, locks[trim.TRIM_C]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"spread: {error}")
