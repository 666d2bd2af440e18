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
