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
one common end for both, so the fold sits at the arbiter's decision, and the loop times itself from
strobe to strobe. The 32-interval transfer at the typical corner and the 16-interval transfer at
every locked corner are within 1 LSB after a fitted line. At ss_1v62_m40 the codes from 132.5 ps up
still lie up to 1 LSB below floor(T / 5 ps), and one of them (232.5 ps) moved by one code with the
simulator settings alone, which took that corner's rows from failing to met. These conditions still
fail:

- Fast transistors at 1.98 V and -40 C: no reference trim code reaches 160 ps. With the kit's
  passives crossed against its transistors (ss with low R and C, ff with high R and C), no
  reference trim code gives 160 ps.
- The power-down current and the active power are over their limits, and the real-number model
  is not built.
- With a kit mismatch sample the transistor circuit gives wrong codes, because the offset between
  the main and replica comparator paths is not cancelled and lies far outside the trim range.

Nothing is drawn yet. Every unmet row is listed in signoff/pending, and the design failures are
described under doc/notes/.

## 2 Results

The table gives each row with the run that made its figure. Unless a row says otherwise, the
figures come from one run of `.ci/run` on a clean clone of commit 42a20f0 with 8 cores. No block is
drawn yet, so every transistor figure comes from the schematic with estimated wire loads.

| Row | Limit | Figure | Corner | Source | Run |
|-----|-------|--------|--------|--------|-----|
| transfer_typical | at most 1 LSB | 0.938 LSB | tt_1v80_25 | schematic | transfer, 32 intervals |
| absolute_error_typical | at most 1 LSB | 1 LSB | tt_1v80_25 | schematic | transfer |
| transfer_corners | at most 1 LSB | 0.507 (tt), 0.632 (ss), 0.607 (ff) LSB | all | schematic | agree, 16 intervals |
| absolute_error | at most 1 LSB | 1 LSB at every corner | all | schematic | agree |
| cold_absolute_error | at most 1 LSB | 1 LSB | tt at 1.62 V, -40 C | schematic | cold, 4 intervals |
| cold_conversion_time | at most 50 ns | 39.49 ns | tt at 1.62 V, -40 C | schematic | cold |
| conversion_time | at most 50 ns | 35.49 (tt), 43.48 (ss), 27.49 (ff) ns | all | schematic, not extracted | agree |
| time_amp_gain | 1.98 to 2.02 | 1.992 at code 8 (tt), 1.9806 at code 8 (ss), 2.0031 at code 6 (ff) | all | schematic | time_amp |
| fold_linearity | at most 0.5 ps | 0.32 (tt), 0.167 (ss), 0.491 (ff) ps | all | schematic | time_amp |
| out_of_range | 0 wrong codes | 0 at every corner | all | schematic | agree |
| second_edge | 0 changed codes | 0 at every corner | all | schematic | agree |
| reference_range_fast_cold | at least 160 ps | 129.66 ps at code 15, not met | ff at 1.98 V, -40 C | schematic | tref_delay |
| arbiter_offset_sigma | at most 1 ps | 0.4205 ps over 30 samples | tt_1v80_25 | schematic | arbiter |
| bias_startup | at most 100 ns | 60.8 (tt), 77.5 (ss), 50.5 (ff) ns | all | schematic | bias |
| comparator_wake | at most 100 ns | 66.2 (tt), 79.8 (ss), 54.7 (ff) ns | all | schematic | bias |
| wakeup_time | at most 200 ns | 157.5 (tt), 169.51 (ss), 153.49 (ff) ns | all | schematic | wakeup |
| wakeup_first_code | at most 1 LSB | 0 LSB at every corner | all | schematic | wakeup |
| wakeup_first_conversion | at most 50 ns | 33.84 (tt), 45.85 (ss), 29.83 (ff) ns | all | schematic | wakeup |
| power_down_current | at most 1 uA | 12.06 uA, not met | ff_1v98_85 | schematic | power_down |
| active_power | at most 1.5 mW | 1.630 mW, not met | tt_1v80_25 | schematic, RTL sequencer | power |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | none | RTL in Icarus | logic |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 0.025 ns, 0.049 ns | slow and fast Liberty | routed sequencer | flow |
| logic_route_violations | 0 | 0 | none | routed sequencer | flow |
| model_agreement, dnl, inl | | not built | | model | |

The active power holds the analog supply (903.3 uA) and the kit buffers of the top level (2.4 uA).
The sequencer runs as RTL in that bench, so its own share is not in the figure. The stretch row
rate_20msps gave a 44 ns period at tt and ff and no figure at ss, where the conversions 50 ns apart
were already wrong.

Other figures of the same run are given below.

| Figure | Value | Run |
|--------|-------|-----|
| Gain trim code chosen by the search | 8 (tt), 8 (ss), 6 (ff); 6 at tt with 1.62 V and -40 C | agree and cold, trims.txt |
| Reference trim code chosen by the search | 9 (tt), 3 (ss), 15 (ff); 9 at tt with 1.62 V and -40 C | agree and cold, trims.txt |
| Effective reference at codes 9 and 10 | 158.79 and 163.38 ps (tt) | trims.txt of the whole-circuit benches at tt |
| Worst deviation from the gain fitted over 0 to 160 ps | 0.695 (tt), 0.339 (ss), 1.552 (ff) ps | time_amp |
| Replica crossing after the discharge start | 1768 (tt), 2563 (ss), 1387 (ff) ps | time_amp |
| Reset level and comparator threshold | 0.5886 and 0.6032 V (tt), 0.5949 and 0.5994 V (ss), 0.5949 and 0.6089 V (ff) | time_amp |
| C - R of pair A less pair B at 80 ps | -0.02 (tt), -0.22 (ss), 0.06 (ff) ps | time_amp |
| Longest strobe-to-strobe cycle | 7.288 (tt), 10.582 (ss), 5.365 (ff) ns | agree |
| Longest strobe-to-strobe cycle | 4.220 ns (tt) | transfer |

Each code holds only at the supply and temperature where it was found, so the codes must be found
again whenever the operating temperature or supply changes.

In the traces of the run of 504d3c5 an in-range cycle took at most 4.2 ns at tt (transfer) and
about 5.9 ns at ss (agree). The longest cycles in the agree runs belong to the out-of-range inputs,
whose fuller capacitors take longer to discharge. The job took 82.7 minutes on 8 cores and 553.1 minutes of CPU,
over the 45 minutes and 150 CPU minutes aimed at; the machine ran the time_amp gain search in 287
to 296 s of CPU, against 127 to 133 s in the run of a1c94be. That run ended SIGNOFF FAIL only
because absolute_error and transfer_corners, both met in it, still stood in signoff/pending; the
two rows were then removed, and the run of 34b51c7 ended SIGNOFF OPEN with the same figures in
89.3 minutes and 617.2 CPU minutes, the gain search taking 442 to 457 s that hour. The
whole-circuit runs use KLU and a 40 ps maximum step, and the benches at one corner share one trim
search. doc/cpu_times.md gives each bench's share, and doc/notes/ci-time.md the attempts at that
budget.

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
