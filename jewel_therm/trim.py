"""One-point trim of a PTAT frequency, and the reading it gives."""
import argparse
import math
import sys
from fractions import Fraction

from . import counter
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


class TrimError(MeasureError):
    """A reading or a condition from which no gain word may be written."""


WINDOW_TOP = 4095
TRIM_RANGE_C = (0.0, 70.0)
TYPICAL_MHZ_AT_30 = (0.31, 0.41)
SPREAD_3_SIGMA = 0.12
RANGE_MHZ = (0.25, 0.50)


def allowed_mhz(celsius):
    """f_PTAT that the design allows at a temperature: the typical row's band at 30 C, widened by
    three sigma of the untrimmed spread limit, scaled as absolute temperature and held inside the
    lock range."""
    scale = (celsius + KELVIN) / (TRIM_C + KELVIN)
    low = TYPICAL_MHZ_AT_30[0] * (1 - SPREAD_3_SIGMA) * scale
    high = TYPICAL_MHZ_AT_30[1] * (1 + SPREAD_3_SIGMA) * scale
    return max(low, RANGE_MHZ[0]), min(high, RANGE_MHZ[1])


def parse_code(text):
    """The counter's code from the text of a reading."""
    if text is None or not str(text).strip():
        raise TrimError("no reading: the code is missing or empty")
    words = str(text).split()
    if len(words) != 1 or not words[0].isdecimal() or not words[0].isascii():
        raise TrimError(f"garbled reading {str(text)[:40]!r}: expected one whole count")
    code = int(words[0])
    if code > counter.COUNT_TOP:
        raise TrimError(f"garbled reading {code}: above the counter's top of {counter.COUNT_TOP}")
    return code


def gain_word(code, celsius, window=WINDOW_TOP, fref_hz=1e6):
    """The gain word {window, Q8.12 gain in 1/64 K a count} that reads celsius from code."""
    code = parse_code(code)
    if not 1 <= window <= WINDOW_TOP:
        raise TrimError(f"window {window} lies outside 1 to {WINDOW_TOP}")
    if not fref_hz > 0:
        raise TrimError(f"no trim against an f_ref of {fref_hz}")
    if not TRIM_RANGE_C[0] <= celsius <= TRIM_RANGE_C[1]:
        raise TrimError(f"a trim at {celsius} C lies outside {TRIM_RANGE_C[0]:g} to {TRIM_RANGE_C[1]:g} C")

    mhz = code * fref_hz / window / 1e6
    low, high = allowed_mhz(celsius)
    if not low <= mhz <= high:
        raise TrimError(f"code {code} at a window of {window} and f_ref {fref_hz / 1e6:g} MHz implies f_PTAT "
                        f"of {mhz:.4f} MHz, outside {low:.4f} to {high:.4f} MHz at {celsius:g} C")

    steps = (Fraction(str(celsius)) + Fraction(str(KELVIN))) * (counter.READING_STEPS_PER_K << counter.GAIN_FRACTION_BITS)
    gain = math.floor(steps / code + Fraction(1, 2))
    if gain >= 1 << counter.GAIN_BITS:
        raise TrimError(f"gain {gain} does not fit {counter.GAIN_BITS} bits: the window of {window} is too short")
    return window << counter.GAIN_BITS | gain


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewel_therm.trim", description="gain word from one code at a known temperature")
    parser.add_argument("--code", help="the counter's code")
    parser.add_argument("--temp", type=float, required=True, help="known temperature in C")
    parser.add_argument("--window", type=int, default=WINDOW_TOP, help="f_ref cycles in the gate")
    parser.add_argument("--fref", type=float, default=1e6, help="f_ref that the counter ran on, in Hz")
    options = parser.parse_args(arguments)
    try:
        word = gain_word(options.code, options.temp, options.window, options.fref)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"gain_word = 0x{word:08x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
