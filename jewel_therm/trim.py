"""One-point trim of a PTAT frequency, and the reading it gives."""
from .waveform import KELVIN, MeasureError

TRIM_C = 30.0


def gain(frequency_at_trim, trim_c=TRIM_C):
    """Kelvin per hertz that makes the reading exact at the trim temperature."""
    if not frequency_at_trim > 0:
        raise MeasureError(f"no trim from a frequency of {frequency_at_trim}")
    return (trim_c + KELVIN) / frequency_at_trim


def reading_c(frequency, gain_k_per_hz):
    return frequency * gain_k_per_hz - KELVIN


def trimmed_error_c(frequency, celsius, frequency_at_trim, trim_c=TRIM_C):
    """Reading minus true temperature, for a part trimmed at trim_c."""
    return reading_c(frequency, gain(frequency_at_trim, trim_c)) - celsius
