# CPU time of the benches

The figures below come from one run of `.ci/run` on a clean clone of commit a07e813 with 8 cores
and an empty HOME (schematic, reltol 1e-4, one ngspice thread per run). The command benches write
the CPU time of every ngspice run to cpu.txt in their run folder, and the job prints the CPU time of
itself and its children at the end. Every whole-circuit and time_amp bench starts with its own gain
and reference trim searches, which are given apart: the gain search is one ngspice run that bisects
over the trim codes, and the reference search is one run per probed code.

## 1 Command benches

The table gives each command bench at each of its corners, in seconds of CPU.

| Bench | Corner | Trim search runs | Trim search | Bench runs | Bench | Total |
|-------|--------|------------------|-------------|------------|-------|-------|
| transfer | tt_1v80_25 | 5 | 259 | 2 | 3419 | 3678 |
| agree | tt_1v80_25 | 5 | 247 | 2 | 2454 | 2701 |
| agree | ss_1v62_m40 | 5 | 205 | 2 | 2171 | 2376 |
| agree | ff_1v98_85 | 6 | 242 | 2 | 2885 | 3128 |
| throughput | tt_1v80_25 | 5 | 242 | 1 | 468 | 710 |
| throughput | ss_1v62_m40 | 5 | 248 | 1 | 424 | 673 |
| throughput | ff_1v98_85 | 6 | 272 | 1 | 468 | 740 |
| wakeup | tt_1v80_25 | 5 | 246 | 1 | 398 | 644 |
| wakeup | ss_1v62_m40 | 5 | 239 | 1 | 294 | 533 |
| wakeup | ff_1v98_85 | 6 | 282 | 1 | 422 | 704 |
| power | tt_1v80_25 | 5 | 239 | 1 | 370 | 608 |
| power_down | ff_1v98_85 | 0 | 0 | 1 | 283 | 283 |
| time_amp | tt_1v80_25 | 1 | 108 | 1 | 186 | 295 |
| time_amp | ss_1v62_m40 | 1 | 103 | 1 | 170 | 273 |
| time_amp | ff_1v98_85 | 1 | 101 | 1 | 187 | 289 |

The command benches took 17634 s (294 min) in all: 14056 s in the 16 whole-circuit runs, which
hold 122 conversions and 16 wake-ups of 130 to 175 ns, 3034 s in the trim searches and 544 s in the
three final time_amp runs. A conversion cost about 100 s of CPU in this job (transfer_0: 1696 s for
sixteen conversions 50 ns apart after the 175 ns from PD release to the first START). The same deck
alone on the machine took about 67 s per conversion and 65 s for the wake-up (two conversions,
outside CI, doc/notes/simulator-settings.md). Part of the difference is the sharing of the machine:
up to eleven ngspice runs were active on eight cores while transfer and agree overlapped the
shorter benches, and eight copies of one run at once each took 1.08 to 1.2 times its CPU time alone.

## 2 Whole job

The job took 55.5 min on 8 cores and 321 min of CPU (318.7 min user, 2.3 min system). The 27 min
not listed above went to the three time_amp runs of the planted fault charge_source_width, the deck
benches (the arbiter's 30 mismatch samples at tt_1v80_25 and the bias bench at three corners), the
logic testbench, the sequencer's flow, the unit tests and Python. The fault and deck runs print no
CPU time of their own, so their share is not split further. Both totals are over their budgets of
45 min and 150 CPU min, which signoff/pending lists.

The CI run of 87311eb, with six whole-circuit runs at once in each bench, four runs for agree and
six for transfer, and a separate ngspice run per probed gain code, took 55.8 min and 351 CPU min.
