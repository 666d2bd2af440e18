# ------------------------------------------------------------------
# amplifier.py   time-amplifier runs, gain trim search and figures
# ------------------------------------------------------------------
"""Command bench: python3 -m tdc.amplifier (time_amp row and trim search)."""
import sys

from tdc import measure, runner

DECK = runner.BENCHES / "time_amp.sp"
SEARCH_DECK = runner.BENCHES / "gain_search.sp"
FIT_PS = (0.0, 40.0, 80.0, 120.0, 160.0)
SEARCH_PS = (0.0, 160.0, 80.0, 40.0)
FOLD_PS = tuple(float(y) for y in range(-10, 11))
TARGET_GAIN = 2.0
EDGE_PS = 30.0

# timeline of one run, ns: arming pedestal, then one cycle per residue
ARM_NS = 1.0              # arm rises
PED_EDGE_NS = 1.4         # one edge on LEAD and LAG for the pedestal
PED_EDGE_FALL_NS = 2.2
PED_END_NS = 2.4          # ped falls
PED_GO_NS = 2.8           # pair A's pedestal discharges, arm falls
FIRST_NS = 7.6            # cycle 0 toggles dis_b here, its edges after the pedestal's replica crossing
PERIOD_NS = 5.4          # the idle pair stays in reset until the replica crossing, 3.1 ns in at ss
EDGE_BEFORE_NS = 1.8      # residue edges this long before the toggle
BIT_BEFORE_NS = 1.3
STROBE_BEFORE_NS = 1.0
GO_AFTER_NS = 0.6
GO_WIDTH_NS = 0.2
TAIL_NS = 4.5
MAX_STEP_PS = 5.0


def pwl(name, node, points, vdd, start=0):
    """A PWL source from (time ns, level 0 or 1) steps, each edge EDGE_PS long."""
    edge = EDGE_PS * 1e-3
    level = start
    text = [f"0 {level * vdd:g}"]
    for time, new in points:
        if new != level:
            text += [f"{time:.4f}n {level * vdd:g}", f"{time + edge:.4f}n {new * vdd:g}"]
            level = new
    return f"{name} {node} 0 pwl({' '.join(text)})"


def stimulus(residues_ps, code, vdd, max_step_ps=MAX_STEP_PS):
    """stimulus.inc for one run: residue k goes into pair B when k is even, A when odd."""
    lead, lag, strobe, bit, dis_b = [], [], [], [], []
    go = [(PED_GO_NS, 1), (PED_GO_NS + GO_WIDTH_NS, 0)]
    lead += [(PED_EDGE_NS, 1), (PED_EDGE_FALL_NS, 0)]
    lag += [(PED_EDGE_NS, 1), (PED_EDGE_FALL_NS, 0)]
    for k, y in enumerate(residues_ps):
        toggle = FIRST_NS + k * PERIOD_NS
        edge = toggle - EDGE_BEFORE_NS
        # LEAD early by y when y is positive, LAG early by -y when negative
        lead += [(edge + max(0.0, -y) * 1e-3, 1), (toggle, 0)]
        lag += [(edge + max(0.0, y) * 1e-3, 1), (toggle, 0)]
        bit += [(toggle - BIT_BEFORE_NS, int(y > 0)), (toggle, 0)]
        strobe += [(toggle - STROBE_BEFORE_NS, 1), (toggle, 0)]
        dis_b += [(toggle, 1 - k % 2)]
        go += [(toggle + GO_AFTER_NS, 1), (toggle + GO_AFTER_NS + GO_WIDTH_NS, 0)]
    stop = FIRST_NS + (len(residues_ps) - 1) * PERIOD_NS + TAIL_NS
    trims = " ".join(f"tgb{b}={(code >> b) & 1}" for b in range(4))
    lines = [f".param {trims}",
             pwl("VPED", "ped_s", [(PED_END_NS, 0)], vdd, start=1),
             pwl("VARM", "arm_s", [(ARM_NS, 1), (PED_GO_NS, 0)], vdd),
             pwl("VGO", "go_s", go, vdd),
             pwl("VLD", "lead_s", lead, vdd),
             pwl("VLG", "lag_s", lag, vdd),
             pwl("VBIT", "bit_s", bit, vdd),
             pwl("VSTB", "stb_s", strobe, vdd),
             pwl("VDB", "disb_s", dis_b, vdd),
             ".control",
             f"set ncycles = {len(residues_ps)}",
             f"set tfirst = {FIRST_NS}n",
             f"set period = {PERIOD_NS}n",
             f"set tstop = {stop:.3f}n",
             f"set tmax = {max_step_ps:g}p",
             ".endc"]
    return "\n".join(lines) + "\n"


def check_replica(rows, label="cycle"):
    """Every replica crossing within its cycle; a crossing that never came leaves the previous
    cycle's time behind, so the delay lies off the window."""
    for k, (_, replica) in enumerate(rows):
        if not 0.0 < replica < (PERIOD_NS - GO_AFTER_NS) * 1e3:
            raise ValueError(f"{label} {k}: replica crossing {replica:.1f} ps lies outside its cycle")


