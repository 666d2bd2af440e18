# CPU time of the whole-circuit runs

The CPU time of each ngspice run of the whole-circuit benches is written to cpu.txt in the run
folder of its bench. The figures below come from one whole run of `signoff run signoff/tdc.toml` on
a clean clone with 8 cores (schematic, reltol 1e-4, 20 ps maximum step). The trim searches that each
bench runs first are not included.

| Bench | Corner | Runs | Simulated time per run | CPU time per run |
|-------|--------|------|------------------------|------------------|
| transfer | tt_1v80_25 | 4 of 8 intervals | 720 ns | 1139 to 1165 s |
| agree | tt_1v80_25 | 8, 8 and 2 intervals | 720, 720 and 300 ns | 1154, 1170 and 397 s |
| agree | ff_1v98_85 | 8, 8 and 2 intervals | 720, 720 and 300 ns | 1169, 1146 and 398 s |
| wakeup (kit-cell sequencer) | tt_1v80_25, ff_1v98_85 | 1 | 330 ns | over 3200 s, stopped |

The benches at
ss_1v62_m40 stopped in their trim search and ran no whole-circuit simulation. The power, power_down
and throughput runs stopped before writing their record.
