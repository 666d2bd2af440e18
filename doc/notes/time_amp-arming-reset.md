# Arming resets and pedestals out of power-down

## 1 Failure

The first whole-circuit runs at tt_1v80_25 (command bench smoke, sequencer in d_cosim) converted
without any START or STOP: a strobe followed arm within 0.5 ns and the sequencer finished a
conversion with code 5. The capacitor voltages in a debug run of the same deck showed main A and
replica A at 0.66 V after the first arming reset, below the 0.82 V threshold, so both comparators had
already fired and lead and lag were high when arm released the arbiter.

## 2 Cause

The capacitors are held at vssa in power-down. One self-timed reset of about 0.4 ns moves them from
0 V only to about 0.65 V, because the reset level droops by 0.2 V while it charges two 0.2 pF
capacitors. The time-amplifier bias also settled too slowly for the first arming: a 1.8 pF capacitor on
the mirror gate and a 1 pF capacitor on the cascode bias, each charged by 10 uA, took more than
100 ns after pd fell.

## 3 Fix

The sequencer repeats the resets of both pairs (ped_a and ped_b, alternately) over the last twelve
periods of the wake count, so the capacitors reach the reset level before the real arming. The mirror
gate capacitor was removed and the cascode bias runs at five times the reference current.

## 4 Still open

With these fixes the arming pedestals arrive (a debug run at tt with WAKE_COUNT = 28 gave main A
1.180 V, replica A 1.164 V and replica B 1.225 V before START), but they differ by up to 60 mV and main
B is left at 1.009 V, because the reset pulse is still too short to settle from an arbitrary level. The
codes of the whole circuit are wrong (smoke runs at tt gave 23, 63, 0 and 63 for 37.5, 112.5, 162.5 and
287.5 ps). A reset stretched to 1.7 ns by slower delay inverters settled the capacitors to the reset
level in a block run, but its pedestal edge then came after the end of a 2 ns pedestal request and the
block gave no residue charge, so that change was taken back. The reset timing has to be reworked
together with the loop budget.
