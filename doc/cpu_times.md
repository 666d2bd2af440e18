# CPU time of the benches

The figures below come from one run of `.ci/run` on a clean clone of commit 87311eb with 8 cores
and an empty HOME (schematic, reltol 1e-4, one ngspice thread per run). The command benches write
the CPU time of every ngspice run to cpu.txt in their run folder, and the job prints the CPU time of
itself and its children at the end. Every whole-circuit and time_amp bench starts with its own gain
and reference trim searches, which are given apart.

## 1 Command benches

The table gives each command bench at each of its corners, in seconds of CPU.

| Bench | Corner | Trim search runs | Trim search | Bench runs | Bench | Total |
|-------|--------|------------------|-------------|------------|-------|-------|
| transfer | tt_1v80_25 | 8 | 301 | 6 | 3142 | 3443 |
| agree | tt_1v80_25 | 8 | 259 | 4 | 3048 | 3307 |
| agree | ss_1v62_m40 | 8 | 249 | 4 | 2855 | 3104 |
| agree | ff_1v98_85 | 9 | 289 | 4 | 3246 | 3536 |
| throughput | tt_1v80_25 | 8 | 224 | 1 | 343 | 568 |
| throughput | ss_1v62_m40 | 8 | 206 | 1 | 342 | 548 |
| throughput | ff_1v98_85 | 9 | 233 | 1 | 378 | 611 |
| wakeup | tt_1v80_25 | 8 | 345 | 1 | 410 | 755 |
| wakeup | ss_1v62_m40 | 8 | 340 | 1 | 306 | 646 |
| wakeup | ff_1v98_85 | 9 | 378 | 1 | 432 | 810 |
| power | tt_1v80_25 | 8 | 334 | 1 | 388 | 722 |
| power_down | ff_1v98_85 | 0 | 0 | 1 | 349 | 349 |
| time_amp | tt_1v80_25 | 4 | 149 | 1 | 201 | 350 |
| time_amp | ss_1v62_m40 | 4 | 145 | 1 | 184 | 329 |
| time_amp | ff_1v98_85 | 4 | 139 | 1 | 198 | 338 |
| time_amp, fault charge_source_width | tt, ss, ff | 12 | | 3 | | 878 |

The command benches took 20294 s (338 min) in all. A whole-circuit run costs about 1.2 s of CPU
per simulated ns (transfer_0: 577 s for 475 ns, six conversions 50 ns apart after the 175 ns from
PD release to the first START), so the wake-up before the first conversion is more than a third of
each run.

## 2 Whole job

The job took 55.8 min on 8 cores and 351 min of CPU (348.2 min user, 2.8 min system). The 13 min
not listed above went to the deck benches (the arbiter's 30 mismatch samples at tt_1v80_25 and the
bias bench at three corners), the logic testbench, the sequencer's flow, the unit tests and
Python. The deck benches print no CPU time of their own, so their share is not split further.
Both totals are over their budgets of 45 min and 150 CPU min, which signoff/pending lists.

A second run of `.ci/run` on a clean clone of commit 7749ffb, which differs only in the pending
list, the documents and six whole-circuit runs at once, gave the same figures and ended SIGNOFF
OPEN after 49.5 min on 8 cores and 351.8 min of CPU.