def parse(text, count):
    """Pedestal, levels and one (C - R, replica crossing) per cycle from a run's output."""
    levels, pedestal, cycles = None, None, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "levels" and len(words) == 4:
            levels = dict(zip(("vrst", "vthm", "vthr"), (float(w) for w in words[1:])))
        elif words[0] == "pedestal" and len(words) == 2:
            pedestal = float(words[1])
        elif words[0] == "cycle":
            if len(words) != 4:
                raise ValueError(f"garbled cycle line: {line!r}")
            cycles[int(float(words[1]))] = (float(words[2]), float(words[3]))
    if levels is None or pedestal is None:
        raise ValueError("no levels or pedestal line in the run output")
    if sorted(cycles) != list(range(count)):
        raise ValueError(f"expected {count} cycles, read {sorted(cycles)}")
    rows = [cycles[k] for k in range(count)]
    check_replica(rows)
    return levels, pedestal, rows


def run(env, code, residues_ps, tag):
    path = runner.folder(env, f"time_amp_{tag}_{code}")
    runner.write_models(path, env)
    (path / "stimulus.inc").write_text(stimulus(residues_ps, code, env["vdd"]))
    output, _ = runner.run(DECK, path)
    return parse(output, len(residues_ps))


def parse_search(text, count):
    """Fitted (gain, intercept) of every probed code and the final bracket, from a search run."""
    gains, cycles, bracket = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "cycle" and len(words) == 5:
            code, k = int(float(words[1])), int(float(words[2]))
            cycles.setdefault(code, {})[k] = (float(words[3]), float(words[4]))
        elif words[0] == "gain" and len(words) == 4:
            gains[int(float(words[1]))] = (float(words[2]), float(words[3]))
        elif words[0] == "bracket" and len(words) == 3:
            bracket = (int(float(words[1])), int(float(words[2])))
        elif words[0] in ("cycle", "gain", "bracket"):
            raise ValueError(f"garbled search line: {line!r}")
    if bracket is None or not gains:
        raise ValueError("no bracket or no probe in the search output")
    for code in gains:
        rows = cycles.get(code, {})
        if sorted(rows) != list(range(count)):
            raise ValueError(f"code {code}: expected {count} cycles, read {sorted(rows)}")
        check_replica([rows[k] for k in range(count)], f"code {code}, cycle")
    missing = [code for code in bracket if code not in gains]
    if missing:
        raise ValueError(f"bracket codes {missing} were not probed")
    return gains, bracket


def search(env):
    """Gain trim code nearest 2.00, and the loop offset d at that code, from one bisection run."""
    path = runner.folder(env, "gain_search")
    runner.write_models(path, env)
    settings = (".control\n"
                f"set residues = ( {' '.join(f'{y:g}' for y in SEARCH_PS)} )\n"
                f"set vdd_v = {env['vdd']}\n"
                f"set target = {TARGET_GAIN}\n"
                "set lo = 0\nset hi = 15\n.endc\n")
    (path / "stimulus.inc").write_text(stimulus(SEARCH_PS, 8, env["vdd"]) + settings)
    output, _ = runner.run(SEARCH_DECK, path)
    probes, bracket = parse_search(output, len(SEARCH_PS))
    code = measure.nearest_code({c: probes[c][0] for c in bracket}, TARGET_GAIN)
    return code, {c: g for c, (g, _) in probes.items()}, probes[code][1]


def main():
    env = runner.environment()
    code, gains, _ = search(env)

    # fit residues into B then A, each value twice; then the fold, y from -10 to 10 ps in turn,
    # so that pair B takes the even steps and pair A the odd ones, both across the fold
    fit_in = [y for y in FIT_PS for _ in (0, 1)]
    levels, pedestal, rows = run(env, code, fit_in + list(FOLD_PS), "final")
    outputs = [cr for cr, _ in rows]
    fit_out, fold_out = outputs[:len(fit_in)], outputs[len(fit_in):]
    pair_b = fit_out[0::2]
    pair_a = fit_out[1::2]
    slope, intercept = measure.fit_line(fit_in, fit_out)
    first = len(fit_in) % 2          # fold cycle index parity of pair B
    deviation = max(measure.fold_deviation(FOLD_PS[first::2], fold_out[first::2]),
                    measure.fold_deviation(FOLD_PS[1 - first::2], fold_out[1 - first::2]))
    middle = FIT_PS.index(80.0)

    print(f"gain = {slope:.4f}")
    print(f"trim_gain = {code}")
    print(f"trim_steps = {len(gains)}")
    print(f"linearity_ps = {measure.worst_deviation(fit_in, fit_out):.3f}")
    print(f"fold_linearity_ps = {deviation:.3f}")
    print(f"loop_offset_ps = {intercept:.3f}")
    print(f"pedestal_ps = {pedestal:.3f}")
    print(f"cr_pair_b_80_ps = {pair_b[middle]:.3f}")
    print(f"cr_pair_a_80_ps = {pair_a[middle]:.3f}")
    print(f"cr_pair_diff_ps = {pair_a[middle] - pair_b[middle]:.3f}")
    print(f"replica_crossing_ps = {rows[0][1]:.1f}")
    print(f"vrst_v = {levels['vrst']:.4f}")
    print(f"vthm_v = {levels['vthm']:.4f}")
    print(f"vthr_v = {levels['vthr']:.4f}")
    print(f"threshold_gap_mv = {max(levels['vrst'] - levels['vthm'], levels['vrst'] - levels['vthr']) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
