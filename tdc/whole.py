# ------------------------------------------------------------------
# whole.py   whole-circuit conversions on transistors
# ------------------------------------------------------------------
"""Command benches: python3 -m tdc.whole transfer|agree|throughput|power|wakeup."""
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from tdc import measure, trims
from tdc.corners import ROOT

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PERIOD_NS = 4.0
LSB_PS = 5.0
BITS = 6
FIRST_START_NS = 160.0
SPACING_NS = 70.0
WORKERS = int(os.environ.get("TDC_WORKERS", "4"))


# ---------------------------------------------------------------- run description

@dataclass
class Run:
    name: str
    intervals_ps: list
    trim_gain: int
    trim_tref: int
    sequencer: str = "cosim"            # cosim: RTL in d_cosim; cells: Yosys netlist on transistors
    spacing_ns: float = SPACING_NS
    first_start_ns: float = FIRST_START_NS
    pd_release_ns: float = 5.0
    pulse_ns: float = 1.0
    extra_ns: float = 0.0
    step_ps: float = 10.0               # trace grid
    max_step_ps: float = 20.0
    clock_stop_ns: float = 0.0          # 0: clock runs to the end
    pd_rise_ns: float = 0.0             # 0: PD stays low after its release
    repeat_ns: float = 0.0              # START/STOP pairs repeated at this spacing from first_start_ns
    measure_from_ns: float = 150.0
    results: dict = field(default_factory=dict)

    @property
    def stop_ns(self):
        return self.first_start_ns + self.spacing_ns * len(self.intervals_ps) + self.extra_ns


def environment():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in needed} | {"SIGNOFF_CORNER": os.environ.get("SIGNOFF_CORNER", "")}


# ---------------------------------------------------------------- deck

def pulse_train(edges_ns, vdd, edge_ps=50.0, width_ns=1.0):
    """PWL text of 1 ns pulses rising at each edge."""
    points = ["0 0"]
    for edge in edges_ns:
        rise = edge * 1e-9
        fall = rise + width_ns * 1e-9
        edge_s = edge_ps * 1e-12
        points += [f"{rise - edge_s / 2:.6e} 0", f"{rise + edge_s / 2:.6e} {vdd}",
                   f"{fall - edge_s / 2:.6e} {vdd}", f"{fall + edge_s / 2:.6e} 0"]
    return " ".join(points)


