# Simulator settings and their accuracy

## 1 Failure

A whole-circuit run at reltol 1e-3, tried for speed, gave first-cycle C - R 7 to 8 ps away from the
same run at reltol 1e-4, which is more than an LSB once the loop doubles it.

## 2 Cause

The charge and discharge ramps are slow, and at reltol 1e-3 the time step grows across them until
the crossing times of the comparators carry picoseconds of truncation error.

## 3 Settings measured

The time_amp bench at tt_1v80_25 and trim code 4 was run with one residue list at several maximum
time steps, reltol 1e-4 (ngspice, outside CI). Against 3 ps, C - R per cycle moved by up to 0.1 ps
at 5 ps, 0.4 ps at 10 ps and 1.6 ps at 20 ps; trtol=1 at 20 ps moved it by 0.7 ps. At 2 ps the run
stopped with "timestep too small" at the kick node. The time_amp bench and the trim searches keep
a 5 ps maximum step.

One short whole-circuit run at tt (137.5 and 277.5 ps, trim codes 8 and 8, 20 ps maximum step,
reltol 1e-4) was repeated with one setting changed at a time. The codes (26 and 55) were the same
in every run. C - R per cycle and the CPU time were as follows.

| Setting | Largest move of C - R | CPU time |
|---------|-----------------------|----------|
| present (reltol 1e-4) | | 221 s |
| KLU | 0.9 ps | 181 s |
| abstol 1e-10, vntol 1e-5 | 2.1 ps | 216 s |
| KLU, abstol 1e-10, vntol 1e-5 | 0.8 ps | 166 s |

None moved C - R by less than 0.2 ps, so none is adopted. The whole-circuit runs keep reltol 1e-4
and a 20 ps maximum step; the 20 ps step itself differs from a converged run by up to 1.6 ps in
the time_amp bench, which is listed in signoff/pending with the CI time.

## 4 Settings measured again, with moves counted per cycle

C - R in a conversion carries the move of the cycle before it, doubled and with the sign of the
fold, so a move of 0.1 ps in the first cycle shows as 3 ps in the sixth. The runs below compare each
cycle's move with the part not carried from the cycle before, the smaller of |d(k) - 2 d(k-1)| and
|d(k) + 2 d(k-1)|, and the first cycle of each conversion directly. C - R is the time from the
replica comparator's output crossing vdd/2 to the main comparator's, from the saved waveforms.

The run is the short whole-circuit run of section 3 (137.5 and 277.5 ps, trim codes 8 and 8, tt,
20 ps maximum step, reltol 1e-4, 275 ns), outside CI, one ngspice thread each, up to six at once.
The first set ran without the .spiceinit that signoff writes for its runs (ngbehavior=hsa and
others), the second with it. Where the run recorded its codes (marked), they were 28 and 57. The
CPU times are of runs that shared the machine with up to five others, so compare them within a
batch: the present setting took 208 s alone and 231 s beside five others.

| Setting (against the present one) | .spiceinit | Largest first-cycle move | Largest move of a later cycle | CPU time |
|-----------------------------------|------------|--------------------------|-------------------------------|----------|
| present | no | | | 208 s alone, 231 s in a batch |
| START and STOP both 0.5 ps later (no setting; how far the present one repeats) | no | 0.18 ps | 0.24 ps | 206 s |
| START and STOP both 0.5 ps earlier (codes) | no | 0.54 ps | 0.21 ps | 211 s |
| KLU | no | 0.22 ps | 0.17 ps | 173 s |
| maximum step 40 ps | no | 0.12 ps | 0.41 ps | 177 s |
| maximum step 5 ps | no | 1.01 ps | 0.74 ps, and 20.9 ps in the last cycle | 381 s |
| reltol 2e-4 | no | 2.24 ps | 1.05 ps | 165 s |
| method=gear (codes) | no | 0.53 ps | 0.52 ps | 262 s |
| method=gear and KLU (codes) | no | 0.34 ps | 0.53 ps | 223 s |
| KLU, maximum step 30 ps (codes) | no | 0.20 ps | 0.36 ps | 182 s |
| present (codes) | yes | | | 322 s (four runs at once) |
| START and STOP both 0.5 ps later (codes) | yes | 0.49 ps | 0.21 ps | 298 s |
| KLU (codes) | yes | 0.01 ps | 0.47 ps | 232 s |

