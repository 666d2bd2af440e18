# Reset level over the corners

## 1 Failure

The time_amp bench run through the committed bias reference (outside CI) gave vrst of 0.479 V at
ss_1v62_m40, 0.591 V at tt_1v80_25 and 0.700 V at ff_1v98_85. At ss the replica comparator's
crossing came 2.2 ns after the discharge start and, at gain trim code 13, did not come within the
cycle, so the gain search stopped.

## 2 Cause

The level was a fixed fraction (0.66) of the supply less a diode's VGS. The supply moves by 0.36 V
between the slow and fast corners, so the level moved by 0.24 V, and at ss the slices had too
little headroom at the threshold.

## 3 Fix

The string now runs from the supply to a stack of two wide diodes fed by 10 uA, with a fifth of the
string below the tap. The stack's voltage rises at ss, where the supply falls, and the two nearly
cancel. The threshold followers hang from the same tap and are 6 % narrower than the reset
followers, about 5 mV below vrst. Transient runs of the reference alone (outside CI) gave vrst of
0.603 V (ss), 0.608 V (tt) and 0.613 V (ff), and thresholds 4.2 to 5.1 mV below it.
