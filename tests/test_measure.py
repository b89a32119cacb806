# Tests of the link measurements

import struct

import numpy as np
import pytest

from measure import compliance, eye, prbs, rawfile, settle, zero_shift

BIT = 1e-9


def staircase(bits, levels, points_per_bit=40, delay_bits=2):
    """A waveform that holds one level per bit, chosen by the bit and the one before it."""
    values = []
    previous = 0
    for bit in bits:
        values += [levels[(previous, bit)]] * points_per_bit
        previous = bit
    values = [levels[(0, 0)]] * (delay_bits * points_per_bit) + values + [values[-1]] * points_per_bit
    time = np.arange(len(values)) * BIT / points_per_bit
    return time, np.array(values, dtype=float)


LEVELS = {(0, 0): 0.0, (1, 0): 0.15, (0, 1): 0.80, (1, 1): 1.0}


def test_prbs7_is_maximal():
    print("checking the PRBS7 period and balance")
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_judged_period_follows_preamble():
    print("the judged period after a preamble of 18 bits is the running sequence's next 127 bits")
    running = prbs.prbs7(151)
    judged = prbs.judged(18)
    assert np.array_equal(judged, running[18:145])
    assert judged.sum() == 64
    assert not np.array_equal(judged, prbs.judged(0))
    with pytest.raises(ValueError):
        prbs.judged(-1)


def test_preamble_is_skipped():
    print("a staircase that starts with an 18-bit preamble is judged on the period after it")
    running = prbs.prbs7(151)
    time, value = staircase(running, LEVELS)
    result = eye.measure(time, value, prbs.judged(18), BIT, 18 * BIT)
    assert result["eye_pct"] == pytest.approx(65.0, abs=0.5)
    assert result["bit_errors"] == 0
    assert result["latency_bits"] == 2


def test_preamble_ignored_fails():
    print("judging the record against the sequence from its seed, as if it had no preamble, closes the eye")
    running = prbs.prbs7(151)
    time, value = staircase(running, LEVELS)
    with pytest.raises(eye.EyeError):
        eye.measure(time, value, prbs.judged(0), BIT, 18 * BIT)


def test_settled_current_known():
    print("settled one and zero currents of 8.2 mA and 1 mA, read inside the longest runs")
    bits = prbs.judged(0)
    time, light = staircase(bits, LEVELS)
    current_levels = {(0, 0): -1e-3, (1, 0): -1e-3, (0, 1): -14.7e-3, (1, 1): -8.2e-3}
    _, current = staircase(bits, current_levels)
    current = np.roll(current, -20)
    result = eye.measure(time, light, bits, BIT, 0.0)
    one, zero = eye.settled_current(time, current, bits, BIT, result["start_s"])
    assert one == pytest.approx(8.2e-3)
    assert zero == pytest.approx(1e-3)


def test_settled_current_inverted_fails():
    print("a current whose one level lies below its zero level must fail")
    bits = prbs.judged(0)
    time, light = staircase(bits, LEVELS)
    current_levels = {(0, 0): 8.2e-3, (1, 0): 8.2e-3, (0, 1): 1e-3, (1, 1): 1e-3}
    _, current = staircase(bits, current_levels)
    result = eye.measure(time, light, bits, BIT, 0.0)
    with pytest.raises(eye.EyeError):
        eye.settled_current(time, current, bits, BIT, result["start_s"])


def test_mean_current_known():
    print("mean of a sink current with uneven points: 1 mA for 60 ns, then 3 mA for 40 ns")
    time = np.array([0.0, 10e-9, 35e-9, 60e-9, 60.001e-9, 70e-9, 100e-9, 120e-9])
    current = np.array([-1e-3, -1e-3, -1e-3, -1e-3, -3e-3, -3e-3, -3e-3, -3e-3])
    assert eye.mean_current(time, current, 0.0, 100e-9) == pytest.approx(1.8e-3, rel=1e-4)
    print("the same interval read between the simulator's points")
    assert eye.mean_current(time, current, 5e-9, 65e-9) == pytest.approx((55 * 1e-3 + 5 * 3e-3) / 60, rel=1e-3)


def test_mean_current_in_either_order_of_levels():
    print("the mean is the same whichever level comes first")
    time = np.linspace(0, 100e-9, 1001)
    rising = np.where(time < 50e-9, 1e-3, 2e-3)
    falling = rising[::-1]
    assert eye.mean_current(time, rising, 0, 100e-9) == pytest.approx(1.5e-3, rel=1e-3)
    assert eye.mean_current(time, falling, 0, 100e-9) == pytest.approx(1.5e-3, rel=1e-3)


