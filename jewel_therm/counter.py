"""Edge-level model of the window counter, in integer picoseconds from the FREF edge that opens the gate."""
from dataclasses import dataclass

COUNT_TOP = 8191
GAIN_FRACTION_BITS = 12
GAIN_BITS = 20
READING_TOP = 0xFFFF
READING_STEPS_PER_K = 64

FLAG_TIMEOUT = 1
FLAG_WINDOW = 2
FLAG_RANGE = 4


@dataclass(frozen=True)
class Result:
    count: int
    flags: int
    reading: int


def fptat_edges(period_ps, high_ps, phase_ps, end_ps):
    """Rising and falling FPTAT edges from one period before the gate opens to end_ps."""
    rises = list(range(phase_ps - period_ps, end_ps + 1, period_ps))
    falls = [rise + high_ps for rise in rises]
    return rises, falls


def count(window, fref_period_ps, period_ps, high_ps, phase_ps):
    """The code, or None where FPTAT is dead and the counter times out.

    The counter takes the rising FPTAT edges in (0, gate], because an FPTAT edge that coincides with
    a FREF edge samples the gate as it was before that edge. phase is the first rising edge after 0.
    """
    if period_ps == 0:
        return None
    if not 0 < phase_ps <= period_ps or not 0 < high_ps < period_ps:
        raise ValueError(f"phase {phase_ps} and high time {high_ps} ps do not fit a period of {period_ps} ps")
    gate_ps = window * fref_period_ps
    rises, falls = fptat_edges(period_ps, high_ps, phase_ps, gate_ps)
    counted = sum(1 for edge in rises if 0 < edge <= gate_ps)
    return min(counted, COUNT_TOP)


def reading(code, gain_word):
    """Kelvin in 1/64 K steps: the code times the gain word's Q8.12 gain, rounded and saturated."""
    gain = gain_word & ((1 << GAIN_BITS) - 1)
    return min(READING_TOP, (code * gain + (1 << (GAIN_FRACTION_BITS - 1))) >> GAIN_FRACTION_BITS)


def flags(code, window, gain_word):
    """Invalid-reading flags: time-out, a window other than the gain word's, f_PTAT outside 0.25 to 0.50 MHz at f_ref 1 MHz."""
    timed_out = code is None
    code = 0 if timed_out else code
    value = FLAG_TIMEOUT if timed_out else 0
    if window == 0 or window != gain_word >> GAIN_BITS:
        value |= FLAG_WINDOW
    if 4 * code < window or 2 * code > window:
        value |= FLAG_RANGE
    return value


def convert(window, gain_word, fref_period_ps, period_ps, high_ps, phase_ps):
    code = count(window, fref_period_ps, period_ps, high_ps, phase_ps)
    held = 0 if code is None else code
    return Result(held, flags(code, window, gain_word), reading(held, gain_word))
