# ------------------------------------------------------------------
# amplifier.py   time-amplifier runs, gain trim search and figures
# ------------------------------------------------------------------
"""Command bench: python3 -m tdc.amplifier (time_amp row and trim search)."""
import os
import subprocess
import sys
from pathlib import Path

from tdc import measure
from tdc.trims import figures

FIT_PS = (0.0, 40.0, 80.0, 120.0, 160.0)
SEARCH_PS = (40.0, 160.0)
FOLD_PS = (-10.0, -5.0, -2.0, 2.0, 5.0, 10.0)
TARGET_GAIN = 2.0

BENCH = """time_amp runs at one trim code

.param y=0 pair=0 tg0={tg0} tg1={tg1} tg2={tg2} tg3={tg3}
.param tw=4.5n tfall=5.8n tsel=6n tstart=8n
.param tlead={{tw + (abs(y) - y)*0.5p}}
.param tlag={{tw + (abs(y) + y)*0.5p}}

* supply, bias reference and levels
VDD    vdd    0  {{vdd}}
XBIAS  vdd 0 pd ibta ibm ibr ibd iba vrst vthm vthr bias_ref
XLD    ibd ibd 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XLA    iba iba 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* drivers, 50 ps edges through 1 kohm and two inverters
.subckt bench_drv src out vdd
R1   src n1 1k
XN1  n2  n1 0   0   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1  n2  n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2  out n2 0   0   sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2  out n2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_drv

VPD    spd    0  0
VSTB   sstb   0  0
VPEDM  spedm  0  0
VPEDA  speda  0  PWL(0 0 0.3n 0 0.35n {{vdd*pair}}     2.3n {{vdd*pair}}     2.35n 0)
VPEDB  spedb  0  PWL(0 0 0.3n 0 0.35n {{vdd*(1-pair)}} 2.3n {{vdd*(1-pair)}} 2.35n 0)
VSEL   ssel   0  PWL(0 {{vdd*pair}} {{tsel}} {{vdd*pair}} {{tsel+50p}} {{vdd*(1-pair)}})
VLEAD  slead  0  PWL(0 0 {{tlead}} 0 {{tlead+50p}} {{vdd}} {{tfall}} {{vdd}} {{tfall+50p}} 0)
VLAG   slag   0  PWL(0 0 {{tlag}}  0 {{tlag+50p}}  {{vdd}} {{tfall}} {{vdd}} {{tfall+50p}} 0)
VST    sst    0  PWL(0 0 {{tstart}} 0 {{tstart+50p}} {{vdd}} {{tstart+250p}} {{vdd}} {{tstart+300p}} 0)
XDPD   spd    pd      vdd bench_drv
XDSTB  sstb   strobe  vdd bench_drv
XDPM   spedm  pedm    vdd bench_drv
XDPA   speda  peda    vdd bench_drv
XDPB   spedb  pedb    vdd bench_drv
XDSEL  ssel   selb    vdd bench_drv
XDLD   slead  lead    vdd bench_drv
XDLG   slag   lag     vdd bench_drv
XDST   sst    start   vdd bench_drv

* static trim pins
VT0    st0    0  {{vdd*tg0}}
VT1    st1    0  {{vdd*tg1}}
VT2    st2    0  {{vdd*tg2}}
VT3    st3    0  {{vdd*tg3}}
RT0    st0    tg0  1k
RT1    st1    tg1  1k
RT2    st2    tg2  1k
RT3    st3    tg3  1k

* amplifier and its two comparators
XTA    vdd 0 pd ibta vrst tg0 tg1 tg2 tg3 lead lag start start selb
+      strobe peda pedb pedm cmpm cmpr vcm vcr time_amp
XCM    vdd 0 pd ibm vthm vcm cmpm comparator
XCR    vdd 0 pd ibr vthr vcr cmpr comparator
CLM    cmpm   0  20f
CLR    cmpr   0  20f

.control
set num_threads=1
save cmpm cmpr
{runs}
.endc
.end
"""

RUN = """alterparam y = {y}
alterparam pair = {pair}
reset
tran 2p 11n 0 5p
meas tran tcm{index} when v(cmpm)={half} rise=1 td=8n
meas tran tcr{index} when v(cmpr)={half} rise=1 td=8n
let cr{index} = (tcm{index} - tcr{index}) * 1e12
echo "cr{index} = $&cr{index}"
destroy all
"""

def deck(env, code, cases):
    vdd = float(env["SIGNOFF_VDD"])
    bits = {f"tg{bit}": (code >> bit) & 1 for bit in range(4)}
    runs = "".join(RUN.format(y=y, pair=pair, index=index, half=vdd / 2) for index, (y, pair) in enumerate(cases))
    body = BENCH.format(runs=runs, **bits)
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{rest}"


def run_cases(env, code, cases, tag):
    folder = Path(env["SIGNOFF_DIR"]) / f"amplifier_{tag}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(env, code, cases))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    found = figures(result.stdout)
    values = [found.get(f"cr{index}") for index in range(len(cases))]
    if result.returncode != 0 or any(value is None for value in values):
        raise RuntimeError(f"time_amp run failed in {folder}")
    return values


def gain_at(env, code, points):
    values = run_cases(env, code, [(y, 0) for y in points], "search")
    return measure.gain(points, values)


def search(env, points=SEARCH_PS):
    """Gain trim code nearest 2.00; more discharge current (a higher code) lowers the gain."""
    return measure.bisect_code(lambda code: gain_at(env, code, points), TARGET_GAIN, rising=False)


def loop_offset(env, code):
    """Offset of C - R from twice the residue, from residues clear of the fold."""
    values = run_cases(env, code, [(y, 0) for y in SEARCH_PS], "offset")
    return 0.5 * (values[0] + values[1]) - TARGET_GAIN * 0.5 * (SEARCH_PS[0] + SEARCH_PS[1])


def main():
    from tdc.whole import environment

    env = environment()
    code, gains = search(env, FIT_PS)
    cases = [(y, 0) for y in FIT_PS] + [(y, 0) for y in FOLD_PS] + [(0.0, 1), (80.0, 1)]
    values = run_cases(env, code, cases, "final")
    fit = values[:len(FIT_PS)]
    fold = values[len(FIT_PS):len(FIT_PS) + len(FOLD_PS)]
    zero_a, pair_a80 = values[-2:]
    slope, intercept = measure.fit_line(FIT_PS, fit)
    deviation = max(abs(value - (slope * abs(y) + intercept)) for y, value in zip(FOLD_PS, fold))
    print(f"gain = {slope:.4f}")
    print(f"trim_gain = {code}")
    print(f"trim_steps = {len(gains)}")
    print(f"cr_zero_b_ps = {fit[0]:.3f}")
    print(f"cr_zero_a_ps = {zero_a:.3f}")
    print(f"fold_dev_ps = {deviation:.3f}")
    print(f"cr_pair_diff_ps = {pair_a80 - fit[2]:.3f}")
    print(f"linearity_ps = {measure.worst_deviation(FIT_PS, fit):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
