# CPU time of the benches

The figures below come from one run of `.ci/run` on a clean clone of commit 7b5e0ab with 8 cores
and an empty HOME (schematic, reltol 1e-4, one ngspice thread per run). The command benches write
the CPU time of every ngspice run to cpu.txt in their run folder, and the job prints the CPU time of
itself and its children at the end. Every whole-circuit and time_amp bench starts with its own gain
and reference trim searches, which are given apart: the gain search is one ngspice run that bisects
over the trim codes, and the reference search is one run per probed code.

## 1 Command benches

The table gives each command bench at each of its corners, in seconds of CPU.

| Bench | Corner | Trim search runs | Trim search | Bench runs | Bench | Total |
|-------|--------|------------------|-------------|------------|-------|-------|
| transfer | tt_1v80_25 | 5 | 283 | 3 | 3071 | 3354 |
| agree | tt_1v80_25 | 5 | 238 | 2 | 2683 | 2922 |
| agree | ss_1v62_m40 | 5 | 270 | 2 | 2383 | 2653 |
| agree | ff_1v98_85 | 6 | 273 | 2 | 2826 | 3099 |
| throughput | tt_1v80_25 | 5 | 274 | 1 | 360 | 634 |
| throughput | ss_1v62_m40 | 5 | 273 | 1 | 342 | 616 |
| throughput | ff_1v98_85 | 6 | 301 | 1 | 355 | 656 |
| wakeup | tt_1v80_25 | 5 | 269 | 1 | 461 | 730 |
| wakeup | ss_1v62_m40 | 5 | 268 | 1 | 358 | 626 |
| wakeup | ff_1v98_85 | 6 | 321 | 1 | 502 | 823 |
| power | tt_1v80_25 | 5 | 286 | 1 | 457 | 743 |
| power_down | ff_1v98_85 | 0 | 0 | 1 | 330 | 330 |
| time_amp | tt_1v80_25 | 1 | 136 | 1 | 167 | 303 |
| time_amp | ss_1v62_m40 | 1 | 141 | 1 | 183 | 324 |
| time_amp | ff_1v98_85 | 1 | 134 | 1 | 174 | 308 |

The command benches took 18120 s (302 min) in all: 14127 s in the 17 whole-circuit runs, which
hold 122 conversions and 17 wake-ups of 130 to 175 ns, 3468 s in the trim searches and 525 s in the
three final time_amp runs. A conversion cost about 90 s of CPU in this job (transfer_2: 955 s for
ten conversions 50 ns apart after the 175 ns from PD release to the first START). The same deck
alone on the machine took about 67 s per conversion and 65 s for the wake-up (two conversions,
outside CI, doc/notes/simulator-settings.md). Part of the difference is the sharing of the machine:
up to twelve ngspice runs were active on eight cores while transfer and agree overlapped the
shorter benches, and eight copies of one run at once each took 1.08 to 1.2 times its CPU time alone.

## 2 Whole job

The job took 47 min on 8 cores (46.8 min of it in signoff) and 326 min of CPU (323.8 min user,
2.3 min system). The 24 min
not listed above went to the three time_amp runs of the planted fault charge_source_width, the deck
benches (the arbiter's 30 mismatch samples at tt_1v80_25 and the bias bench at three corners), the
logic testbench, the sequencer's flow, the unit tests and Python. The fault and deck runs print no
CPU time of their own, so their share is not split further. Both totals are over their budgets of
45 min and 150 CPU min, which signoff/pending lists.

The CI run of 87311eb, with six whole-circuit runs at once in each bench, four runs for agree and
six for transfer, and a separate ngspice run per probed gain code, took 55.8 min and 351 CPU min.
The CI run of a07e813, with two runs each for transfer and agree, took 55.5 min and 321 CPU min:
transfer, which signoff started 11 min into the job, was the last bench to finish.

A confirming run of `.ci/run` on a clean clone of commit 03be8d3, which differs in a parser
helper, one line of the gain search deck, the pending list and documents, gave the same figures
and ended SIGNOFF OPEN after 45.7 min on 8 cores and 303.8 min of CPU (301.7 user, 2.2 system).
