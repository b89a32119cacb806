# Zero-level settling after enable

import argparse
import sys

import numpy as np

from measure import rawfile


class SettleError(ValueError):
    """A record that can't give a settling time."""


def final_value(time, value, window_s):
    """Mean over the last part of the record."""
    mask = time >= time[-1] - window_s
    if mask.sum() < 2:
        raise SettleError("too few points in the final window")
    return float(np.mean(value[mask]))


def settle_time(time, value, enable_s, tolerance, final):
    """Time from enable to the last entry into the band of plus or minus tolerance around final."""
    if final == 0:
        raise SettleError("the final value is zero, so no relative band exists")
    after = time >= enable_s
    if not after.any():
        raise SettleError("the record ends before enable")
    outside = np.abs(value - final) > tolerance * abs(final)
    outside &= after
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise SettleError("the record ends outside the band")
    # Interpolate the crossing back into the band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final), abs(value[last + 1] - final)
    edge = tolerance * abs(final)
    crossing = t0 + (t1 - t0) * (e0 - edge) / (e0 - e1) if e0 != e1 else t1
    return crossing - enable_s


def value_at(time, value, instant, window_s):
    """Mean over a short window ending at an instant."""
    mask = (time >= instant - window_s) & (time <= instant)
    if mask.sum() < 1:
        raise SettleError(f"no points before {instant:g} s")
    return float(np.mean(value[mask]))


def main():
    parser = argparse.ArgumentParser(description="Zero-level figures of the trim bench from an ngspice raw file")
    parser.add_argument("raw")
    parser.add_argument("--node", default="i(vout)")
    parser.add_argument("--enable-us", type=float, required=True)
    parser.add_argument("--untrimmed-us", type=float, required=True, help="instant at which the nominal code holds")
    parser.add_argument("--target-ma", type=float, default=1.0)
    parser.add_argument("--tolerance", type=float, default=0.02)
    parser.add_argument("--window-ns", type=float, default=200.0)
    arguments = parser.parse_args()

    print(f"reading {arguments.raw}", flush=True)
    try:
        vectors = rawfile.read(arguments.raw)
        node = arguments.node.lower()
        if node not in vectors or "time" not in vectors:
            raise SettleError(f"{arguments.raw} has no {arguments.node} or time")
        time = vectors["time"]
        current = np.abs(vectors[node]) * 1e3
        window = arguments.window_ns * 1e-9
        final = final_value(time, current, window)
        settle = settle_time(time, current, arguments.enable_us * 1e-6, arguments.tolerance, final)
        untrimmed = value_at(time, current, arguments.untrimmed_us * 1e-6, window)
    except (rawfile.RawFileError, SettleError) as error:
        print(f"settling measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"zero_ma = {final:.5f}")
    print(f"zero_error_pct = {100 * (final / arguments.target_ma - 1):.3f}")
    print(f"untrimmed_error_pct = {100 * (untrimmed / arguments.target_ma - 1):.3f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
