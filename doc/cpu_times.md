# CPU time of the benches

The figures below come from one run of `.ci/run` on a clean clone of commit a1c94be with 8 cores
and an empty HOME (schematic, reltol 1e-4, one ngspice thread per run). The command benches write
the CPU time of every ngspice run to cpu.txt in their run folder, and the job prints the CPU time of
itself and its children at the end. Every whole-circuit and time_amp bench starts with its own gain
and reference trim searches, which are given apart: the gain search is one ngspice run that bisects
over the trim codes, and the reference search is one run per probed code.

## 1 Command benches

The table gives each command bench at each of its corners, in seconds of CPU.

| Bench | Corner | Trim search runs | Trim search | Bench runs | Bench | Total |
|-------|--------|------------------|-------------|------------|-------|-------|
| transfer | tt_1v80_25 | 5 | 292 | 3 | 4673 | 4965 |
| agree | tt_1v80_25 | 5 | 238 | 2 | 3724 | 3962 |
| agree | ss_1v62_m40 | 5 | 246 | 2 | 3809 | 4055 |
| agree | ff_1v98_85 | 6 | 302 | 2 | 3673 | 3975 |
| cold | tt at 1.62 V, -40 C | 5 | 418 | 1 | 696 | 1114 |
| throughput | tt_1v80_25 | 5 | 341 | 1 | 668 | 1009 |
| throughput | ss_1v62_m40 | 5 | 393 | 1 | 550 | 942 |
| throughput | ff_1v98_85 | 6 | 461 | 1 | 603 | 1063 |
| wakeup | tt_1v80_25 | 5 | 318 | 1 | 391 | 708 |
| wakeup | ss_1v62_m40 | 5 | 299 | 1 | 406 | 704 |
| wakeup | ff_1v98_85 | 6 | 406 | 1 | 375 | 782 |
| power | tt_1v80_25 | 5 | 339 | 1 | 453 | 792 |
| power_down | ff_1v98_85 | 0 | 0 | 1 | 374 | 374 |
| time_amp | tt_1v80_25 | 1 | 133 | 1 | 205 | 338 |
| time_amp | ss_1v62_m40 | 1 | 127 | 1 | 214 | 342 |
| time_amp | ff_1v98_85 | 1 | 138 | 1 | 230 | 368 |

The command benches took 25494 s (425 min) in all: 20394 s in the 18 whole-circuit runs, 4053 s in
their trim searches, and 1047 s in the three time_amp benches. Up to about twenty ngspice runs were
active on eight cores while agree, transfer and the shorter benches overlapped, and that sharing
raised each run's CPU time. In the CI run of 3fad937 the gain search, the same deck in every bench,
took 127 to 133 s in the time_amp and agree benches, which ran it first, and 199 to 247 s in the
wakeup benches, which ran it beside them. Outside CI, a whole-circuit deck of two conversions took
379 s of CPU alone on the machine.

## 2 Against the budget

Architecture section 7 budgets the CPU time of one CI run per bench. The job's own figures are
compared below, in minutes; the deck benches, the planted faults, the logic, the flow and the build
print no CPU time of their own, so they are given together as the rest of the job.

| Bench | Budget | This run |
|-------|--------|----------|
| transfer | 24 | 82.8 |
| agree | 54 | 199.9 |
| throughput | 12 | 50.2 |
| wakeup | 9 | 36.6 |
| power, power_down | 4 | 19.4 |
| time_amp | 15 | 17.5 |
| cold | none | 18.6 |
| mismatch deck | 10 | not built |
| arbiter, bias and block decks, planted faults, logic, flow, build and tests | 21 | 32.9 |
| Total | 149 | 457.8 |

## 3 Whole job

The job took 67.0 min on 8 cores (66.8 min of it in signoff) and 457.8 min of CPU (455.0 min user,
2.8 min system), against budgets of 45 min and 150 CPU min, which signoff/pending lists. The run of
3fad937 before it, with the agree bench's out-of-range inputs 60 ns apart and no reference row,
took 73.9 min and 496.5 CPU min.

## 4 Run of 504d3c5

The later run of `.ci/run` on a clean clone of 504d3c5 (8 cores, empty HOME) took 131.5 min and
885.2 CPU min, on a day when the machine ran the time_amp gain search in 320 s of CPU with the
previous comparator and 337 s with the new one, side by side, against 127 to 133 s in the run of
a1c94be. The CPU seconds of each command bench from its cpu.txt files, in minutes against the
budget of section 2:

| Bench | Budget | This run |
|-------|--------|----------|
| transfer | 24 | 161.1 |
| agree | 54 | 393.7 |
| throughput | 12 | 87.2 |
| wakeup | 9 | 66.9, ff_1v98_85 stopped by its time-out before its conversion run |
| power, power_down | 4 | 42.2 |
| time_amp | 15 | 39.7 |
| cold | none | 33.0 |
| Total of the command benches | | 823.7 |

## 5 Run of 42a20f0

In the run of `.ci/run` on a clean clone of 42a20f0 (8 cores, empty HOME) the whole-circuit runs
use KLU and a 40 ps maximum step, and the first whole-circuit bench to reach a corner searches the
trims while the others at that corner wait for its record. The job took 82.7 min and 553.1 CPU min,
of which the spec check took 66.7 min and the planted faults 15.8 min after it. The table gives each
command bench at each corner from its cpu.txt, in seconds of CPU.

| Bench | Corner | Trim search runs | Trim search | Bench runs | Bench | Total |
|-------|--------|------------------|-------------|------------|-------|-------|
| transfer | tt_1v80_25 | 0 | 0 | 3 | 6101 | 6101 |
| agree | tt_1v80_25 | 5 | 539 | 2 | 4306 | 4845 |
| agree | ss_1v62_m40 | 5 | 525 | 2 | 4682 | 5207 |
| agree | ff_1v98_85 | 6 | 723 | 2 | 4209 | 4932 |
| cold | tt at 1.62 V, -40 C | 5 | 645 | 1 | 1044 | 1689 |
| throughput | tt_1v80_25 | 0 | 0 | 1 | 598 | 598 |
| throughput | ss_1v62_m40 | 0 | 0 | 1 | 498 | 498 |
| throughput | ff_1v98_85 | 0 | 0 | 1 | 609 | 609 |
| wakeup | tt_1v80_25 | 0 | 0 | 1 | 451 | 451 |
| wakeup | ss_1v62_m40 | 0 | 0 | 1 | 475 | 475 |
| wakeup | ff_1v98_85 | 0 | 0 | 1 | 383 | 383 |
| power | tt_1v80_25 | 0 | 0 | 1 | 442 | 442 |
| power_down | ff_1v98_85 | 0 | 0 | 1 | 310 | 310 |
| time_amp | tt_1v80_25 | 1 | 291 | 1 | 518 | 809 |
| time_amp | ss_1v62_m40 | 1 | 287 | 1 | 514 | 801 |
| time_amp | ff_1v98_85 | 1 | 296 | 1 | 522 | 817 |

Against the budget of section 2, in minutes:

| Bench | Budget | This run |
|-------|--------|----------|
| transfer | 24 | 101.7 |
| agree | 54 | 249.7 |
| throughput | 12 | 28.4 |
| wakeup | 9 | 21.8 |
| power, power_down | 4 | 12.6 |
| time_amp | 15 | 40.5 |
| cold | none | 28.1 |
| Total of the command benches | | 482.8 |
