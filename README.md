# gasket-tof

gasket-tof is a 6-bit cyclic time-to-digital converter hard macro for SKY130. It resolves the
interval from a rising edge on START to a rising edge on STOP over 0 to 320 ps in 5 ps steps, as
the fine interpolator behind the coarse counter of a LiDAR time-of-flight receiver. It runs from
1.62 to 1.98 V over -40 to 85 C and sleeps between laser shots.

The conversion is a binary search on time. The leading edge is delayed by the reference Tref
(160 ps), an SR-latch arbiter decides which edge now leads, and a dual-slope time amplifier doubles
the residue on a MIM capacitor and plays it back as a new pair of edges. The pair re-enters the same
delay cell, arbiter and amplifier, one bit per cycle. The loop is self-timed: each strobe of the
arbiter toggles the pair of capacitors and starts the next discharge while the sequencer holds run
high, so no clock edge lies inside a conversion.

```
 START ──┐                                                    ┌── STOP
         ▼                                                    ▼
   ┌─────────────┐ start_r, start_m ┌───────────────────────────┐ vcm, vcr ┌──────────────┐
   │ tref_delay  │ dis_b            │ time_amp                  │─────────►│ comparator x2│
   │ steering,   │─────────────────►│ sources X, Y, pairs A, B, │◄─ cmp_m ─│ main and     │
   │ Tref cell,  │───── lead, lag ─►│ role and reset latches    │          │ replica      │
   │ pair toggle │◄─────────── cmp_r (R), cmp_m (C) ────────────────────────┤              │
   └──┬───────▲──┘                  └─────────────▲─────────────┘          └──────────────┘
      │       │ strobe                            │ strobe, bit
      │       └──────────────┬────────────────────┘
      ▼ lead_a, lag_a        │
   ┌─────────────┐           │       ┌───────────────┐
   │ arbiter     │───────────┴──────►│ sequencer     │◄── CLK, RST_N, PD
   └─────────────┘  strobe, hit, bit │ SystemVerilog │──► CODE[5:0], DONE, READY
   bias_ref: currents, vrst,         └───────┬───────┘
   vthm, vthr                                └──► pd, arm, ped, run to the core
```

## 1 Status

Every analog block exists on transistors, and the whole circuit converts with the sequencer acting
in ngspice (the RTL in d_cosim). The time amplifier integrates each edge on its own capacitor, with
one common end for both, so the fold sits at the arbiter's decision. At the typical corner the
32-interval transfer is within 1 LSB. At ss_1v62_m40 the first cycle decides, but the later cycles
are lost, so every code reads 0 or 63. Nothing is drawn yet. Every unmet row is listed in
signoff/pending, and the design failures are described under doc/notes/.

## 2 Results

The table gives each row with the run that made its figure. Unless a row says otherwise, the
figures come from one run of `.ci/run` on a clean clone of commit 7b5e0ab with 8 cores. No block is
drawn yet, so every transistor figure comes from the schematic with estimated wire loads.

