# Zero level of two judged periods of one link run

import argparse
import sys

from measure import eye, prbs, rawfile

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


def main():
    parser = argparse.ArgumentParser(description="Zero level of the second PRBS7 period of a run against the first")
    parser.add_argument("raw")
    parser.add_argument("--node", required=True, help="output current, positive into the driver")
    parser.add_argument("--bit-ns", type=float, required=True)
    parser.add_argument("--data-start-ns", type=float, required=True)
    parser.add_argument("--first-preamble", type=int, required=True)
    parser.add_argument("--second-preamble", type=int, required=True)
    arguments = parser.parse_args()

    # align both periods on the output current itself
    try:
        vectors = rawfile.read(arguments.raw)
        if arguments.node not in vectors:
            raise rawfile.RawFileError(f"{arguments.raw} has no {arguments.node}")
        time, current = vectors["time"], vectors[arguments.node]
        bit_s, start_s = arguments.bit_ns * 1e-9, arguments.data_start_ns * 1e-9
        first = period_zero(time, current, current, bit_s, start_s, arguments.first_preamble)
        second = period_zero(time, current, current, bit_s, start_s, arguments.second_preamble)
    except (rawfile.RawFileError, eye.EyeError) as error:
        print(f"error: {error}")
        sys.exit(1)
    print(f"zero_level_low_ma = {1e3 * first:.5f}")
    print(f"zero_level_high_ma = {1e3 * second:.5f}")
    print(f"zero_shift_pct = {100 * (second / first - 1):.4f}")


if __name__ == "__main__":
    main()