def test_mean_current_outside_record_fails():
    print("an interval beyond the record, or an empty one, must fail")
    time = np.linspace(0, 100e-9, 11)
    current = np.full(11, 1e-3)
    with pytest.raises(eye.EyeError):
        eye.mean_current(time, current, 50e-9, 150e-9)
    with pytest.raises(eye.EyeError):
        eye.mean_current(time, current, 60e-9, 60e-9)


def two_periods(first_scale, second_scale, idle_bits=40, points_per_bit=20):
    """Light and sink current of 296 PRBS7 bits after an idle stretch, the zero current scaled from bit 150 on."""
    bits = prbs.prbs7(296)
    light, current = [], []
    previous = 0
    for index, bit in enumerate([0] * idle_bits + list(bits)):
        scale = second_scale if index >= idle_bits + 150 else first_scale
        light += [LEVELS[(previous, bit)]] * points_per_bit
        current += [-8.2e-3 if bit else -1e-3 * scale] * points_per_bit
        previous = bit
    light += [light[-1]] * points_per_bit
    current += [current[-1]] * points_per_bit
    time = np.arange(len(light)) * BIT / points_per_bit
    return time, np.array(light), np.array(current), idle_bits * BIT


@pytest.mark.parametrize("first, second", [(1.0, 1.01), (1.01, 1.0)])
def test_zero_shift_known(first, second):
    print(f"zero level of the second period against the first: {first} then {second} mA")
    time, light, current, start = two_periods(first, second)
    levels = zero_shift.shifts(time, light, current, BIT, start, 18, 163, idle_s=20 * BIT)
    assert levels["first"] == pytest.approx(first * 1e-3)
    assert levels["second"] == pytest.approx(second * 1e-3)
    assert levels["idle"] == pytest.approx(first * 1e-3)


def test_zero_shift_short_record_fails():
    print("a record that ends inside the second period must fail")
    time, light, current, start = two_periods(1.0, 1.0)
    keep = time < start + 250 * BIT
    with pytest.raises(eye.EyeError):
        zero_shift.shifts(time[keep], light[keep], current[keep], BIT, start, 18, 163, idle_s=20 * BIT)


def test_known_opening():
    print("eye of a staircase with a 0.65 opening on a unit step")
    bits = prbs.judged(0)
    time, value = staircase(bits, LEVELS)
    result = eye.measure(time, value, bits, BIT, 0.0)
    assert result["eye_pct"] == pytest.approx(65.0, abs=0.5)
    assert result["bit_errors"] == 0
    assert result["latency_bits"] == 2


def late_eye(bits, levels, points_per_bit=40):
    """A waveform whose full eye sits 3.2 bits after each bit, with a weak copy at 2.5 bits that a
    correlation at mid-bit aligns to, and a level halfway between zero and one elsewhere."""
    count = (len(bits) + 5) * points_per_bit
    time = np.arange(count) * BIT / points_per_bit
    value = np.full(count, 0.5)
    previous = 0
    for index, bit in enumerate(bits):
        level = levels[(previous, bit)]
        previous = bit
        for centre, width, scale in ((index + 2.5, 0.2, 0.3), (index + 3.2, 0.3, 1.0)):
            inside = np.abs(time / BIT - centre) < width / 2
            value[inside] = 0.5 + scale * (level - 0.5)
    return time, value


def test_eye_beyond_the_aligned_bit():
    print("an eye 0.7 bit after the latency that the correlation picks is still found")
    bits = prbs.judged(0)
    time, value = late_eye(bits, LEVELS)
    result = eye.measure(time, value, bits, BIT, 0.0)
    assert result["eye_pct"] == pytest.approx(65.0, abs=0.5)
    assert result["latency_bits"] == 2
    assert result["phase_ui"] > 1.0


def test_settled_levels_skip_the_last_bit_of_a_run():
    print("settled levels are read inside the longest runs, not at a last bit that the next edge has reached")
    bits = prbs.judged(0)
    samples = np.where(bits == 1, 1.0, 0.0)
    one_end, zero_end = eye.run_ends(bits)
    samples[one_end], samples[zero_end] = 0.7, 0.3
    assert eye.settled_levels(samples, bits) == (1.0, 0.0)


def test_scaled_waveform_keeps_ratio():
    print("eye is a ratio, so doubling the waveform leaves it")
    bits = prbs.judged(0)
    time, value = staircase(bits, LEVELS)
    assert eye.measure(time, 2 * value, bits, BIT, 0.0)["eye_pct"] == pytest.approx(65.0, abs=0.5)


def test_inverted_waveform_is_closed():
    print("an inverted light node must not pass as an open eye")
    bits = prbs.judged(0)
    time, value = staircase(bits, LEVELS)
    with pytest.raises(eye.EyeError):
        eye.measure(time, 1.0 - value, bits, BIT, 0.0)


