# Replica comparator silent at the slow corner

## 1 Failure

In the whole sign-off run on a clean clone every time-amplifier run at ss_1v62_m40 failed: the
measure of the replica comparator's rising edge never triggered, so the gain trim search stopped and
with it the time_amp, agree, wakeup and throughput benches at that corner.

## 2 Cause

Not found yet. The block benches of the first cut noted that at ss the comparators need about
1.5 ns after sel_b changes before their outputs settle, and that a discharge start arriving earlier is
lost, because the discharge latch is reset-dominant. The bench gives 2 ns, which may not be enough
with the reset level of 0.71 V at that corner.

## 3 Fix

Open, listed in signoff/pending under time_amp_gain and the rows that depend on the trim search.
