# Eye opening of the light node

import argparse
import sys

import numpy as np

from measure import prbs, rawfile

PHASES = 64


class EyeError(ValueError):
    """A waveform that can't give an eye."""


def sample(time, value, start, bit_s, count, phase):
    """Waveform values at one phase of each bit."""
    instants = start + (np.arange(count) + phase) * bit_s
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise EyeError("the record does not cover the bits asked for")
    return np.interp(instants, time, value)


def align(time, value, bits, bit_s, first_bit_s, search_bits):
    """Latency in whole bits that best matches the data, searched forward from the first bit."""
    centred = 2 * np.asarray(bits) - 1
    best_shift, best_score = None, -np.inf
    for shift in range(search_bits):
        start = first_bit_s + shift * bit_s
        if start + len(bits) * bit_s > time[-1]:
            break
        samples = sample(time, value, start, bit_s, len(bits), 0.5)
        score = np.dot(samples - samples.mean(), centred)
        if score > best_score:
            best_shift, best_score = shift, score
    if best_shift is None:
        raise EyeError("the record is too short to align the data")
    return best_shift


def run_ends(bits):
    """Indices of the last bits of the longest runs of ones and of zeros."""
    ends = {}
    for level in (0, 1):
        longest, end, run = 0, None, 0
        for index, bit in enumerate(bits):
            run = run + 1 if bit == level else 0
            if run > longest:
                longest, end = run, index
        if longest < 4:
            raise EyeError(f"no run of four or more {level}s to settle on")
        ends[level] = end
    return ends[1], ends[0]


def settled_levels(samples, bits):
    """One and zero levels at the last bit but one of the longest runs.

    The phase scan reaches half a bit beyond each bit, so the last bit's sample can fall after
    the run has ended."""
    one_end, zero_end = run_ends(bits)
    return samples[one_end - 1], samples[zero_end - 1]


def measure(time, value, bits, bit_s, first_bit_s, search_bits=8):
    """Eye opening at the best phase as a share of the settled step, and the bits decided wrong there."""
    bits = np.asarray(bits)
    if len(bits) < 16:
        raise EyeError("too few bits for an eye")
    shift = align(time, value, bits, bit_s, first_bit_s, search_bits)
    start = first_bit_s + shift * bit_s

    # Scan the phase over two bits centred on the aligned bit, with the level step read at each phase
    # The correlation at mid-bit can pick either of two latencies when the light lags by about half a
    # bit, and the best phase then sits at the edge of the aligned bit.
    best = None
    for phase in (np.arange(2 * PHASES) + 0.5) / PHASES - 0.5:
        samples = sample(time, value, start, bit_s, len(bits), phase)
        one, zero = settled_levels(samples, bits)
        step = one - zero
        if step <= 0:
            continue
        opening = samples[bits == 1].min() - samples[bits == 0].max()
        if best is None or opening / step > best[0]:
            best = (opening / step, phase, samples, step)
    if best is None:
        raise EyeError("the settled one level is not above the zero level at any phase")
    ratio, phase, samples, step = best
    threshold = 0.5 * (samples[bits == 1].mean() + samples[bits == 0].mean())
    errors = int(np.sum((samples > threshold) != (bits == 1)))
    return {"eye_pct": 100 * ratio, "bit_errors": errors, "phase_ui": phase, "latency_bits": shift,
            "step": step, "start_s": start}


def settled_current(time, current, bits, bit_s, start_s):
    """Magnitudes of a current in the last bit but one of the longest runs of ones and zeros.

    The current is ahead of the light by less than a bit, so the middle of the last bit but one of each
    run is inside the run whatever the light's phase."""
    one_end, zero_end = run_ends(bits)
    instants = start_s + (np.array([one_end, zero_end]) - 0.5) * bit_s
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise EyeError("the record does not cover the settled bits")
    one, zero = np.abs(np.interp(instants, time, current))
    if one <= zero:
        raise EyeError("the settled one-level current is not above the zero-level current")
    return one, zero


def mean_current(time, current, start_s, stop_s):
    """Mean magnitude of a current from start_s to stop_s, by the trapezoid rule over the simulator's own points."""
    time, current = np.asarray(time, dtype=float), np.abs(np.asarray(current, dtype=float))
    if not start_s < stop_s:
        raise EyeError("the averaging interval is empty")
    if start_s < time[0] or stop_s > time[-1]:
        raise EyeError("the record does not cover the averaging interval")
    inside = (time > start_s) & (time < stop_s)
    instants = np.concatenate(([start_s], time[inside], [stop_s]))
    values = np.interp(instants, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(instants)) / (stop_s - start_s))


def main():
    parser = argparse.ArgumentParser(description="Eye of the light node from an ngspice raw file")
    parser.add_argument("raw")
    parser.add_argument("--node", default="v(light)")
    parser.add_argument("--bit-ns", type=float, required=True)
    parser.add_argument("--first-bit-ns", type=float, required=True, help="start of the PRBS7 period that is judged")
    parser.add_argument("--preamble-bits", type=int, required=True, help="bits of the running sequence before the judged period")
    parser.add_argument("--current", help="output current node, whose settled one and zero levels are printed")
    parser.add_argument("--plot", help="write an eye diagram to this PNG")
    parser.add_argument("--label", default="", help="run named in the diagram's title")
    arguments = parser.parse_args()

    print(f"reading {arguments.raw}", flush=True)
    try:
        vectors = rawfile.read(arguments.raw)
        for node in [arguments.node] + ([arguments.current] if arguments.current else []):
            if node.lower() not in vectors or "time" not in vectors:
                raise EyeError(f"{arguments.raw} has no {node} or time")
        bits = prbs.judged(arguments.preamble_bits)
        result = measure(vectors["time"], vectors[arguments.node.lower()], bits, arguments.bit_ns * 1e-9,
                         arguments.first_bit_ns * 1e-9)
        if arguments.current:
            one, zero = settled_current(vectors["time"], vectors[arguments.current.lower()], bits,
                                        arguments.bit_ns * 1e-9, result["start_s"])
    except (rawfile.RawFileError, EyeError, ValueError) as error:
        print(f"eye measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"eye_pct = {result['eye_pct']:.3f}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"eye_phase_ui = {result['phase_ui']:.3f}")
    print(f"latency_bits = {result['latency_bits']}")
    if arguments.current:
        print(f"one_level_ma = {1e3 * one:.4f}")
        print(f"zero_level_ma = {1e3 * zero:.4f}")
    if arguments.plot:
        plot(vectors["time"], vectors[arguments.node.lower()], arguments, result)
    return 0


def draw(axes, time, value, bit_s, result, color="tab:red"):
    """Fold the judged period onto two bits."""
    start = result["start_s"]
    stop = start + 127 * bit_s
    mask = (time >= start) & (time <= stop)
    folded = ((time[mask] - start) % (2 * bit_s)) / bit_s
    order = np.argsort(time[mask])
    wraps = np.where(np.diff(folded[order]) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(folded[order], wraps), np.split(value[mask][order], wraps)):
        axes.plot(piece_time, piece_value, color=color, linewidth=0.6, alpha=0.6)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("light node (V)")


def plot(time, value, arguments, result):
    """Write the eye diagram of one run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    draw(axes, time, value, arguments.bit_ns * 1e-9, result)
    title = f"eye {result['eye_pct']:.1f}% at {1e3 / arguments.bit_ns:.0f} Mb/s"
    axes.set_title(f"{title}, {arguments.label}" if arguments.label else title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.plot)
    print(f"wrote {arguments.plot}")


if __name__ == "__main__":
    sys.exit(main())
