# gasket-tof

gasket-tof is a 6-bit cyclic time-to-digital converter hard macro for SKY130. It resolves the
interval from a rising edge on START to a rising edge on STOP over 0 to 320 ps in 5 ps steps, as
the fine interpolator behind the coarse counter of a LiDAR time-of-flight receiver. It runs from
1.62 to 1.98 V over -40 to 85 C and sleeps between laser shots.

The conversion is a binary search on time. The leading edge is delayed by the reference Tref
(160 ps), an SR-latch arbiter decides which edge now leads, and a dual-slope time amplifier doubles
the residue on a MIM capacitor and plays it back as a new pair of edges. The pair re-enters the same
delay cell, arbiter and amplifier, one bit per 4 ns cycle.

```
 START ──┐                                                   ┌── STOP
         ▼                                                   ▼
   ┌────────────┐ start_r, start_m ┌────────────────────────────┐ vcm, vcr ┌──────────────┐
   │ tref_delay │─────────────────►│ time_amp                   │─────────►│ comparator x2│
   │ steering,  │◄── lead, lag ────│ caps A, RA, B, RB, window, │◄─ cmp_m ─│ main and     │
   │ Tref cell  │◄─────────── cmp_r (R), cmp_m (C) ─────────────────────────┤ replica      │
   └─────┬──────┘                  └─────────────▲──────────────┘          └──────────────┘
         │ lead, lag                             │ strobe
         ▼                                       │
   ┌────────────┐  bit, hit         ┌────────────┴──┐
   │ arbiter    │──────────────────►│ sequencer     │◄── CLK, RST_N, PD
   └────────────┘                   │ SystemVerilog │──► CODE[5:0], DONE, READY
   bias_ref: currents, vrst, vthm, vthr             └───────────────┘
```

## 1 Status

Every analog block exists on transistors and the whole circuit runs its conversions at the typical
and fast corners with the sequencer acting in ngspice (d_cosim with Icarus, or its synthesised netlist of kit cells
at transistor level). At the slow corner the trim search stops first. The codes are not yet correct. The arming resets leave the capacitors at
unequal levels, and the amplifier's window stretches when its two edges coincide. Both are
described under doc/notes/, and every unmet row is listed in signoff/pending.

## 2 Results

The table gives each figure with the run that made it. No block is drawn yet, so every transistor
figure comes from the schematic with estimated wire loads. The figures are those of one whole run of
`signoff run signoff/tdc.toml` on a clean clone (the CI job), unless the row says otherwise.

| Row | Limit | Figure | Corner | Source | Run |
|-----|-------|--------|--------|--------|-----|
| transfer_typical | at most 1 LSB | 38.6 LSB, not met | tt_1v80_25 | schematic | transfer, 32 intervals |
| transfer_corners | at most 1 LSB | 38.4 (tt), 45.4 (ff) LSB, not met; ss did not run (trim search failed) | all | schematic | agree, 16 intervals |
| conversion_time | at most 50 ns | 40.5 (tt), 38.5 (ff) ns; ss did not run | all | schematic, not extracted | agree |
| time_amp_gain | 1.98 to 2.02 | 1.998 at code 0 (tt); 1.310 at code 0 (ff), not met; ss did not run | all | schematic | time_amp |
| arbiter_offset_sigma | at most 1 ps | 0.476 ps over 30 samples | tt_1v80_25 | schematic | arbiter |
| bias_startup | at most 100 ns | 53.2 (tt), 73.7 (ss), 45.2 (ff) ns | all | schematic | bias |
| wakeup_time | at most 200 ns | 325.5 ns at tt, not met (RTL sequencer in d_cosim, `signoff sim` of the wakeup bench); with the kit-cell sequencer the runs at tt and ff were stopped after 54 minutes of CPU; ss stops in the trim search | all | schematic | wakeup |
| power_down_current | at most 1 uA | not measured, the bench failed | ff_1v98_85 | schematic | power_down |
| active_power | at most 1.5 mW | not measured, the bench failed | tt_1v80_25 | schematic | power |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | none | RTL in Icarus | logic |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 0.301 ns, 0.081 ns | slow and fast Liberty | routed sequencer | flow |
| logic_route_violations | 0 | 0 | none | routed sequencer | flow |
| model_agreement, dnl, inl | | not built | | model | |

The power and power-down benches stopped because their deck measures the supply currents without
saving them, so neither figure exists yet. The wake-up bench now runs the RTL sequencer in d_cosim,
because the kit-cell netlist made one corner cost more CPU time than the whole CI budget allows. That
version was run once at tt with `signoff sim`, not yet in a whole sign-off. At ss_1v62_m40 the replica comparator of the time
amplifier never fired within the bench's transient, so every bench that starts with the trim search
stopped at that corner.

Other figures of the same run are given below.

| Figure | Value | Corner | Run |
|--------|-------|--------|-----|
| Gain trim code chosen by the whole-circuit trim search | 9 (tt), 0 (ff) | | agree, trims |
| Reference trim code | 7 (tt), 4 (ff) | | agree, trims |
| Delay cell at trim codes 0 and 15 | 119.3 and 190.5 ps (tt), 124.9 and 176.4 ps (ff) | | agree, trims |
| Largest reference trim step | 4.9 ps (tt), 3.5 ps (ff) | | agree, trims |
| C - R at zero input, pairs A and B | 24.8 and 24.8 ps (tt), 59.6 and 59.9 ps (ff) | | time_amp |
| Fold deviation, inputs of 0 to 10 ps | 10.0 ps (tt), 6.0 ps (ff) | | time_amp |
| C - R of pair A less pair B at 80 ps | -0.41 ps (tt), -0.46 ps (ff) | | time_amp |
| Slack from bit latch to the read edge | 0.68 ns (tt) | | transfer, agree |
| Bias current and reset level | 9.9 uA, 0.893 V (tt) | | bias |

The whole-circuit runs cost about 19 minutes of CPU each for 710 ns of simulated time at tt, and the
whole sign-off took 77 minutes on 8 cores (with the kit-cell wake-up runs stopped after 54
minutes of CPU), well above the 30 minutes aimed at. The CPU time of
each run is recorded in cpu.txt of its run folder.

## 3 Set-up

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys, the OpenROAD flow scripts
in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, Python 3.11 with NumPy and pytest, and the sign-off
command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.

On a fresh machine the two commands are

    make typ      # tables, logic, then 32 intervals on transistors at typical
    make check    # unit tests, sizing against the tables, sequencer testbench

and `signoff run signoff/tdc.toml` runs the whole sign-off, as CI does in `.ci/run`. A single bench
runs with `make bench BENCH=time_amp CORNER=ss_1v62_m40`.

## 4 Repository

The folders are listed below.

| Folder | Contents |
|--------|----------|
| circuits/ | one SPICE file per analog block, and the analog top level gasket_tof.spice |
| benches/ | ngspice decks of the block rows, and the logic testbench script |
| rtl/ | sequencer, its behavioural core model and its testbenches |
| flow/ | stock OpenROAD flow set-up of the sequencer |
| tdc/ | tables, sizing, trims, measurements and the whole-circuit command benches |
| tests/ | unit tests and planted faults |
| doc/ | design review and design notes |
