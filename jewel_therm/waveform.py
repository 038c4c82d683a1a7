"""Waveforms that ngspice writes with wrdata, and the edges and frequencies in them."""
import math
from pathlib import Path

import numpy as np

KELVIN = 273.15


class MeasureError(Exception):
    """A waveform or a reading that can't give the figure asked for."""


def read(path, names):
    """{name: (time, value)} from a wrdata file that holds one time and value column pair for each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(rows[-1]) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns, not {2 * len(names)} for {', '.join(names)}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return {name: (table[:, 2 * n], table[:, 2 * n + 1]) for n, name in enumerate(names)}


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold upwards, interpolated between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    above = value >= threshold
    at = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - value[at]) / (value[at + 1] - value[at])
    return time[at] + share * (time[at + 1] - time[at])


def mean_frequency(edges, start, stop):
    """Frequency over the whole periods between the first and last edge inside [start, stop]."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} edges between {start:.3g} s and {stop:.3g} s, too few for a frequency")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def halves_c(edges, start, stop, celsius):
    """Difference in C equivalent between the second and first half of the window, at a PTAT frequency."""
    middle = (start + stop) / 2
    first, second = mean_frequency(edges, start, middle), mean_frequency(edges, middle, stop)
    return (second - first) / mean_frequency(edges, start, stop) * (celsius + KELVIN)


def shift_c(frequency, reference, celsius):
    """A frequency's shift from a reference, in C equivalent at a PTAT frequency."""
    if not (reference > 0 and math.isfinite(frequency)):
        raise MeasureError(f"no shift from {frequency} against {reference}")
    return (frequency - reference) / reference * (celsius + KELVIN)


def settling_time(edges, final, tolerance, start=0.0):
    """Time from start after which every period's frequency stays within tolerance of final."""
    edges = np.asarray([edge for edge in edges if edge >= start])
    if len(edges) < 3:
        raise MeasureError("too few edges for a settling time")
    periods = 1 / np.diff(edges)
    outside = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    if len(outside) and outside[-1] == len(periods) - 1:
        raise MeasureError("the last period is still outside the tolerance")
    return (edges[outside[-1] + 1] if len(outside) else edges[0]) - start
