# ------------------------------------------------------------------
# whole.py   whole-circuit conversions on transistors
# ------------------------------------------------------------------
"""Command benches: python3 -m tdc.whole transfer|agree|cold|throughput|power|power_down|wakeup."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy

from tdc import measure, runner, trims

DECK = runner.BENCHES / "whole.sp"
SEQUENCERS = {"cosim": ("whole_cosim.inc", "build/logic/sequencer.vvp", "sequencer.vvp"),
              "cells": ("whole_cells.inc", "build/logic/sequencer_cells.spice", "sequencer_cells.spice")}
TRACE = ["v(done)", "v(ready)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", "v(code5)",
         "v(xtop.strobe)", "v(stop)"]
PERIOD_NS = 4.0
CYCLE_LIMIT_NS = 12.0      # strobes further apart belong to different conversions
LSB_PS = 5.0
BITS = 6
EDGE_PS = 50.0
# signoff gives each command bench one core. Only transfer (three runs) and agree (two) run more
# than one at once, so the machine stays near its core count, where six runs per bench had it
# running twenty processes on eight cores.
WORKERS = int(os.environ.get("TDC_WORKERS", "3"))


# ---------------------------------------------------------------- stimulus

@dataclass
class Event:
    """One START and STOP pair; a negative interval puts STOP first."""
    interval_ps: float
    width_ns: float = 1.0
    second_start_ns: float = 0.0        # a further START rising this long after STOP, 0 for none
    after_ns: float = 0.0               # START to the next START, 0 for the run's spacing


@dataclass
class Run:
    name: str
    events: list
    trim_gain: int
    trim_tref: int
    sequencer: str = "cosim"
    first_ns: float = 175.0             # the bias is within 0.2 mV of its levels 160 ns after PD falls
    spacing_ns: float = 60.0            # at ss_1v62_m40 a conversion and its re-arming take about 53 ns
    gaps_ns: tuple = ()                 # spacings from each START to the next, instead of spacing_ns
    tail_ns: float = 0.0
    pd_release_ns: float = 5.0
    pd_rise_ns: float = 0.0             # 0: PD stays low after its release
    clock_stop_ns: float = 0.0          # 0: the clock runs to the end
    measure_from_ns: float = 175.0
    step_ps: float = 10.0
    max_step_ps: float = 40.0          # the step inside a conversion is set by trtol 1, which XSPICE imposes
    save_supply: bool = False           # write the supply currents to supply.txt
    results: dict = field(default_factory=dict)

    @property
    def starts_ns(self):
        gaps = self.gaps_ns or tuple(event.after_ns or self.spacing_ns for event in self.events[:-1])
        if len(gaps) != len(self.events) - 1:
            raise ValueError(f"{self.name}: {len(self.events)} events need {len(self.events) - 1} gaps")
        return [self.first_ns + sum(gaps[:k]) for k in range(len(self.events))]

    @property
    def stop_ns(self):
        return self.starts_ns[-1] + (self.events[-1].after_ns or self.spacing_ns) + self.tail_ns


def pulses(rises_ns, widths_ns, vdd):
    points = ["0 0"]
    edge = EDGE_PS * 1e-3
    for rise, width in sorted(zip(rises_ns, widths_ns)):
        points += [f"{rise - edge / 2:.6f}n 0", f"{rise + edge / 2:.6f}n {vdd}",
                   f"{rise + width - edge / 2:.6f}n {vdd}", f"{rise + width + edge / 2:.6f}n 0"]
    return " ".join(points)


def clock(run, vdd):
    high = PERIOD_NS / 2 - 0.06
    if not run.clock_stop_ns:
        return f"VCLK clk_src 0 pulse(0 {vdd} 2n 60p 60p {high}n {PERIOD_NS}n)"
    points = ["0 0"]
    for k in range(int((run.clock_stop_ns - 2.0) // PERIOD_NS)):
        rise = 2.0 + k * PERIOD_NS
        points += [f"{rise:.3f}n 0", f"{rise + 0.06:.3f}n {vdd}", f"{rise + 0.06 + high:.3f}n {vdd}",
                   f"{rise + 0.12 + high:.3f}n 0"]
    return f"VCLK clk_src 0 pwl({' '.join(points)})"


def power_down(run, vdd):
    points = f"0 {vdd} {run.pd_release_ns}n {vdd} {run.pd_release_ns + 0.1}n 0"
    if run.pd_rise_ns:
        points += f" {run.pd_rise_ns}n 0 {run.pd_rise_ns + 0.1}n {vdd}"
    return f"VPD pd_src 0 pwl({points})"


def stimulus(run, vdd):
    starts, start_widths, stops, stop_widths = [], [], [], []
    for begin, event in zip(run.starts_ns, run.events):
        start = begin + max(0.0, -event.interval_ps) / 1000.0
        stop = begin + max(0.0, event.interval_ps) / 1000.0
        starts.append(start)
        start_widths.append(event.width_ns)
        stops.append(stop)
        stop_widths.append(event.width_ns)
        if event.second_start_ns:
            starts.append(stop + event.second_start_ns)
            start_widths.append(1.0)
    params = {f"tgb{bit}": (run.trim_gain >> bit) & 1 for bit in range(4)}
    params |= {f"ttb{bit}": (run.trim_tref >> bit) & 1 for bit in range(4)}
    lines = [".param " + " ".join(f"{key}={value}" for key, value in params.items()),
             clock(run, vdd), power_down(run, vdd),
             f"VSTA start_src 0 pwl({pulses(starts, start_widths, vdd)})",
             f"VSTO stop_src 0 pwl({pulses(stops, stop_widths, vdd)})",
             ".control",
             f"set tstep = {run.step_ps}p", f"set tstop = {run.stop_ns}n", f"set tmax = {run.max_step_ps}p",
             f"set tfrom = {run.measure_from_ns}n",
             *(["set savesupply"] if run.save_supply else []),
             ".endc"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- trace

def crossings(time, value, level, rising=True):
    above = value > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        if above[i + 1] == rising:
            fraction = (level - value[i]) / (value[i + 1] - value[i])
            result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return numpy.array(result)


def read_trace(path, names):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < len(names) + 1:
        raise ValueError(f"{path}: expected {len(names) + 1} columns")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


def conversions(time, signals, vdd):
    """(time of DONE rising, code) for every conversion in a trace."""
    events = []
    for done_time in crossings(time, signals["v(done)"], vdd / 2):
        sample = numpy.searchsorted(time, done_time + 1e-9)
        if sample >= len(time):
            continue
        code = sum(int(signals[f"v(code{bit})"][sample] > vdd / 2) << bit for bit in range(BITS))
        events.append((float(done_time), code))
    return events


def read_cycle(time, signals, vdd):
    """Longest time from one strobe to the next within a conversion, in ns."""
    strobes = crossings(time, signals["v(xtop.strobe)"], vdd / 2)
    return measure.longest_cycle(strobes * 1e9, CYCLE_LIMIT_NS)


# ---------------------------------------------------------------- running

def simulate(run, env):
    path = runner.folder(env, run.name)
    include, built, name = SEQUENCERS[run.sequencer]
    runner.write_models(path, env, runner.top_level())
    runner.link(path, runner.ROOT / built, name)
    (path / "sequencer.inc").write_text(f".include {runner.BENCHES / include}\n")
    (path / "stimulus.inc").write_text(stimulus(run, env["vdd"]))
    output, cpu = runner.run(DECK, path)
    run.results["cpu_s"] = cpu
    if not (path / "trace.txt").exists():
        raise RuntimeError(f"no trace in {path}")
    time, signals = read_trace(path / "trace.txt", TRACE)
    run.results["events"] = conversions(time, signals, env["vdd"])
    run.results["cycle_ns"] = read_cycle(time, signals, env["vdd"])
    run.results["stops"] = crossings(time, signals["v(stop)"], env["vdd"] / 2)
    run.results["ready"] = crossings(time, signals["v(ready)"], env["vdd"] / 2)
    found = runner.figures(output)
    for key in ("supply_a", "supply_d"):
        if key not in found:
            raise RuntimeError(f"{path}: no {key} in the run output")
        run.results[key] = found[key]
    return run


def match_codes(run):
    """One code and latency per event: the first DONE after the later of its two edges."""
    done = run.results["events"]
    codes, latencies = [], []
    for begin, event in zip(run.starts_ns, run.events):
        later = (begin + abs(event.interval_ps) / 1000.0) * 1e-9
        after = [(t, code) for t, code in done if t > later]
        if not after:
            raise RuntimeError(f"{run.name}: no DONE after the edges at {later * 1e9:.1f} ns")
        codes.append(after[0][1])
        latencies.append((after[0][0] - later) * 1e9)
    return codes, latencies


def run_all(runs, env):
    with ThreadPoolExecutor(max_workers=max(1, WORKERS)) as pool:
        return list(pool.map(lambda run: simulate(run, env), runs))


def centres(count):
    """Code-centre intervals spread over 0 to 320 ps."""
    step = 2 ** BITS // count
    return [(k * step + step // 2 + 0.5) * LSB_PS for k in range(count)]


def split(events, runs):
    """The events in nearly equal runs; each run pays the wake-up once."""
    size, extra = divmod(len(events), runs)
    chunks, begin = [], 0
    for index in range(runs):
        end = begin + size + int(index < extra)
        chunks.append(events[begin:end])
        begin = end
    return [chunk for chunk in chunks if chunk]


def convert(name, events, env, runs, **options):
    gain_code, tref_code = trims.search(env)
    print(f"trim_gain = {gain_code}")
    print(f"trim_tref = {tref_code}")
    runs = [Run(f"{name}_{index}", chunk, gain_code, tref_code, **options)
            for index, chunk in enumerate(split(events, runs))]
    run_all(runs, env)
    codes, latencies, cycles = [], [], []
    for run in runs:
        run_codes, run_latencies = match_codes(run)
        codes += run_codes
        latencies += run_latencies
        cycles.append(run.results["cycle_ns"])
    record = runner.folder(env, ".") / f"{name}_codes.txt"
    record.write_text("".join(f"{event.interval_ps:8.2f} {event.width_ns:5.1f} {event.second_start_ns:4.1f} {code:3d}\n"
                              for event, code in zip(events, codes)))
    return codes, latencies, max(cycles)


def print_conversion_time(intervals, codes, latencies):
    """The slowest conversion that gave a valid code; none valid leaves the figure unprinted."""
    valid = measure.valid_latencies(intervals, codes, latencies)
    if len(valid) < len(latencies):
        print(f"# {len(latencies) - len(valid)} of {len(latencies)} conversions gave no valid code", file=sys.stderr)
    if valid:
        print(f"conversion_ns = {max(valid):.2f}")


# ---------------------------------------------------------------- benches

def bench_transfer(env):
    intervals = centres(32)
    codes, latencies, cycle = convert("transfer", [Event(t) for t in intervals], env, runs=3)
    print(f"max_error_lsb = {measure.code_error_lsb(intervals, codes):.3f}")
    print(f"ideal_error_lsb = {measure.ideal_code_error_lsb(intervals, codes):.3f}")
    print_conversion_time(intervals, codes, latencies)
    print(f"cycle_ns = {cycle:.3f}")


# second-edge cases, each an interval of the sixteen so that its code can be compared
SECOND_START = (72.5, 252.5)
WIDE_PULSES = (112.5, 212.5)
OUT_OF_RANGE = ((470.0, 63), (1000.0, 63), (-150.0, 0))
# At ss_1v62_m40 a 1 ns input gave DONE 62.5 ns after STOP, its cycles lengthening to 10.6 ns
# as the fuller capacitors leave their sources' headroom, and READY 8 ns later.
OUT_OF_RANGE_AFTER_NS = 90.0


def bench_agree(env):
    intervals = centres(16)
    events = [Event(t) for t in intervals]
    events += [Event(t, after_ns=OUT_OF_RANGE_AFTER_NS) for t, _ in OUT_OF_RANGE]
    events += [Event(t, second_start_ns=6.0) for t in SECOND_START]
    events += [Event(t, width_ns=20.0) for t in WIDE_PULSES]
    codes, latencies, cycle = convert("agree", events, env, runs=2)
    fitted = codes[:16]
    print(f"max_error_lsb = {measure.code_error_lsb(intervals, fitted):.3f}")
    print(f"ideal_error_lsb = {measure.ideal_code_error_lsb(intervals, fitted):.3f}")
    ranged = codes[16:16 + len(OUT_OF_RANGE)]
    for (interval, _), code in zip(OUT_OF_RANGE, ranged):
        print(f"code_at_{interval:g}ps = {code}".replace("-", "m").replace(".", "p"))
    print(f"out_of_range_errors = {sum(int(code != want) for (_, want), code in zip(OUT_OF_RANGE, ranged))}")
    reference = dict(zip(intervals, fitted))
    later = list(zip(events[16 + len(OUT_OF_RANGE):], codes[16 + len(OUT_OF_RANGE):]))
    print(f"second_edge_errors = {sum(int(code != reference[event.interval_ps]) for event, code in later)}")
    print_conversion_time(intervals, fitted, latencies[:16])
    print(f"cycle_ns = {cycle:.3f}")


def bench_power(env):
    """10 MS/s: two conversions 100 ns apart, supplies averaged over the second period."""
    gain_code, tref_code = trims.search(env)
    run = Run("power", [Event(37.5), Event(287.5)], gain_code, tref_code, spacing_ns=100.0,
              measure_from_ns=175.0 + 100.0, tail_ns=0.0)
    simulate(run, env)
    match_codes(run)
    power = env["vdd"] * (abs(run.results["supply_a"]) + abs(run.results["supply_d"]))
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"analog_ua = {abs(run.results['supply_a']) * 1e6:.2f}")
    print(f"digital_ua = {abs(run.results['supply_d']) * 1e6:.2f}")


def bench_power_down(env):
    """One conversion, then CLK stops and PD rises; the analog supply averaged from 64 to 124 ns after."""
    run = Run("power_down", [Event(162.5)], 8, 8, clock_stop_ns=222.0, pd_rise_ns=226.0, tail_ns=125.0,
              measure_from_ns=290.0, save_supply=True)
    simulate(run, env)
    match_codes(run)
    saved = runner.folder(env, run.name) / "supply.txt"
    if not saved.exists():
        raise RuntimeError(f"no supply currents in {saved}")
    print(f"idd_ua = {abs(run.results['supply_a']) * 1e6:.4f}")


WAKE_INTERVAL_PS = 162.5
# PD falls at 5 ns and the clock rises at 2 ns and every 4 ns after, so the wake count of 28
# periods brings READY at about 126.5 ns; the first START comes 2 ns after it.
WAKE_FIRST_NS = 128.5
WAKE_READY_GAP_NS = (1.5, 2.5)     # READY to START that the bench accepts as "2 ns after READY"
# 80 ns leaves room for a first conversion that runs past 50 ns and still has its code read.
WAKE_GAP_NS = 80.0


def bench_wakeup(env):
    """Conversions from READY on; the first whose code is valid ends the wake-up."""
    gain_code, tref_code = trims.search(env)
    events = [Event(WAKE_INTERVAL_PS) for _ in range(2)]
    run = Run("wakeup", events, gain_code, tref_code, first_ns=WAKE_FIRST_NS, gaps_ns=(WAKE_GAP_NS,), tail_ns=0.0,
              measure_from_ns=WAKE_FIRST_NS)
    simulate(run, env)
    done = run.results["events"]
    if len(done) < 2:
        raise RuntimeError("fewer than two conversions after wake-up")
    ready = [t for t in run.results["ready"] if t > run.pd_release_ns * 1e-9]
    if not ready:
        raise RuntimeError("READY never rose after PD release")
    gap = WAKE_FIRST_NS - ready[0] * 1e9
    print(f"ready_to_start_ns = {gap:.2f}")
    if not WAKE_READY_GAP_NS[0] <= gap <= WAKE_READY_GAP_NS[1]:
        raise RuntimeError(f"START came {gap:.2f} ns after READY, not 2 ns")
    codes, latencies = match_codes(run)
    print(f"first_code = {codes[0]}")
    print(f"first_error_lsb = {abs(codes[0] - measure.expected_code(WAKE_INTERVAL_PS))}")
    print(f"first_conversion_ns = {latencies[0]:.2f}")
    wake = measure.first_correct(done, WAKE_INTERVAL_PS, run.pd_release_ns * 1e-9)
    print(f"wakeup_ns = {wake * 1e9:.2f}")
    print(f"settled_code = {done[-1][1]}")


def bench_throughput(env):
    """Full-scale swings back to back: 50 ns, then 44 ns from START to START."""
    gain_code, tref_code = trims.search(env)
    intervals = [307.5, 12.5, 307.5]
    gaps = (50.0, 44.0)
    run = Run("throughput", [Event(t) for t in intervals], gain_code, tref_code, gaps_ns=gaps, tail_ns=0.0)
    simulate(run, env)
    codes, _ = match_codes(run)
    errors = [abs(code - (t / LSB_PS - 0.5)) for t, code in zip(intervals, codes)]
    for gap, error in zip(gaps, errors[1:]):
        print(f"error_at_{gap:g}ns_lsb = {error:.2f}")
    if errors[0] > 1.0 or errors[1] > 1.0:
        raise RuntimeError("the conversions at 50 ns spacing are not within 1 LSB")
    print(f"period_ns = {gaps[1] if errors[2] <= 1.0 else gaps[0]:.1f}")


COLD_PS = (22.5, 102.5, 182.5, 262.5)


def bench_cold(env):
    """Four code centres at the supply and temperature that the row sets."""
    intervals = list(COLD_PS)
    codes, latencies, _ = convert("cold", [Event(t) for t in intervals], env, runs=1)
    for interval, code in zip(intervals, codes):
        print(f"# {interval:6.1f} ps: code {code}, floor(T / 5 ps) {measure.expected_code(interval)}", file=sys.stderr)
    print(f"ideal_error_lsb = {measure.ideal_code_error_lsb(intervals, codes):.3f}")
    print_conversion_time(intervals, codes, latencies)


def bench_smoke(env):
    gain_code = int(os.environ.get("TDC_TRIM_GAIN", "8"))
    tref_code = int(os.environ.get("TDC_TRIM_TREF", "8"))
    intervals = [float(value) for value in os.environ.get("TDC_INTERVALS", "162.5").split()]
    run = Run("smoke", [Event(t) for t in intervals], gain_code, tref_code, tail_ns=float(os.environ.get("TDC_TAIL", "50")),
              first_ns=float(os.environ.get("TDC_FIRST", "150")), measure_from_ns=float(os.environ.get("TDC_FIRST", "150")),
              max_step_ps=float(os.environ.get("TDC_MAX_STEP", "40")))
    simulate(run, env)
    codes, latencies = match_codes(run)
    for interval, code, latency in zip(intervals, codes, latencies):
        print(f"# {interval:7.2f} ps -> code {code:2d} after {latency:.1f} ns", file=sys.stderr)
    print(f"first_code = {codes[0]}")


BENCHES = {"smoke": bench_smoke, "cold": bench_cold, "transfer": bench_transfer, "agree": bench_agree, "power": bench_power,
           "power_down": bench_power_down, "wakeup": bench_wakeup, "throughput": bench_throughput}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m tdc.whole " + "|".join(BENCHES), file=sys.stderr)
        return 2
    BENCHES[argv[1]](runner.environment())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
