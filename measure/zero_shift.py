# Zero level of two judged periods of one link run

from measure import eye, prbs

IDLE_S = 100e-9


def period_zero(time, light, current, bit_s, data_start_s, preamble):
    """Settled zero-level current in the longest run of zeros of the PRBS7 period after a preamble."""
    bits = prbs.judged(preamble)
    result = eye.measure(time, light, bits, bit_s, data_start_s + preamble * bit_s)
    _, zero = eye.settled_current(time, current, bits, bit_s, result["start_s"])
    return zero


def shifts(time, light, current, bit_s, data_start_s, first, second, idle_s=IDLE_S):
    """Zero levels of a first and a second period and of the idle output for idle_s before the data, in amperes."""
    idle = eye.mean_current(time, current, data_start_s - idle_s, data_start_s)
    low = period_zero(time, light, current, bit_s, data_start_s, first)
    high = period_zero(time, light, current, bit_s, data_start_s, second)
    return {"idle": idle, "first": low, "second": high}
