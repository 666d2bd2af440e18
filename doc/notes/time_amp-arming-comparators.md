# Comparators high when arming ends

## 1 Failure

The reference trim search at ss_1v62_m40 (agree bench, `signoff sim signoff/tdc.toml agree --corner
ss_1v62_m40`) stopped at its first code with "garbled code line": neither comparator crossed after
START. In a scratch copy of the reference bench with the core's nodes saved, LEAD and LAG rose
about 0.8 ns after ped fell, with no START, and the arbiter's decision raised hit. hit locked out
START, and the strobe reset the first pair, so its pedestal charge was lost.

## 2 Cause

While arming, both pairs sit at the reset level, and the comparators of pair A see it. At
ss_1v62_m40 the reset level is within a millivolt of the threshold (vrst 0.5995 V, vthm 0.5993 V in
the time_amp bench), so both outputs rested high. The pedestal lifts pair A 0.1 V above the
threshold, but the comparators took about 1 ns to fall, and the delay cell passes crossings again
as soon as ped falls. It took the two high outputs for R and C.

Clearing the comparators while arming exposed a second fault. With every crossing hidden, a
discharge latch that the bench's operating point had left set at tt_1v80_25 discharged pair A
through the whole of arming, and the first cycle found no charge.

## 3 Fix

The comparator clear of the time amplifier is asserted over the hold interval and while ped is
high, so both outputs are low when ped falls. The discharge latches are cleared in pd and while
ped is high. The reference bench also starts START 3.5 ns after the pedestal, as the sequencer
does at least one clock period later. With both changes the reference bench gave effective
references of 154.02 and 158.55 ps for codes 8 and 9 at tt_1v80_25 (gain code 8) and 157.55 and
188.73 ps for codes 3 and 7 at ss_1v62_m40 (gain code 9), plain ngspice runs of the bench on the
schematic.
