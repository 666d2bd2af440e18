# Wrong first code after wake-up at ss_1v62_m40

## 1 Failure

In the CI run of a1c94be the wakeup bench at ss_1v62_m40 released PD at 5 ns and sent 162.5 ps
with STOP at 130.16 ns, after READY had risen at 126.5 ns. That conversion read 12 instead of 32 and
gave DONE 56.3 ns after STOP. Its first strobe came 14.1 ns after STOP, against 4.05 ns in the
run's second conversion. The second conversion, 80 ns later, read 32, so wakeup_ns was 249.5 ns
against 200 ns. At tt_1v80_25 and ff_1v98_85 the first conversion read 32 (157.5 and 153.5 ns).
The bias bench timed only bias_ref's own currents, the agree bench starts its first conversion
175 ns after PD release, and the comparator bench never starts from power-down, so none of them
showed it.

## 2 Cause

The comparators' tail bias pb. In power-down XM5 holds pb at vdda. After release a single leg of a
quarter of ib (1.31 uA at ss_1v62_m40) pulled pb down, against XC1 (8 by 8 um) and the gate of the
20 um tail, and at ss_1v62_m40 pb has to fall 1.16 V to its level of 0.46 V. A deck of bias_ref and
the two comparators, PD released at 5 ns, run outside the project (not committed), gave the tail
current 2 ns after READY as 4 % of its settled value at ss_1v62_m40, 68 % at ss transistors with
1.98 V and -40 C, and 90 % at typical transistors with 1.62 V and -40 C. The bias bench with the
two comparators added (below) gave the tails within 2 % of their current 190.9 ns after release at
ss_1v62_m40 with the one-leg comparator, while READY comes about 121.5 ns after release.

## 3 Fix

pb is now fed by three copies of the quarter-ib leg, each with its own copy of the PMOS diode. The
diode runs at the same current density as before, so the tail current is unchanged at every
corner: the deck of section 2 gave the same settled tails with one, two, three and four legs at
every crossing below (21.22 uA at tt_1v80_25, 8.94 uA at ss_1v62_m40, 40.52 to 40.54 uA at
ff_1v98_85). pb now falls three times as fast. The cost is about 4.5 uA more per comparator at
tt_1v80_25.

The bias bench now holds the two comparators on its reference's outputs, and its figure tail_pd_ns
(row comparator_wake, at most 100 ns) times both tails from PD release to within 2 % of their
current. The wakeup bench starts its first conversion 2 ns after READY and reads the first code
(row wakeup_first_code) and its STOP-to-DONE time (row wakeup_first_conversion).

Attempts, all run with `signoff sim` of the bias bench at ss_1v62_m40 unless said otherwise:

1. One full-ib leg with a 4 um diode. Rejected before any bench: an operating point gave tails of
   39.5 uA instead of 21.2 at tt_1v80_25, 23.6 instead of 8.9 at ss_1v62_m40 and 60.6 instead of
   40.5 at ff_1v98_85. The full-ib leg carries 4.3, 4.9 and 3.9 times the current of the narrow
   0.5 um leg at the three corners, so no diode width restores all three.
2. Two legs: 92.0 ns, but over six mismatch samples (`--samples 6`) 83.5 to 111.9 ns, over the
   100 ns of the row.
3. Three legs, kept: 79.8 ns; over six mismatch samples 69.8 to 92.7 ns at ss_1v62_m40 and 59.2 to
   75.2 ns at tt_1v80_25. In the slowest sample bias_ref itself settles at 81.5 ns. Four legs gave
   91.5 ns for that sample, so more legs would buy little.

With three legs the bias bench gave tail_pd_ns at the twelve crossings of 1.62 and 1.98 V with
-40 and 85 C and tt, ss and ff transistors (each transistor corner with its own passives,
`--at vdd --at temp`) between 37.8 ns (ff, 1.62 V, 85 C) and 79.8 ns (ss, 1.62 V, -40 C).

