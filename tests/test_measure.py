# ------------------------------------------------------------------
# test_measure.py   measurement code against known answers
# ------------------------------------------------------------------
import numpy
import pytest

from tdc import measure


# ---------------------------------------------------------------- line fit and gain

def test_gain_of_two():
    inputs = numpy.linspace(0, 160, 9)
    assert measure.gain(inputs, 2.0 * inputs + 7.0) == pytest.approx(2.0, abs=1e-9)


def test_gain_catches_factor_and_sign():
    inputs = numpy.linspace(0, 160, 9)
    assert measure.gain(inputs, 4.0 * inputs) == pytest.approx(4.0)
    assert measure.gain(inputs, -2.0 * inputs) == pytest.approx(-2.0)
    # swapped edges: output measured backwards
    assert measure.gain(inputs[::-1], 2.0 * inputs) == pytest.approx(-2.0)


def test_fit_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.gain([0, 1, 2], [0, 2])
    with pytest.raises(ValueError):
        measure.gain([0, 1, 2], [0, float("nan"), 4])
    with pytest.raises(ValueError):
        measure.gain([], [])
    with pytest.raises(ValueError):
        measure.gain([1, 1, 1], [0, 1, 2])


# ---------------------------------------------------------------- code error

def ideal_codes(intervals, lsb=5.0):
    return numpy.clip(numpy.floor(numpy.asarray(intervals) / lsb), 0, 63)


def test_ideal_transfer_has_no_error():
    intervals = (numpy.arange(32) * 2 + 0.5) * 5.0
    codes = ideal_codes(intervals)
    assert measure.code_error_lsb(intervals, codes) == pytest.approx(0.0, abs=1e-9)
    assert measure.ideal_code_error_lsb(intervals, codes) == pytest.approx(0.0, abs=1e-9)


def test_one_wrong_code_shows_in_both_orders():
    intervals = (numpy.arange(32) * 2 + 0.5) * 5.0
    codes = ideal_codes(intervals)
    early, late = codes.copy(), codes.copy()
    early[3] += 3
    late[28] -= 2
    assert measure.code_error_lsb(intervals, early) > 2.5
    assert measure.code_error_lsb(intervals, late) > 1.6
    assert measure.code_error_lsb(intervals, early) > measure.code_error_lsb(intervals, late)
    assert measure.code_error_lsb(intervals[::-1], early[::-1]) == pytest.approx(measure.code_error_lsb(intervals, early))


def test_doubled_lsb_passes_the_fit_but_not_the_ideal_line():
    intervals = (numpy.arange(32) * 2 + 0.5) * 5.0
    codes = ideal_codes(intervals, lsb=10.0)
    assert measure.code_error_lsb(intervals, codes) < 1.0
    assert measure.ideal_code_error_lsb(intervals, codes) > 10


def test_code_error_rejects_garbled_codes():
    with pytest.raises(ValueError):
        measure.code_error_lsb([0, 5, 10], [0, 1.5, 2])
    with pytest.raises(ValueError):
        measure.code_error_lsb([0, 5, 10], [0, 1, 64])
    with pytest.raises(ValueError):
        measure.code_error_lsb([0, 5, 10], [7, 7, 7])
    with pytest.raises(ValueError):
        measure.ideal_code_error_lsb([0, 5], [0, 1, 2])


# ---------------------------------------------------------------- settling

def test_settle_time_of_an_exponential():
    time = numpy.linspace(0, 500e-9, 5001)
    start = 100e-9
    tau = 10e-9
    value = numpy.where(time < start, 0.0, 1e-5 * (1 - numpy.exp(-(time - start) / tau)))
    expected = tau * numpy.log(1 / 0.02)
    assert measure.settle_time(time, value, start) == pytest.approx(expected, rel=0.01)


def test_settle_time_sees_a_late_overshoot():
    time = numpy.linspace(0, 500e-9, 5001)
    value = numpy.full_like(time, 1e-5)
    value[(time > 150e-9) & (time < 160e-9)] = 1.5e-5
    assert measure.settle_time(time, value, 100e-9) == pytest.approx(60e-9, abs=0.2e-9)
    value = numpy.full_like(time, 1e-5)
    value[(time > 120e-9) & (time < 125e-9)] = 0.5e-5
    assert measure.settle_time(time, value, 100e-9) == pytest.approx(25e-9, abs=0.2e-9)


def test_settle_time_rejects_bad_records():
    time = numpy.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.settle_time(time, numpy.zeros(11), 0.1)
    with pytest.raises(ValueError):
        measure.settle_time(time, numpy.linspace(0, 1, 11), 0.1)
    with pytest.raises(ValueError):
        measure.settle_time(time[::-1], numpy.ones(11), 0.1)
    with pytest.raises(ValueError):
        measure.settle_time(time, numpy.ones(10), 0.1)


# ---------------------------------------------------------------- wake-up and trims