def isolated(bits, level):
    """Indices of bits that differ from both neighbours."""
    return [k for k in range(1, len(bits) - 1) if bits[k] == level and bits[k - 1] != level and bits[k + 1] != level]


def set_bit(value, index, level, per_bit=40, delay_bits=2):
    """Hold one bit of a staircase at a level."""
    start = (delay_bits + index) * per_bit
    value[start:start + per_bit] = level


def test_inverted_edge_closes_eye():
    print("one rising edge that falls instead closes the eye and is one bit error")
    bits = prbs.judged(0)
    time, value = staircase(bits, LEVELS)
    set_bit(value, isolated(bits, 1)[5], 0.10)
    result = eye.measure(time, value, bits, BIT, 0.0)
    assert result["eye_pct"] == pytest.approx(-5.0, abs=0.5)
    assert result["bit_errors"] == 1


@pytest.mark.parametrize("order", ["low one first", "high zero first"])
def test_worst_samples_in_either_order(order):
    print(f"worst one and worst zero placed with the {order}")
    bits = prbs.judged(0)
    time, value = staircase(bits, LEVELS)
    ones, zeros = isolated(bits, 1), isolated(bits, 0)
    low_one, high_zero = (ones[1], zeros[-2]) if order == "low one first" else (ones[-2], zeros[1])
    set_bit(value, low_one, 0.6)
    set_bit(value, high_zero, 0.3)
    result = eye.measure(time, value, bits, BIT, 0.0)
    assert result["eye_pct"] == pytest.approx(30.0, abs=0.5)
    assert result["bit_errors"] == 0


def test_settle_time_known():
    print("first-order rise with a 1 us time constant settles to 2% in 3.91 us")
    time = np.linspace(0, 20e-6, 20001)
    value = 1.0 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6)
    final = settle.final_value(time, value, 1e-6)
    assert settle.settle_time(time, value, 1e-6, 0.02, final) == pytest.approx(np.log(50) * 1e-6, rel=0.01)


@pytest.mark.parametrize("first", [1.05, 0.95])
def test_settle_takes_last_excursion(first):
    print(f"two excursions, {first} first, settle at the later one")
    time = np.linspace(0, 10e-6, 10001)
    value = np.ones_like(time)
    value[(time > 1e-6) & (time < 2e-6)] = first
    value[(time > 3e-6) & (time < 4e-6)] = 2.0 - first
    assert settle.settle_time(time, value, 0.0, 0.02, 1.0) == pytest.approx(4e-6, abs=2e-8)


def test_settle_record_ending_outside_band_fails():
    print("a record that ends outside the band is an error")
    time = np.linspace(0, 1e-6, 101)
    value = np.ones_like(time)
    value[-1] = 2.0
    with pytest.raises(settle.SettleError):
        settle.settle_time(time, value, 0.0, 0.02, 1.0)


def test_compliance_counts_a_rise():
    print("a current that rises by 6% is a 6% change")
    assert compliance.drop_pct(10e-3, 10.6e-3) == pytest.approx(6.0)
    assert compliance.drop_pct(10e-3, 9.4e-3) == pytest.approx(6.0)


def test_compliance_file_garbled(tmp_path):
    print("a garbled currents file fails")
    path = tmp_path / "one_level.txt"
    path.write_text("i_one_1v0 = 7.2e-3\ni_one_0v6 = nan?\n")
    with pytest.raises(compliance.ComplianceError):
        compliance.read_currents(path)
    path.write_text("i_one_1v0 = 7.2e-3\n")
    with pytest.raises(compliance.ComplianceError):
        compliance.read_currents(path)


def write_raw(path, names, rows, drop_bytes=0):
    """An ngspice binary raw file of real vectors."""
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(names), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - drop_bytes])


def test_raw_round_trip(tmp_path):
    print("reading a small binary raw file")
    path = tmp_path / "ok.raw"
    rows = [(k * 1e-9, 0.1 * k) for k in range(10)]
    write_raw(path, ["time", "v(light)"], rows)
    vectors = rawfile.read(path)
    assert vectors["v(light)"][3] == pytest.approx(0.3)


def test_raw_truncated_fails(tmp_path):
    print("a truncated raw file must fail")
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(light)"], [(k * 1e-9, 0.1 * k) for k in range(10)], drop_bytes=12)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_raw_garbled_header_fails(tmp_path):
    print("a raw file with no data section must fail")
    path = tmp_path / "bad.raw"
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_raw_missing_fails(tmp_path):
    print("a missing raw file must fail")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "none.raw")
