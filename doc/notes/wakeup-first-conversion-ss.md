# Wrong first code after wake-up at ss_1v62_m40

## 1 Failure

In the CI run of a1c94be the wakeup bench at ss_1v62_m40 released PD at 5 ns and sent 162.5 ps
with STOP at 130.16 ns, after READY had risen at 126.5 ns. That conversion read 12 instead of 32 and
gave DONE 56.3 ns after STOP. Its first strobe came 14.1 ns after STOP, against 4.05 ns in the
run's second conversion, and its other five cycles took 5.9 to 6.6 ns. The second
conversion, 80 ns later, read 32, so wakeup_ns is 249.5 ns against 200 ns. At tt_1v80_25 and
ff_1v98_85 the first conversion read 32 (157.5 and 153.5 ns).

## 2 Cause

Not found. The bias bench gives 77.5 ns from PD release to settled bias at ss, so the wake count
of 28 periods leaves more than 40 ns beyond it, yet the first cycle is three times as long as a
settled one. The bench saves only DONE, READY, the code, the strobe and STOP, so which node is
still moving at 125 ns (a comparator's bias or its start level, or the reference cell's 2 pF ramp
reference) has not been seen.

## 3 Fix

Not found yet; wakeup_time stays in signoff/pending. A longer wake count cannot mend it within the
row, since the first code must come within 200 ns of PD release.
