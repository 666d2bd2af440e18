# Stray edges during re-arming

## 1 Failure

In a whole-circuit run at tt_1v80_25 with two conversions (ngspice, outside CI), the pedestal that
re-arming left on pair A differed between its two capacitors by 3 mV with one bias reference and
18 mV with another, and the first cycle of the second conversion was 11.6 ps long at 307.5 ps
(and 70 ps short with the other reference). The first arming after wake-up left both at the same
level.

## 2 Cause

The sequencer's last toggle at the end of a conversion selects pair A, which is then in reset at
vrst while ped is high. Its comparators were connected to it, with a few millivolts between vrst
and their threshold, and fired. Their crossings went through the delay cell as LEAD and LAG, which
the arbiter ignores while ped is high but the leg drivers did not, so source X was already on its
capacitor when the pedestal edge came.

## 3 Fix

The delay cell passes R and C to its ramp and lag paths only while neither pd nor ped is high.