def clock_source(run, vdd):
    high = PERIOD_NS / 2 - 0.06
    if not run.clock_stop_ns:
        return f"VCLK clk_src 0 pulse(0 {vdd} 2n 60p 60p {high}n {PERIOD_NS}n)"
    cycles = int((run.clock_stop_ns - 2.0) // PERIOD_NS)
    points = ["0 0"]
    for k in range(cycles):
        rise = 2.0 + k * PERIOD_NS
        points += [f"{rise:.3f}n 0", f"{rise + 0.06:.3f}n {vdd}", f"{rise + 0.06 + high:.3f}n {vdd}",
                   f"{rise + 0.12 + high:.3f}n 0"]
    return f"VCLK clk_src 0 pwl({' '.join(points)})"


def power_down_source(run, vdd):
    points = f"0 {vdd} {run.pd_release_ns}n {vdd} {run.pd_release_ns + 0.1}n 0"
    if run.pd_rise_ns:
        points += f" {run.pd_rise_ns}n 0 {run.pd_rise_ns + 0.1}n {vdd}"
    return f"VPD pd_src 0 pwl({points})"


def sequencer_lines(run, vdd):
    if run.sequencer == "cells":
        return [
            f".include {ROOT}/build/logic/sequencer_cells.spice",
            "XSEQ clk rst_n pd_in s_hit s_bit s_pd s_arm s_dis_a s_dis_b s_ped_a s_ped_b s_ped_m",
            "+ code0 code1 code2 code3 code4 code5 done ready vddd 0 sequencer_cells",
        ]
    # a vector port of the RTL arrives most significant bit first
    return [
        f".model seq_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{ROOT}/build/logic/sequencer.vvp\"] delay=400p",
        f".model seq_in adc_bridge in_low={0.5 * vdd:.3f} in_high={0.5 * vdd:.3f} rise_delay=10p fall_delay=10p",
        f".model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "ASEQIN [clk rst_n pd_in s_hit s_bit] [d_clk d_rst_n d_pd_in d_hit d_bit] seq_in",
        "ASEQ [d_clk d_rst_n d_pd_in d_hit d_bit] [d_pd d_arm d_dis_a d_dis_b d_ped_a d_ped_b d_ped_m",
        "+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_ready] seq_cosim",
        "ASEQOUT [d_pd d_arm d_dis_a d_dis_b d_ped_a d_ped_b d_ped_m d_code5 d_code4 d_code3 d_code2 d_code1 d_code0",
        "+ d_done d_ready] [s_pd s_arm s_dis_a s_dis_b s_ped_a s_ped_b s_ped_m code5 code4 code3 code2 code1 code0",
        "+ done ready] seq_out",
    ]


def deck(run, env, trace):
    vdd = float(env["SIGNOFF_VDD"])
    starts = [run.first_start_ns + k * run.spacing_ns for k in range(len(run.intervals_ps))]
    if run.repeat_ns:
        count = int((run.stop_ns - run.first_start_ns) // run.repeat_ns)
        starts = [run.first_start_ns + k * run.repeat_ns for k in range(count)]
        run.intervals_ps = [run.intervals_ps[0]] * count
    stops = [start + interval / 1000.0 for start, interval in zip(starts, run.intervals_ps)]
    gain_bits = [(run.trim_gain >> bit) & 1 for bit in range(4)]
    tref_bits = [(run.trim_tref >> bit) & 1 for bit in range(4)]
    lines = [
        f"gasket-tof whole circuit, {run.name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {KIT_CELLS}",
        f".include {ROOT}/circuits/gasket_tof.spice",
        "",
        "* supplies",
        f"VDDA vdda 0 {vdd}",
        f"VDDD vddd 0 {vdd}",
        "",
        "* clock, reset and power-down through a source impedance",
        clock_source(run, vdd),
        "RCLK clk_src clk 100",
        "CCLK clk 0 5f",
        f"VRST rst_src 0 pwl(0 0 3n 0 3.1n {vdd})",
        "RRST rst_src rst_n 1k",
        power_down_source(run, vdd),
        "RPD pd_src pd_in 1k",
        "",
        "* interval edges, 1 ns pulses with 50 ps edges",
        f"VSTART start_src 0 pwl({pulse_train(starts, vdd, width_ns=run.pulse_ns)})",
        "RSTART start_src start 50",
        f"VSTOP stop_src 0 pwl({pulse_train(stops, vdd, width_ns=run.pulse_ns)})",
        "RSTOP stop_src stop 50",
        "",
        "* static trims",
    ]
    for bit, value in enumerate(gain_bits):
        lines += [f"VTG{bit} tg{bit}_src 0 {vdd * value}", f"RTG{bit} tg{bit}_src tg{bit} 1k"]
    for bit, value in enumerate(tref_bits):
        lines += [f"VTT{bit} tt{bit}_src 0 {vdd * value}", f"RTT{bit} tt{bit}_src tt{bit} 1k"]
    lines += [
        "",
        "* macro",
        "XTOP vdda 0 vddd 0 s_pd s_arm s_dis_a s_dis_b s_ped_a s_ped_b s_ped_m s_hit s_bit",
        "+ start stop tg0 tg1 tg2 tg3 tt0 tt1 tt2 tt3 gasket_tof",
        "",
        "* sequencer",
    ]
    lines += sequencer_lines(run, vdd)
    lines += [
        "CDONE done 0 5f",
        "CREADY ready 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(trace),
        f"tran {run.step_ps}p {run.stop_ns}n 0 {run.max_step_ps}p",
        "linearize " + " ".join(trace),
        "set wr_singlescale",
        "wrdata trace.txt " + " ".join(trace),
        f"meas tran supply_a avg i(VDDA) from={run.measure_from_ns}n to={run.stop_ns}n",
        f"meas tran supply_d avg i(VDDD) from={run.measure_from_ns}n to={run.stop_ns}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


TRACE = ["v(done)", "v(ready)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", "v(code5)",
         "v(clk)", "v(xtop.strobe)", "v(stop)"]


# ---------------------------------------------------------------- parsing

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


def read_slack(time, signals, vdd):
    """Least time from a strobe to the next rising clock edge, in ns."""
    strobes = crossings(time, signals["v(xtop.strobe)"], vdd / 2)
    edges = crossings(time, signals["v(clk)"], vdd / 2)
    slacks = [float(edges[edges > strobe][0] - strobe) for strobe in strobes if numpy.any(edges > strobe)]
    if not slacks:
        raise ValueError("no strobe before a clock edge in the trace")
    return min(slacks) * 1e9


# ---------------------------------------------------------------- running

def simulate(run, env):
    folder = Path(env["SIGNOFF_DIR"]) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(run, env, TRACE))
    clock = time.time()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    run.results["cpu_s"] = usage.ru_utime + usage.ru_stime
    run.results["wall_s"] = time.time() - clock
    output = (folder / "run.log").read_text()
    if process.returncode != 0 or not (folder / "trace.txt").exists():
        raise RuntimeError(f"ngspice failed in {folder}")
    vdd = float(env["SIGNOFF_VDD"])
    trace_time, signals = read_trace(folder / "trace.txt", TRACE)
    run.results["events"] = conversions(trace_time, signals, vdd)
    run.results["slack_ns"] = read_slack(trace_time, signals, vdd)
    stops = crossings(trace_time, signals["v(stop)"], vdd / 2)
    run.results["stops"] = stops
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("supply_a", "supply_d"):
            run.results[words[0]] = float(words[2])
    return run


def match_codes(run):
    """One code per interval: the first DONE after each STOP."""
    events = run.results["events"]
    codes, latencies = [], []
    for stop in run.results["stops"]:
        after = [(t, code) for t, code in events if t > stop]
        if not after:
            raise RuntimeError(f"{run.name}: no DONE after the STOP at {stop * 1e9:.1f} ns")
        codes.append(after[0][1])
        latencies.append((after[0][0] - stop) * 1e9)
    if len(codes) != len(run.intervals_ps):
        raise RuntimeError(f"{run.name}: {len(codes)} STOP edges for {len(run.intervals_ps)} intervals")
    return codes, latencies


def run_all(runs, env):
    with ThreadPoolExecutor(max_workers=max(1, WORKERS)) as pool:
        return list(pool.map(lambda run: simulate(run, env), runs))


def split(intervals, per_run):
    return [intervals[i:i + per_run] for i in range(0, len(intervals), per_run)]


def centres(count):
    """Code-centre intervals spread over 0 to 320 ps."""
    step = 2 ** BITS // count
    return [(k * step + step // 2 + 0.5) * LSB_PS for k in range(count)]


# ---------------------------------------------------------------- benches

def convert(name, intervals, env, per_run=8, **options):
    gain_code, tref_code = trims.search(env)
    print(f"trim_gain = {gain_code}")
    print(f"trim_tref = {tref_code}")
    runs = [Run(f"{name}_{index}", chunk, gain_code, tref_code, **options)
            for index, chunk in enumerate(split(intervals, per_run))]
    run_all(runs, env)
    codes, latencies, slacks = [], [], []
    for run in runs:
        run_codes, run_latencies = match_codes(run)
        codes += run_codes
        latencies += run_latencies
        slacks.append(run.results["slack_ns"])
    log = Path(env["SIGNOFF_DIR"]) / f"{name}_codes.txt"
    log.write_text("".join(f"{t:8.2f} {c:3d}\n" for t, c in zip(intervals, codes)))
    record_cpu(env, runs)
    return codes, latencies, min(slacks)


def bench_transfer(env):
    intervals = centres(32)
    codes, latencies, slack = convert("transfer", intervals, env)
    print(f"max_error_lsb = {measure.code_error_lsb(intervals, codes):.3f}")
    print(f"ideal_error_lsb = {measure.ideal_code_error_lsb(intervals, codes):.3f}")
    print(f"conversion_ns = {max(latencies):.2f}")
    print(f"bit_slack_ns = {slack:.3f}")


def bench_agree(env):
    intervals = centres(16)
    edge_cases = [2.5, 317.5]
    codes, latencies, slack = convert("agree", intervals + edge_cases, env)
    print(f"max_error_lsb = {measure.code_error_lsb(intervals, codes[:16]):.3f}")
    print(f"ideal_error_lsb = {measure.ideal_code_error_lsb(intervals, codes[:16]):.3f}")
    print(f"code_at_2p5 = {codes[16]}")
    print(f"code_at_317p5 = {codes[17]}")
    print(f"conversion_ns = {max(latencies):.2f}")
    print(f"bit_slack_ns = {slack:.3f}")


def bench_power(env):
    gain_code, tref_code = trims.search(env)
    intervals = [37.5, 287.5]
    run = Run("power", intervals, gain_code, tref_code, sequencer="cells", spacing_ns=100.0,
              measure_from_ns=FIRST_START_NS, extra_ns=0.0)
    simulate(run, env)
    match_codes(run)
    vdd = float(env["SIGNOFF_VDD"])
    power = vdd * (abs(run.results["supply_a"]) + abs(run.results["supply_d"]))
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"analog_ua = {abs(run.results['supply_a']) * 1e6:.2f}")
    print(f"digital_ua = {abs(run.results['supply_d']) * 1e6:.2f}")
    record_cpu(env, [run])


def bench_power_down(env):
    run = Run("power_down", [162.5], 8, 8, sequencer="cells", clock_stop_ns=222.0, pd_rise_ns=226.0,
              extra_ns=120.0, measure_from_ns=290.0)
    simulate(run, env)
    match_codes(run)
    print(f"idd_ua = {abs(run.results['supply_a']) * 1e6:.4f}")
    record_cpu(env, [run])


def bench_wakeup(env):
    gain_code, tref_code = trims.search(env)
    # The kit-cell sequencer took over 50 minutes of CPU for this run, beyond the CI budget,
    # so the wake-up runs the RTL in d_cosim until the netlist run can be split.
    run = Run("wakeup", [162.5], gain_code, tref_code, sequencer="cosim", first_start_ns=120.0,
              repeat_ns=10.0, extra_ns=140.0)
    simulate(run, env)
    events = run.results["events"]
    if len(events) < 2:
        raise RuntimeError("fewer than two conversions after wake-up")
    wake = measure.first_correct(events, events[-1][1], run.pd_release_ns * 1e-9)
    print(f"wakeup_ns = {wake * 1e9:.2f}")
    print(f"settled_code = {events[-1][1]}")
    record_cpu(env, [run])


def bench_throughput(env):
    gain_code, tref_code = trims.search(env)
    intervals = [12.5, 307.5, 162.5, 157.5]
    spacings = [50.0, 70.0]
    runs = [Run(f"throughput_{int(spacing)}", list(intervals), gain_code, tref_code, spacing_ns=spacing)
            for spacing in spacings]
    run_all(runs, env)
    working = []
    for spacing, run in zip(spacings, runs):
        try:
            codes, _ = match_codes(run)
        except RuntimeError as missing:
            print(f"# {spacing:.0f} ns: {missing}", file=sys.stderr)
            continue
        error = measure.ideal_code_error_lsb(intervals, codes)
        print(f"error_at_{int(spacing)}ns_lsb = {error:.2f}")
        if error <= 1.0:
            working.append(spacing)
    if not working:
        raise RuntimeError("no spacing gave every code within 1 LSB")
    print(f"period_ns = {min(working):.1f}")
    record_cpu(env, runs)


def record_cpu(env, runs):
    path = Path(env["SIGNOFF_DIR"]) / "cpu.txt"
    with open(path, "a") as handle:
        for run in runs:
            handle.write(f"{run.name} cpu_s {run.results.get('cpu_s', 0):.1f} wall_s {run.results.get('wall_s', 0):.1f}\n")


def bench_smoke(env):
    gain_code = int(os.environ.get("TDC_TRIM_GAIN", "8"))
    tref_code = int(os.environ.get("TDC_TRIM_TREF", "8"))
    intervals = [float(value) for value in os.environ.get("TDC_INTERVALS", "162.5").split()]
    run = Run("smoke", intervals, gain_code, tref_code)
    simulate(run, env)
    codes, latencies = match_codes(run)
    for interval, code, latency in zip(intervals, codes, latencies):
        print(f"# {interval:7.2f} ps -> code {code:2d} after {latency:.1f} ns", file=sys.stderr)
    print(f"first_code = {codes[0]}")
    record_cpu(env, [run])


BENCHES = {"smoke": bench_smoke, "transfer": bench_transfer, "agree": bench_agree, "power": bench_power,
           "power_down": bench_power_down, "wakeup": bench_wakeup, "throughput": bench_throughput}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m tdc.whole " + "|".join(BENCHES), file=sys.stderr)
        return 2
    BENCHES[argv[1]](environment())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
