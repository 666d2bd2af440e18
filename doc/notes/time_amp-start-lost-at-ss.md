# Discharge start lost at ss_1v62_m40

## 1 Failure

The first time_amp testbench run at ss_1v62_m40 measured no comparator crossing in any transient. The discharge latches were never set.

## 2 Cause

The start pulses came 1 ns after sel_b toggled. At ss the break-before-make select of the comparator muxes and the comparator recovery took about 1.5 ns, so cmp_m and cmp_r still reported a crossing when start_m and start_r rose, and the reset-dominant latches ignored the set.

## 3 Fix

The testbench starts the discharges 2 ns after sel_b toggles. The loop must give the same allowance from the pair swap to the discharge start, or the latch must be set on the start edge alone, which the block does not do yet.