trtol (1, 10 and 100) and itl4 = 30 left the whole-circuit run's counts unchanged: 77704
iterations, 21982 accepted and 4051 rejected points in each (and for trtol 10, C - R equal to
0.01 ps in every cycle). trtol does act in the
reference bench and the time_amp bench, which hold no XSPICE models, and in a whole-circuit run
with the kit-cell sequencer in place of d_cosim (11441 accepted points at trtol 100 against 12594
at 7, over 215 ns). In the d_cosim runs the time step inside a conversion stays near 5 ps and about
one point in six is rejected, which points to the event-driven models rather than the truncation
error. Over the first 215 ns of the same run with signoff's .spiceinit (15607 accepted and 2282
rejected points), neither a 300 ps rise and fall time of the output bridges (15630 and 2223) nor a
100 ps delay of the input bridges (15631 and 2275) changed that, so the bridges' own breakpoints
are not the cause; the mechanism was not traced further.

No setting moved C - R by less than 0.2 ps, so none is adopted. Moving both edges
together by 0.5 ps, which leaves the interval alone, already moves a first cycle by up to 0.5 ps
under the present settings, whether through the clock's coupling or the time steps; the 0.2 ps bar
lies below that. The gaps between conversions were not
varied: a gap moves START against the clock phase, which the 0.5 ps shift already shows to move C - R.

## 5 trtol in the whole-circuit runs, and the settings adopted

The trtol runs of section 4 changed nothing because ngspice sets trtol to 1 for the whole circuit
whenever it holds XSPICE devices, as the d_cosim sequencer and its bridges are; its log says
"Reducing trtol to 1 for xspice 'A' devices". The control variable xtrtol overrides that value.
The block benches and the trim searches hold no XSPICE device and run at ngspice's default of 7.
Over the first 40 ns of a whole-circuit run at tt (PD released, no conversion), trtol 7 took 2298
accepted and 109 rejected points against 2676 and 297 at trtol 1.

The whole-circuit runs below are at tt_1v80_25 with trim codes 8 and 9, the first START at 175 ns
and 60 ns between conversions, outside CI, without signoff's .spiceinit, one ngspice thread each.
CPU times compare only within a group of runs made at once.

| Setting | Runs at once | 42.5 ps | 162.5 ps | 212.5 ps | 282.5 ps | CPU time |
|---------|--------------|---------|----------|----------|----------|----------|
| previous (sparse solver, trtol 1, 20 ps) | 2 | 8 | 32 | | 57 | 728.3 s |
| KLU | 2 | 8 | 32 | | 57 | 638.9 s |
| trtol 7 | 2 | 8 | 32 | | 55 | 429.1 s |
| KLU, trtol 7 | 2 | 8 | 32 | | 56 | 372.0 s |
| previous, 40 ps maximum step | 4 | 8 | 32 | | 57 | 623.4 s |
| KLU, 40 ps | 4 | 8 | 32 | | 57 | 529.8 s |
| KLU, 60 ps | 4 | 8 | 32 | | 57 | 509.8 s |
| KLU, trtol 2 | 4 | 8 | 32 | | 57 | 537.8 s |
| KLU | 4 | 8 | 32 | 42 | 57 | 745.6 s |
| KLU, trtol 2, 40 ps | 4 | 8 | 32 | 43 | 56 | 583.5 s |
| KLU, trtol 3 | 4 | 8 | 32 | 43 | 56 | 625.0 s |
| KLU, trtol 7 | 4 | 8 | 32 | 42 | 56 | 520.8 s |

The codes of 212.5 and 282.5 ps move by one between settings, because both intervals lie on a code
edge at tt (floor(T / 5 ps) is 42 and 56). No C - R per cycle was taken from these runs.

KLU with trtol 7 was run in CI first (5ffefb7). Its wakeup bench at ss_1v62_m40 read 30 for 162.5 ps
in the first conversion after READY, against 31 before, and no valid code in the second, so that run
was stopped. The same first conversion alone (trims 8 and 3, START at 128.5 ns, with signoff's
.spiceinit, three runs at once) gave the following.

| Setting | Code | CPU time |
|---------|------|----------|
| previous (sparse solver, trtol 1, 20 ps) | 31 | 411.5 s |
| KLU | 31 | 286.0 s |
| KLU, 40 ps | 32 | 243.0 s |

The whole-circuit runs now use KLU and a 40 ps maximum step, and keep the trtol of 1 that XSPICE
sets. Inside a conversion that trtol, not the maximum step, holds the time step near 5 ps. Section 4
measured the 40 ps step to move C - R by up to 0.12 ps in a first cycle and 0.41 ps in a later one,
where moving both edges by 0.5 ps moved them by up to 0.54 and 0.24 ps.
