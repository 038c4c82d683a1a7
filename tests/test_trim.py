import pytest

from jewel_therm import trim
from jewel_therm.waveform import MeasureError


def test_exact_at_trim():
    assert trim.trimmed_error_c(0.37e6, 30.0, 0.37e6) == pytest.approx(0.0, abs=1e-12)


def test_ideal_ptat_reads_true():
    f30 = 0.37e6
    f70 = f30 * (70 + 273.15) / (30 + 273.15)
    assert trim.trimmed_error_c(f70, 70.0, f30) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("celsius, excess", [(70.0, 0.003), (0.0, -0.003)])
def test_slope_error(celsius, excess):
    f30 = 0.37e6
    frequency = f30 * (celsius + 273.15) / 303.15 * (1 + excess)
    assert trim.trimmed_error_c(frequency, celsius, f30) == pytest.approx(excess * (celsius + 273.15), rel=1e-9)


def test_doubled_point_is_far_off():
    assert trim.trimmed_error_c(0.74e6, 30.0, 0.37e6) == pytest.approx(303.15, rel=1e-9)


def test_no_trim_from_nothing():
    with pytest.raises(MeasureError):
        trim.gain(0.0)
