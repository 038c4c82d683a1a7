import numpy as np
import pytest

from jewel_therm import post
from jewel_therm.waveform import MeasureError


def clock_rows(edges, stop, high=1.8, duty=0.5, rise=1e-9):
    """A clock whose rising edges cross mid-supply exactly at edges, with straight 1 ns edges."""
    points = [(0.0, 0.0)]
    for start, end in zip(edges, list(edges[1:]) + [stop]):
        fall = start + duty * (end - start)
        points += [(start - rise / 2, 0.0), (start + rise / 2, high), (fall - rise / 2, high), (fall + rise / 2, 0.0)]
    points.append((stop, 0.0))
    time, value = np.array([point for point in points if 0 <= point[0] <= stop]).T
    return time, value


def write(path, *waves):
    columns = []
    for time, value in waves:
        columns += [time, value]
    np.savetxt(path, np.array(columns).T)


def test_runt_is_an_unmatched_edge():
    clock = list(np.arange(0, 80e-6, 2.7e-6))
    pulses = [edge + 30e-9 for edge in clock]
    assert post.unmatched_edges(clock, pulses, 30e-6, 80e-6) == 0
    runt = sorted(clock + [41.0e-6])
    assert post.unmatched_edges(runt, pulses, 30e-6, 80e-6) == 1
    assert post.shortest_period(runt, 30e-6, 80e-6) < 0.5


@pytest.mark.parametrize("lead", [-2e-9, 2e-9])
def test_pulse_either_side_of_its_edge_counts(lead):
    clock = list(np.arange(0, 80e-6, 2.7e-6))
    pulses = [edge - lead for edge in clock]
    assert post.unmatched_edges(clock, pulses, 30e-6, 80e-6) == 0
    assert post.unmatched_edges(clock, pulses[:-3] + pulses[-2:], 30e-6, 80e-6) == 1


def test_startup_settling(tmp_path):
    periods = [1 / 0.2e6] * 40 + [1 / 0.37e6] * 120
    edges = 20e-6 + np.cumsum(periods)
    edges = edges[edges < 450e-6]
    write(tmp_path / "startup.data", clock_rows(edges, 450e-6))
    figures = post.startup(tmp_path, 1.8, 27.0)
    assert figures["settle_us"] == pytest.approx(20 + 40 * 5, abs=0.1)
    assert figures["final_mhz"] == pytest.approx(0.37, rel=1e-3)


@pytest.mark.parametrize("before, after, peak", [(0.37e6, 0.34e6, 0.333e6), (0.34e6, 0.37e6, 0.377e6)])
def test_overshoot_both_directions(tmp_path, before, after, peak):
    periods = [1 / before] * 15 + [1 / peak] * 3 + [1 / after] * 30
    edges = 40e-6 - 15 / before + np.cumsum([0] + periods)
    figures = post.overshoot(edges[edges < 100e-6], 40, 100)
    assert figures["overshoot_pct"] == pytest.approx(abs(peak - after) / abs(after - before) * 100, rel=0.02)


def test_no_step_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.overshoot(np.arange(0.1e-6, 100e-6, 1 / 0.37e6), 40, 100)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.startup(tmp_path, 1.8, 27.0)
