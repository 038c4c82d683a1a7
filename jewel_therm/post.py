"""Figures from the edges that the whole-loop benches wrote with wrdata."""
from pathlib import Path

import numpy as np

from . import waveform
from .waveform import MeasureError


def _edges(folder, name, names, supply):
    waves = waveform.read(Path(folder) / f"{name}.data", names)
    return {key: waveform.rising_edges(*waves[key], supply / 2) for key in names}


def unmatched_edges(clock, pulses, start, stop):
    """FPTAT periods in the window less the PHI1F pulses that belong to them: a runt adds a period and no packet.

    Each pulse belongs to the FPTAT edge nearest to it, so the pulses are counted from half a mean
    period before the window's first edge to half a mean period before its last. A pulse a few
    nanoseconds ahead of its edge, as under supply ripple, then still counts.
    """
    inside = [edge for edge in clock if start <= edge <= stop]
    if len(inside) < 3:
        raise MeasureError("too few FPTAT edges to match against PHI1F")
    half = (inside[-1] - inside[0]) / (len(inside) - 1) / 2
    return (len(inside) - 1) - sum(inside[0] - half <= edge < inside[-1] - half for edge in pulses)


def shortest_period(edges, start, stop):
    """The shortest FPTAT period in the window, as a share of the mean period."""
    inside = np.asarray([edge for edge in edges if start <= edge <= stop])
    if len(inside) < 3:
        raise MeasureError("too few FPTAT edges for a shortest period")
    periods = np.diff(inside)
    return float(periods.min() / periods.mean())


def startup(folder, supply_volts, celsius, stop_us=330, final_us=40, tolerance=0.01):
    """Time from the start of the supply ramp until every period of f_PTAT stays within 1 % of its final value."""
    edges = _edges(folder, "startup", ["fptat"], supply_volts)["fptat"]
    final = waveform.mean_frequency(edges, (stop_us - final_us) * 1e-6, stop_us * 1e-6)
    settle_us = waveform.settling_time(edges, final, tolerance) * 1e6
    if settle_us > stop_us - final_us:
        raise MeasureError(f"f_PTAT settled at {settle_us:.0f} us, inside the final {final_us} us of the run")
    return {"final_mhz": final / 1e6, "settle_us": settle_us}


def overshoot(edges, step_us, stop_us, before_us=10, final_us=25):
    """Overshoot of f_PTAT, period by period, after a step at step_us, as a share of the step."""
    before = waveform.mean_frequency(edges, (step_us - before_us) * 1e-6, step_us * 1e-6)
    after = waveform.mean_frequency(edges, (stop_us - final_us) * 1e-6, stop_us * 1e-6)
    late = np.asarray([edge for edge in edges if edge > step_us * 1e-6])
    if len(late) < 4:
        raise MeasureError("too few periods after the step")
    periods = 1 / np.diff(late)
    size = after - before
    if abs(size) < 0.02 * before:
        raise MeasureError(f"the step moved f_PTAT by {size / before:.2%}, too little to judge overshoot")
    beyond = np.max((periods - after) * np.sign(size))
    return {"f_before_mhz": before / 1e6, "f_after_mhz": after / 1e6, "overshoot_pct": max(beyond, 0.0) / abs(size) * 100}