The whole circuit was run at the same twelve crossings with the smoke bench of tdc/whole.py (RTL
sequencer, PD released at 5 ns, two conversions of 162.5 ps, the first START at 128.5 ns and the
second 60 ns later), with the trim codes of the nearest locked corner (tt 8 and 9, ss 8 and 3, ff 6
and 15) rather than codes searched at each crossing. At every crossing the first code equalled the
second, and the first conversion's STOP-to-DONE time was 29.8 to 45.8 ns. The codes were 32, 28, 36
and 29 with tt transistors at 1.62 V and -40 C, 1.62 V and 85 C, 1.98 V and -40 C and 1.98 V and
85 C, 32, 28, 35 and 30 with ss and 37, 33, 41 and 32 with ff; they lie away from 32 where the trim
codes were not found at that crossing.

`signoff sim` of the wakeup bench, with its own trim searches, gave at tt_1v80_25, ss_1v62_m40 and
ff_1v98_85: READY to START 1.99, 2.01 and 2.00 ns; first code 32, 31 and 32 (settled code 32 at
each); first conversion 33.84, 45.84 and 29.84 ns from STOP to DONE; wakeup_ns 157.5, 169.51 and
153.5 ns.

The comparator bench with six mismatch samples at ss_1v62_m40 ran all six samples with three legs.
With one leg, and with two, two of its six samples gave no figure, because the output did not rise
within the measured window; the samples differ with the device list, and that case was not
analysed further.

A whole-core run outside the project (not committed) at the twelve crossings with two legs and no
conversion before 400 ns showed every bias node within 20 mV of its later level 2 ns after READY,
except the time amplifier's switch-gate levels vbnm and vbnr, still falling from their start-kick
overshoot: 46 to 98 mV high with ss transistors at 85 C or at 1.98 V, and 24 mV with tt
transistors at 1.98 V and 85 C. The smoke runs above give the first code at those crossings.

## 4 In the CI run of 504d3c5

`.ci/run` on a clean clone of 504d3c5 gave comparator_wake 66.2, 79.8 and 54.7 ns at tt_1v80_25,
ss_1v62_m40 and ff_1v98_85, fold_linearity 0.32, 0.167 and 0.491 ps, second_edge 0 at every
corner, conversion_time 43.49 ns at ss_1v62_m40 and active power 1.630 mW (1.614 before). The
wakeup bench gave the same figures as `signoff sim` at tt_1v80_25 and ss_1v62_m40 (first code 32
and 31, first conversion 33.84 and 45.84 ns, wakeup_ns 157.5 and 169.51 ns) and none at
ff_1v98_85, where it passed its 40-minute time-out on a machine that ran about 2.4 times slower
than in the run of a1c94be. transfer_corners at ss_1v62_m40 moved from 0.981 to 1.093 LSB with the same trim codes (gain
8, reference 3): 232.5 ps now reads 44 and most codes from 132.5 ps up lie 1 to 2 LSB low, as
absolute_error already showed there. Why the stiffer tail bias moved the fit was not analysed; the
row is listed in signoff/pending.

## 5 In the CI run of 42a20f0

The whole-circuit runs now use KLU and a 40 ps maximum step (doc/notes/simulator-settings.md,
section 5), with the circuit unchanged. `.ci/run` on a clean clone of 42a20f0 gave first code 32 at
tt_1v80_25, ss_1v62_m40 and ff_1v98_85, first conversion 33.84, 45.85 and 29.83 ns and wakeup_ns
157.5, 169.51 and 153.49 ns. At ss_1v62_m40 the agree bench read the same codes as in the run of
504d3c5 except 232.5 ps, now 45 against 44, which brought transfer_corners there to 0.632 LSB and
absolute_error to 1 LSB, so both rows are met and left signoff/pending. The codes from 132.5 ps up
still lie up to 1 LSB below floor(T / 5 ps) at ss, and the row is met by a margin that a simulator
setting alone moved by one code.