def test_first_correct_code():
    # 117.5 ps asks for code 23; 22 and 24 are within 1 LSB, 25 and 17 are not
    events = [(150e-9, 17), (170e-9, 25), (190e-9, 24), (240e-9, 23)]
    assert measure.first_correct(events, 117.5, 20e-9) == pytest.approx(170e-9)
    assert measure.first_correct(list(reversed(events)), 117.5, 20e-9) == pytest.approx(170e-9)
    with pytest.raises(ValueError):
        measure.first_correct(events, 200.0, 20e-9)
    with pytest.raises(ValueError):
        measure.first_correct([(10e-9, 23)], 117.5, 20e-9)


def test_valid_codes_against_floor():
    assert measure.expected_code(22.8) == 4
    assert measure.expected_code(-150.0) == 0
    assert measure.expected_code(470.0) == 63
    assert measure.is_valid(263.1, 51) and measure.is_valid(263.1, 53)
    assert not measure.is_valid(263.1, 63) and not measure.is_valid(22.8, 0)
    with pytest.raises(ValueError):
        measure.is_valid(100.0, 64)
    with pytest.raises(ValueError):
        measure.expected_code(float("nan"))


def test_latency_counts_only_valid_conversions():
    intervals = [22.5, 102.5, 182.5]
    assert measure.valid_latencies(intervals, [4, 20, 36], [37.3, 37.9, 38.1]) == [37.3, 37.9, 38.1]
    assert measure.valid_latencies(intervals, [0, 20, 63], [37.3, 37.9, 38.1]) == [37.9]
    assert measure.valid_latencies(intervals[::-1], [63, 20, 0], [38.1, 37.9, 37.3]) == [37.9]
    assert measure.valid_latencies(intervals, [0, 0, 63], [37.3, 37.9, 38.1]) == []
    with pytest.raises(ValueError):
        measure.valid_latencies(intervals, [4, 20], [37.3, 37.9, 38.1])


def test_nearest_code_in_both_orders():
    assert measure.nearest_code({3: 158.0, 4: 163.0}, 160.0) == 3
    assert measure.nearest_code({4: 163.0, 3: 158.0}, 160.0) == 3
    assert measure.nearest_code({3: 161.0, 4: 159.5}, 160.0) == 4
    with pytest.raises(ValueError):
        measure.nearest_code({}, 160.0)
    with pytest.raises(ValueError):
        measure.nearest_code({3: float("nan")}, 160.0)


def test_bisect_code_finds_the_nearest_step():
    steps = {code: 130.0 + 4.0 * code for code in range(16)}
    code, measured = measure.bisect_code(lambda c: steps[c], 160.0)
    assert code in (7, 8) and abs(steps[code] - 160.0) <= 2.0
    assert len(measured) <= 6
    falling = {code: 200.0 - 3.0 * code for code in range(16)}
    code, _ = measure.bisect_code(lambda c: falling[c], 160.0, rising=False)
    assert abs(falling[code] - 160.0) <= 1.5


# ---------------------------------------------------------------- fold

def test_fold_of_an_ideal_amplifier_is_flat():
    residues = numpy.arange(-10.0, 11.0)
    assert measure.fold_deviation(residues, 2.0 * numpy.abs(residues) + 24.0) == pytest.approx(0.0, abs=1e-12)


def test_fold_catches_a_kink_and_a_wrong_sign():
    residues = numpy.arange(-10.0, 11.0)
    kinked = 2.0 * numpy.abs(residues) + numpy.where(numpy.abs(residues) < 3, 1.0, 0.0)
    assert measure.fold_deviation(residues, kinked) == pytest.approx(16.0 / 21.0)
    # no fold at all: the output follows y, not |y|
    assert measure.fold_deviation(residues, 2.0 * residues) > 9.0
    # a gain of one instead of two
    assert measure.fold_deviation(residues, numpy.abs(residues)) > 4.0


def test_fold_reads_both_orders():
    residues = numpy.arange(-10.0, 11.0)
    outputs = 2.0 * numpy.abs(residues) + 0.1 * residues
    assert measure.fold_deviation(residues, outputs) == pytest.approx(
        measure.fold_deviation(residues[::-1], outputs[::-1]))


def test_fold_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.fold_deviation([1.0, 2.0, 3.0], [2.0, 4.0, 6.0])
    with pytest.raises(ValueError):
        measure.fold_deviation([-1.0, 1.0], [2.0])
    with pytest.raises(ValueError):
        measure.fold_deviation([-1.0, 1.0], [2.0, float("nan")])


# ---------------------------------------------------------------- loop cycle

def test_longest_cycle_within_a_conversion():
    # two conversions of six strobes 50 ns apart, one slow cycle of 4.2 ns
    first = [175.0, 178.1, 181.2, 185.4, 188.5, 191.6]
    second = [t + 50.0 for t in first]
    assert measure.longest_cycle(first + second, 12.0) == pytest.approx(4.2)
    assert measure.longest_cycle((second + first)[::-1], 12.0) == pytest.approx(4.2)
    assert measure.longest_cycle([1.0, 3.1, 11.5], 12.0) == pytest.approx(8.4)


def test_longest_cycle_rejects_lone_or_garbled_strobes():
    with pytest.raises(ValueError):
        measure.longest_cycle([175.0, 225.0], 12.0)
    with pytest.raises(ValueError):
        measure.longest_cycle([], 12.0)
    with pytest.raises(ValueError):
        measure.longest_cycle([1.0, float("nan")], 12.0)
