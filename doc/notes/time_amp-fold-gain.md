# Fold gain of the time amplifier

## 1 Failure

The fold linearity row (architecture, section 7, second table) failed at tt_1v80_25. The time_amp
bench (`signoff sim signoff/tdc.toml time_amp --corner tt_1v80_25`) gave a gain of 2.0157 at trim
code 8 and fold_linearity_ps of 1.304 against the 0.5 ps limit. The fold data were symmetric and
clean, C - R = 2.24 |y| - 0.1 ps, while the incremental gain fell with |y| over the fit range
(2.15, 2.04, 1.96 and 1.94 per ps between 0, 40, 80, 120 and 160 ps). The gain trim sets the gain
fitted over 0 to 160 ps, so it cannot remove this curvature. This is attempt 2 of 3.

## 2 Measurements

All runs were at tt_1v80_25 and trim code 8, with the bench deck copied to a scratch folder, its
stimulus written by the bench's own stimulus function and ngspice run by `ngspice -b` on one
thread. The scratch copies saved the capacitor voltages just before the discharge, the source,
leg and MIM currents (through 0 V sources), ncx, ncy, vbp, vblx, vbly and the leg gates. The
curvature is given as the ratio of the gain between 0 and 10 ps to the gain fitted over 0 to
160 ps, with residues of 0, 10, 40, 80, 120 and 160 ps, each in both pairs. Each run was split
into the integration (the capacitor voltage difference before the discharge) and the conversion
of that difference into C - R. A ratio of 1.10 went with the failing 1.3 ps, and the limit needs
about 1.035.

The split of the circuit as drawn is given below.

| Part | Ratio |
|---|---|
| C - R | 1.099 |
| Integration, X minus Y capacitor voltage | 1.062 |
| Conversion, C - R per millivolt | 1.035 |
| Conversion with ideal comparators (diagnostic only) | 0.994 |

The integrated charge difference was 78.8 uA times y below 5 ps and fell to 72.2 uA between 80
and 160 ps. The capacitor leg current after its turn-on peaks near 100 uA, because the source
node ncx overshoots by about 26 mV while the dump leg lets go before the capacitor leg conducts,
and then decays over 200 ps or more as ncx settles and starts to follow the capacitor ramp. The
later source reaches the common end before its transient has died out, so the earlier source
delivers less charge per picosecond the larger y is. The slices and the capacitors themselves
are linear (ratio 0.994 with ideal comparators). The rest of the curvature comes from the
comparators, whose delay depends on how soon after the discharge start the input crosses the
threshold. It falls as the capacitor levels rise.

Each change below was tried alone in the scratch deck, except where noted. The longer end
delay was run with residues of 0, 5, 20, 80 and 160 ps, and its ratio uses the gain between 0 and 5 ps.

| Change | C - R ratio | Integration ratio | Replica crossing |
|---|---|---|---|
| As drawn | 1.099 | 1.062 | 1600 ps |
| End delay two inverters longer (Tp about 35 ps more) | 1.037 | 1.025 | 1709 ps |
| Dump legs released two inverters later, with pull-down W=6 | 1.116 | 1.060 | 1549 ps |
| Legs W=24 | 1.164 | 1.115 | 1590 ps |
| Legs W=6 (source VDS 60 mV less) | 1.087 | 1.053 | 1601 ps |
| Legs W=16 L=0.3 | 1.131 | 1.057 | 1516 ps |
| Leg gate pull-down W=6 | 1.089 | 1.053 | 1602 ps |
| Legs W=6 and pull-down W=6, hold level 0.35 V above vrst | 1.076 | 1.051 | 1631 ps |

Only a longer Tp brings the ratio near the limit, and it makes the loop about 110 ps slower, so it
was not taken. The hold level trades the comparator part against the replica crossing in the same
way. Narrower legs shorten the transient but take source headroom away at ss_1v62_m40.

## 3 Change

The pull-down of the leg gate driver (ta_sinv) is W=6 instead of 2, so the leg gate settles onto
its rail sooner and ncx overshoots less. This is the one change that keeps the headroom, the bias
currents and Tp as they were.

## 4 Results

The figures below are from `signoff sim signoff/tdc.toml time_amp --corner CORNER`, one corner at a
time, the ss and ff runs with `--out` folders of their own. The rows marked before are the
circuit without the change.

| Corner | Trim code | Gain | fold_linearity_ps | linearity_ps | replica_crossing_ps |
|---|---|---|---|---|---|
| tt_1v80_25, before | 8 | 2.0157 | 1.304 | 3.365 | 1600 |
| tt_1v80_25 | 7 | 2.0152 | 1.162 | 3.007 | 1616.2 |
| ss_1v62_m40, before | 9 | 2.0406 | 1.305 | 3.697 | 2313.3 |
| ss_1v62_m40 | 9 | 2.033 | 1.125 | 3.859 | 2309 |
| ff_1v98_85, before | 7 | 2.0072 | 1.499 | 4.705 | 1250.3 |
| ff_1v98_85 | 6 | 1.9933 | 1.247 | 3.936 | 1257 |

The best fold linearity of this attempt is 1.162 ps at tt, so the row is still missed at every
corner. The replica crossing is 16 ps later at tt and 7 ps later at ff_1v98_85, because the
slightly lower integration gain moved the trim one code down, whose discharge current is 1 %
lower. At ss_1v62_m40 it is 4 ps earlier. The gain at ss_1v62_m40 was already outside its row
before the change (2.0406 at code 9, although the search runs put code 9 near 2.00) and is 2.033
after it.

## 5 Attempt 3

Tp is two inverters longer (XD13 and XD14 in the end chain, about 35 ps), which the scratch runs
above had shown to bring the ratio to 1.037 alone. Each source's current then settles before the
common end. With the leg gate pull-down of attempt 2 kept, the slice base was narrowed from 42 to
40.3 um so that the trim search lands near the middle code again.

| Corner | Trim code | Gain | fold_linearity_ps | linearity_ps | replica_crossing_ps |
|---|---|---|---|---|---|
| tt_1v80_25, Tp only, slice base 42 um | 4 | 1.9894 | 0.35 | 0.95 | 1740.3 |
| tt_1v80_25, slice base 40.3 um | 8 | 1.9985 | 0.406 | 0.955 | 1744.2 |

Both rows are from `signoff sim signoff/tdc.toml time_amp --corner tt_1v80_25`. The fold linearity
now meets its 0.5 ps at tt, and the worst deviation from the line fitted over 0 to 160 ps fell
from 3.0 to 0.96 ps. The price is a replica crossing about 140 ps later, which the loop's bit
slack at tt must carry. The figures at ss_1v62_m40 and ff_1v98_85 are those of the CI run.

## 6 After the comparator's wake-up repair

The comparator's tail bias is now fed by three quarter-ib legs with their diodes instead of one
(doc/notes/wakeup-first-conversion-ss.md). The tail current is unchanged, but pb is held three
times as stiffly against the tail's swing, and `signoff sim signoff/tdc.toml time_amp` then gave:

| Corner | Trim code | Gain | fold_linearity_ps | linearity_ps | replica_crossing_ps |
|---|---|---|---|---|---|
| tt_1v80_25 | 8 | 1.992 | 0.32 | 0.695 | 1767.8 |
| ss_1v62_m40 | 8 | 1.9806 | 0.167 | 0.339 | 2562.6 |
| ff_1v98_85 | 6 | 2.0031 | 0.491 | 1.552 | 1386.7 |

The fold linearity meets its 0.5 ps at every corner, with 9 fs to spare at ff_1v98_85. Why the
stiffer tail bias moves the bend at ff was not analysed.