| Row | Limit | Figure | Corner | Source | Run |
|-----|-------|--------|--------|--------|-----|
| transfer_typical | at most 1 LSB | 0.818 LSB | tt_1v80_25 | schematic | transfer, 32 intervals |
| absolute_error_typical | at most 1 LSB | 1 LSB | tt_1v80_25 | schematic | transfer |
| transfer_corners | at most 1 LSB | 0.515 (tt), 28.535 (ss, not met), 0.607 (ff) LSB | all | schematic | agree, 16 intervals |
| absolute_error | at most 1 LSB | 1 (tt), 30 (ss, not met), 1 (ff) LSB | all | schematic | agree |
| conversion_time | at most 50 ns | 37.46 (tt), 39.50 (ss), 37.47 (ff) ns | all | schematic, not extracted | agree |
| time_amp_gain | 1.98 to 2.02 | 1.9985 at code 8 (tt), 1.9905 at code 9 (ss), 2.0036 at code 6 (ff) | all | schematic | time_amp |
| fold_linearity | at most 0.5 ps | 0.406 (tt), 0.415 (ss), 0.555 (ff, not met) ps | all | schematic | time_amp |
| out_of_range | 0 wrong codes | 0 at every corner | all | schematic | agree |
| second_edge | 0 changed codes | 0 at every corner | all | schematic | agree |
| arbiter_offset_sigma | at most 1 ps | 0.425 ps over 30 samples | tt_1v80_25 | schematic | arbiter |
| bias_startup | at most 100 ns | 59.9 (tt), 77.5 (ss), 50.5 (ff) ns | all | schematic | bias |
| wakeup_time | at most 200 ns | 161.5 (tt), 173.5 (ss), 161.5 (ff) ns | all | schematic | wakeup |
| power_down_current | at most 1 uA | 11.22 uA, not met | ff_1v98_85 | schematic | power_down |
| active_power | at most 1.5 mW | 1.586 mW, not met | tt_1v80_25 | schematic, RTL sequencer | power |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | none | RTL in Icarus | logic |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 0.238 ns, 0.119 ns | slow and fast Liberty | routed sequencer | flow |
| logic_route_violations | 0 | 0 | none | routed sequencer | flow |
| model_agreement, dnl, inl | | not built | | model | |

At ss_1v62_m40 the wake-up figure counts the first conversion whose code equals the settled one,
and both read 0 for 162.5 ps, so that figure does not show a correct conversion. The active power
holds the analog supply (874.8 uA) and the kit buffers of the top level (6.4 uA). The sequencer runs
as RTL in that bench, so its own share is not in the figure. The stretch row rate_20msps gave a
44 ns period at tt and ff and no figure at ss, where the conversions 50 ns apart were already wrong.
The 212.5 ps interval of the second-edge cases lies on a code edge at tt: with 20 ns pulses it read
42, as in the sixteen-interval run, but 43 in the CI run of 87311eb, where the events were split
over four runs instead of two and so met the clock at other phases. The same agree runs gave the
same codes in the CI runs of a07e813 and 7b5e0ab.

Other figures of the same run are given below.

| Figure | Value | Run |
|--------|-------|-----|
| Gain trim code chosen by the search | 8 (tt), 9 (ss), 6 (ff) | agree, trims.txt |
| Reference trim code chosen by the search | 9 (tt), 3 (ss), 15 (ff) | agree, trims.txt |
| Effective reference at codes 9 and 10 | 158.54 and 163.13 ps (tt) | transfer, trims.txt |
| Worst deviation from the gain fitted over 0 to 160 ps | 0.955 (tt), 1.048 (ss), 1.644 (ff) ps | time_amp |
| Replica crossing after the discharge start | 1744 (tt), 2524 (ss), 1368 (ff) ps | time_amp |
| Reset level and comparator threshold | 0.5946 and 0.6033 V (tt), 0.5994 and 0.5994 V (ss), 0.5995 and 0.6091 V (ff) | time_amp |
| C - R of pair A less pair B at 80 ps | -0.02 (tt), -0.07 (ss), -0.05 (ff) ps | time_amp |
| Least time from a strobe to the next clock edge | 0.007 (tt), 0.191 (ss), 0.318 (ff) ns | agree |
| Least time from a strobe to the next clock edge | 0.174 ns (tt) | transfer |

The bit slack at tt is nearly gone since Tp was lengthened for the fold linearity, so the loop
needs a faster comparator or discharge before anything else is added to it. The job took 47
minutes on 8 cores and 326 minutes of CPU, over the 45 minutes and 150 CPU minutes aimed at; its
17 whole-circuit runs (122 conversions) alone took 235 CPU minutes. doc/cpu_times.md gives each
bench's share, and doc/notes/ci-time.md the three attempts at the budget. A confirming run on a
clean clone of 03be8d3 gave the same figures in 45.7 minutes and 303.8 CPU minutes.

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
