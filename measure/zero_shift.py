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
    parser = argparse.ArgumentParser(description="Zero levels of two PRBS7 periods of one link run")
    parser.add_argument("raw")
    parser.add_argument("--bit-ns", type=float, required=True)
    parser.add_argument("--data-start-ns", type=float, required=True)
    parser.add_argument("--first", type=int, required=True, help="bits of the running sequence before the first period")
    parser.add_argument("--second", type=int, required=True, help="bits of the running sequence before the second period")
    arguments = parser.parse_args()

    print(f"reading {arguments.raw}", flush=True)
    try:
        vectors = rawfile.read(arguments.raw)
        for node in ("time", "v(light)", "i(lbond)"):
            if node not in vectors:
                raise eye.EyeError(f"{arguments.raw} has no {node}")
        levels = shifts(vectors["time"], vectors["v(light)"], vectors["i(lbond)"], arguments.bit_ns * 1e-9,
                        arguments.data_start_ns * 1e-9, arguments.first, arguments.second)
    except (rawfile.RawFileError, eye.EyeError, ValueError) as error:
        print(f"zero level measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"idle_zero_ma = {1e3 * levels['idle']:.5f}")
    print(f"zero_level_low_ma = {1e3 * levels['first']:.5f}")
    print(f"zero_level_high_ma = {1e3 * levels['second']:.5f}")
    print(f"zero_shift_pct = {100 * (levels['second'] / levels['first'] - 1):.4f}")
    print(f"zero_shift_idle_pct = {100 * (levels['second'] / levels['idle'] - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
