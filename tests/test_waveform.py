import numpy as np
import pytest

from jewel_therm import waveform
from jewel_therm.waveform import MeasureError


def square(frequency, stop, duty=0.5, high=1.8, delay=0.0, step=5e-9):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((time >= delay) & (phase < duty), high, 0.0)


def test_frequency_of_a_square_wave():
    time, value = square(0.37e6, 60e-6, duty=0.25, delay=1e-6)
    edges = waveform.rising_edges(time, value, 0.9)
    assert waveform.mean_frequency(edges, 5e-6, 55e-6) == pytest.approx(0.37e6, rel=1e-4)


def test_rising_edges_are_not_falling_edges():
    time, value = square(0.25e6, 20e-6, duty=0.25, delay=1e-6)
    edges = waveform.rising_edges(time, value, 0.9)
    assert edges[0] == pytest.approx(1e-6, abs=5e-9)
    assert edges[1] - edges[0] == pytest.approx(4e-6, abs=5e-9)


def test_whole_periods_only():
    edges = [1e-6, 3e-6, 5e-6, 7e-6, 9.5e-6]
    assert waveform.mean_frequency(edges, 0.5e-6, 8e-6) == pytest.approx(0.5e6)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        waveform.mean_frequency([1e-6, 2e-6], 0, 5e-6)


@pytest.mark.parametrize("first, second", [(0.370e6, 0.371e6), (0.371e6, 0.370e6)])
def test_halves_in_both_orders(first, second):
    edges = np.cumsum([0.1e-6] + [1 / first] * 9 + [1 / second] * 9)
    middle = (edges[0] + edges[-1]) / 2
    edges = edges - middle + 25e-6
    expected = (second - first) / ((first + second) / 2) * 303.15
    assert waveform.halves_c(edges, 0, 50e-6, 30.0) == pytest.approx(expected, rel=0.02)
    assert np.sign(waveform.halves_c(edges, 0, 50e-6, 30.0)) == np.sign(second - first)


@pytest.mark.parametrize("frequency, reference, expected", [(0.3711e6, 0.3700e6, 0.0011 / 0.37 * 303.15),
                                                            (0.3700e6, 0.3711e6, -0.0011 / 0.3711 * 303.15)])
def test_shift_sign(frequency, reference, expected):
    assert waveform.shift_c(frequency, reference, 30.0) == pytest.approx(expected, rel=1e-9)


def test_settling_time():
    periods = [1 / 0.30e6] * 20 + [1 / 0.36e6] * 5 + [1 / 0.37e6] * 40
    edges = np.cumsum([2e-6] + periods)
    assert waveform.settling_time(edges, 0.37e6, 0.01) == pytest.approx(edges[25], rel=1e-9)


def test_unsettled_end_fails():
    edges = np.cumsum([1 / 0.30e6] * 20)
    with pytest.raises(MeasureError):
        waveform.settling_time(edges, 0.37e6, 0.01)


def test_read(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" 0 0 0 1\n 1e-9 1.8 1e-9 0.5\n")
    waves = waveform.read(path, ["fptat", "vctrl"])
    assert list(waves["fptat"][1]) == [0, 1.8]
    assert list(waves["vctrl"][1]) == [1, 0.5]


@pytest.mark.parametrize("text", ["", " 0 0\n 1e-9 oops\n", " 0 0 0\n 1e-9 1 1\n", " 0 0\n 1e-9 nan\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waveform.read(path, ["fptat"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "absent.data", ["fptat"])
