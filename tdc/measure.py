# ------------------------------------------------------------------
# measure.py   figures computed from simulation results
# ------------------------------------------------------------------
import math

import numpy


def _finite(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} is empty or not a list")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a number")
    return array


def fit_line(x, y):
    """Least-squares slope and intercept."""
    x = _finite(x, "x")
    y = _finite(y, "y")
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    if x.size < 2 or numpy.ptp(x) == 0:
        raise ValueError("a line needs two distinct x values")
    slope, intercept = numpy.polyfit(x, y, 1)
    return float(slope), float(intercept)


def gain(input_ps, output_ps):
    """Fitted slope of output interval against input interval."""
    return fit_line(input_ps, output_ps)[0]


def worst_deviation(x, y):
    """Largest distance of a point from the fitted line, in units of y."""
    slope, intercept = fit_line(x, y)
    return float(numpy.max(numpy.abs(_finite(y, "y") - (slope * _finite(x, "x") + intercept))))


def fold_deviation(residues_ps, output_ps, gain=2.0):
    """Worst distance of C - R from gain * |y| plus its mean offset."""
    residues = _finite(residues_ps, "residues")
    outputs = _finite(output_ps, "outputs")
    if residues.size != outputs.size or residues.size < 2:
        raise ValueError("residues and outputs differ in length or are too short")
    if not (residues.min() < 0 < residues.max()):
        raise ValueError("the residues must straddle the fold")
    error = outputs - gain * numpy.abs(residues)
    return float(numpy.max(numpy.abs(error - numpy.mean(error))))


def code_error_lsb(intervals_ps, codes, bits=6):
    """Worst distance of a code from the straight line fitted through all (interval, code) pairs."""
    codes = _finite(codes, "codes")
    if numpy.any(codes != numpy.round(codes)) or codes.min() < 0 or codes.max() > 2 ** bits - 1:
        raise ValueError(f"codes must be integers from 0 to {2 ** bits - 1}")
    if len(set(codes.tolist())) < 2:
        raise ValueError("every code is the same, so no line can be fitted")
    return worst_deviation(intervals_ps, codes)


def ideal_code_error_lsb(intervals_ps, codes, lsb_ps=5.0, bits=6):
    """Worst distance of a code from T / LSB - 0.5, without a fit."""
    intervals = _finite(intervals_ps, "intervals")
    codes = _finite(codes, "codes")
    if intervals.size != codes.size:
        raise ValueError("intervals and codes differ in length")
    ideal = numpy.clip(intervals / lsb_ps - 0.5, 0, 2 ** bits - 1)
    return float(numpy.max(numpy.abs(codes - ideal)))


def settle_time(time, value, start, band=0.02, final_from=None):
    """Time from start until value last leaves a band of +-band around its final value."""
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.size != value.size or time.size < 3:
        raise ValueError("time and value differ in length or are too short")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not increasing")
    final_from = time[-1] - 0.1 * (time[-1] - start) if final_from is None else final_from
    tail = value[time >= final_from]
    if tail.size < 3:
        raise ValueError("fewer than three samples in the final window")
    final = float(numpy.mean(tail))
    if final == 0:
        raise ValueError("final value is zero, so the band is undefined")
    outside = numpy.abs(value - final) > band * abs(final)
    outside &= time >= start
    if not numpy.any(time >= start):
        raise ValueError("start lies after the record")
    if outside[time >= final_from].any():
        raise ValueError("value has not settled within the record")
    if not outside.any():
        return 0.0
    last = int(numpy.nonzero(outside)[0][-1])
    return float(time[last + 1] - start)


def expected_code(interval_ps, lsb_ps=5.0, bits=6):
    """floor(T / LSB), held to the code range."""
    if not math.isfinite(interval_ps):
        raise ValueError("the interval is not a number")
    return int(min(max(math.floor(interval_ps / lsb_ps), 0), 2 ** bits - 1))


def is_valid(interval_ps, code, lsb_ps=5.0, bits=6):
    """A code within 1 LSB of floor(T / LSB)."""
    if code != int(code) or not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} is not a {bits}-bit code")
    return abs(int(code) - expected_code(interval_ps, lsb_ps, bits)) <= 1


def valid_latencies(intervals_ps, codes, latencies):
    """Latencies of the conversions whose code is valid; the others never gave a valid code."""
    if not len(intervals_ps) == len(codes) == len(latencies):
        raise ValueError("intervals, codes and latencies differ in length")
    return [latency for interval, code, latency in zip(intervals_ps, codes, latencies)
            if is_valid(interval, code)]


def first_correct(events, interval_ps, release):
    """Time from release to the first (time, code) event whose code is valid for the interval."""
    found = [time for time, code in events if time >= release and is_valid(interval_ps, code)]
    if not found:
        raise ValueError("no valid code after release")
    return float(min(found) - release)


def nearest_code(values_by_code, target):
    """Trim code whose value is nearest the target; the lower code wins a tie."""
    if not values_by_code:
        raise ValueError("no trim code was measured")
    for code, value in values_by_code.items():
        if not isinstance(code, int) or value is None or not math.isfinite(value):
            raise ValueError(f"trim code {code} has no usable value")
    return min(values_by_code, key=lambda code: (abs(values_by_code[code] - target), code))


def bisect_code(measure, target, low=0, high=15, rising=True):
    """Search a monotonic trim for the code nearest target, in log2 steps plus one compare."""
    measured = {}

    def value(code):
        if code not in measured:
            measured[code] = measure(code)
        return measured[code]

    while high - low > 1:
        middle = (low + high) // 2
        above = value(middle) > target
        if above == rising:
            high = middle
        else:
            low = middle
    return nearest_code({low: value(low), high: value(high)}, target), measured


def longest_cycle(strobes_ns, limit_ns):
    """Longest gap between successive strobes that lies within limit_ns, so within one conversion."""
    times = numpy.sort(_finite(strobes_ns, "strobes"))
    gaps = numpy.diff(times)
    gaps = gaps[gaps < limit_ns]
    if gaps.size == 0:
        raise ValueError(f"no two strobes within {limit_ns} ns")
    return float(gaps.max())
