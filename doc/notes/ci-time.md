# CI over its time and CPU budget

## 1 Failure

CI must finish within 45 min on 8 cores and under 150 min of CPU in all, since a later machine may
have only 2 cores. The whole-circuit benches put it far over both. Each attempt below is one run
of `.ci/run` on a clean clone with 8 cores and an empty HOME.

| Attempt | Commit | Change | Wall time | CPU time |
|---------|--------|--------|-----------|----------|
| before | 87311eb | six whole-circuit runs at once in each bench | 55.8 min | 351 min |
| 1 | 7749ffb | the same benches, pending list and documents only | 49.5 min | 351.8 min |
| 2 | none | simulator settings, measured on one short run (doc/notes/simulator-settings.md) | | |
| 3 | a07e813 | two runs at once, two runs each for transfer and agree, gain search as one run | 55.5 min | 321 min |
| after 3 | 7b5e0ab | transfer in three runs, three at once | 47 min | 326 min |
| after 3 | 03be8d3 | the same benches, confirming run | 45.7 min | 303.8 min |
| after 3 | 3fad937 | self-timed loop, 60 ns between conversions, cold bench added | 73.9 min | 496.5 min |
| after 3 | a1c94be | 90 ns after each out-of-range input, 80 ns in wakeup, reference row added | 67.0 min | 457.8 min |
| after 3 | f50242f | the same benches, documents only | 75.4 min | 491.0 min |
| after 3 | 504d3c5 | comparators in the bias bench; the machine about 2.4 times slower that day (gain search 320 s against 127 s) | 131.5 min | 885.2 min |
| after 3 | 42a20f0 | one trim search per corner, KLU and a 40 ps maximum step in the whole-circuit runs; gain search 287 to 296 s | 82.7 min | 553.1 min |
| after 3 | 34b51c7 | the same benches, pending rows of absolute_error and transfer_corners removed; gain search 442 to 457 s | 89.3 min | 617.2 min |

## 2 Cause

The rows need 122 whole-circuit conversions: 32 in transfer, 23 in agree at each of three corners
(16 code centres, three out-of-range and four second-edge cases), and 21 in throughput, wakeup,
power and power_down. Each conversion is about 24 ns of switching in which ngspice takes a point
every 5 ps or so, on a circuit of 4909 equations: 67 s of CPU alone on the machine, about 100 s in
the CI run of attempt 3. Those runs took 234 of its 321 CPU min. The trim searches, which every
whole-circuit bench repeats at its corner because benches share no results, took 51 min.

Attempt 2 found no simulator setting that keeps C - R within 0.2 ps of the present one: KLU saved
17 to 28 % of the CPU but moved a cycle by up to 0.47 ps; a 40 ps maximum step saved 15 % and moved
one by 0.41 ps. trtol and itl4 had no effect at all on the whole-circuit runs, because ngspice sets
trtol to 1 in any circuit with XSPICE devices (doc/notes/simulator-settings.md, section 5).

Attempt 3 found that signoff hands each command bench one core while each bench had run up to six
ngspice at once, so twenty processes shared eight cores and agree's runs took 2.2 times their CPU
time in wall time. With at most two at once the CPU fell by 9 %, but transfer started 11 min into
the job behind agree and the other benches, and its two 16-conversion runs made it the last bench
to finish, so the wall time did not fall.

## 3 Fix

Not found yet for the budgets, and ci_time stays in signoff/pending. Two changes in the run of
42a20f0 brought the job from 131.5 to 82.7 min on a machine of about the same speed (gain search
287 to 296 s against 316 to 319 s). The first whole-circuit bench to reach a corner now searches
the trims, and the other benches at that corner wait on its lock and take its record; that left
four searches in place of twelve, 55 CPU min against 150. The whole-circuit runs use KLU and a
40 ps maximum step (doc/notes/simulator-settings.md, section 5), and took 428 CPU min against 673.
The first version of the shared search hashed each bench's netlist whole, and signoff heads every
netlist with a comment naming its bench, so no two benches shared a search until comment lines
were left out of the hash. What is left is the cost of each conversion, about 2.4 s of CPU per
simulated ns in CI, and the number of conversions the rows ask for, with agree alone at 250 CPU
min. The planted fault charge_source_width runs the time_amp bench again after the spec check,
15.8 min of wall time in the run of 42a20f0. The run of 34b51c7, an hour later on a machine that
ran the gain search in 442 to 457 s, took 89.3 min.
