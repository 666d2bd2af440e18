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
 START ──┐                                             ┌── STOP
         ▼                                             ▼
   ┌────────────┐  start_r, start_m  ┌──────────────────────────┐  vcm, vcr  ┌──────────────┐
   │ tref_delay │───────────────────►│ time_amp                 │───────────►│ comparator x2│
   │ steering   │◄─── lead, lag ─────│ caps A, RA, B, RB, window │◄── cmp_m ──│ main, replica│
   │ Tref cell  │◄──────────── cmp_r (R), cmp_m (C) ──────────────────────────┤              │
   └─────┬──────┘                    └────────────▲─────────────┘            └──────────────┘
         │ lead, lag                              │ strobe
         ▼                                        │
   ┌────────────┐  bit, hit           ┌───────────┴──┐
   │ arbiter    │────────────────────►│ sequencer    │◄── CLK, RST_N, PD
   └────────────┘                     │ (SystemVerilog)──► CODE[5:0], DONE, READY
   bias_ref: currents, vrst, vthm, vthr  └──────────────┘
```

## 1 Results

The table below gives each figure with the run that made it and whether it comes from the
schematic, the extracted layout or the model. No block is drawn yet, so every transistor figure is
from the schematic with estimated wire loads.

| Row | Limit | Figure | Corner | Source | Run |
|-----|-------|--------|--------|--------|-----|
| (filled in below once measured) | | | | | |

Rows that are not met or not built yet are listed with their reasons in signoff/pending.

## 2 Set-up

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys, the OpenROAD flow scripts
in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, Python 3.11 with NumPy, and the sign-off command
`signoff`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

On a fresh machine the two commands are

    make typ      # tables, logic, then 32 intervals on transistors at typical
    make check    # unit tests, sizing against the tables, sequencer bench

and `signoff run signoff/tdc.toml` runs the whole sign-off, as CI does in `.ci/run`.

## 3 Layout of the repository

| Folder | Contents |
|--------|----------|
| circuits/ | one SPICE file per analog block, and the analog top level gasket_tof.spice |
| benches/ | ngspice decks of the block rows, and the logic bench script |
| rtl/ | sequencer, its behavioural core model and its testbenches |
| flow/ | stock OpenROAD flow set-up of the sequencer |
| tdc/ | tables, sizing, trims, measurements and the whole-circuit command benches |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review and design notes |
