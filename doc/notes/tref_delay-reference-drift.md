# Reference drift within and after wake-up

## 1 Failure

In whole-circuit runs at tt_1v80_25 (ngspice, outside CI, with the delay-cell nodes saved) the
time from R to LEAD, which holds Tref, moved from 475.0 to 478.7 ps over the six cycles of one
conversion. With a 4 pF capacitor added on pr it then fell from 477.3 ps in the first conversion to
472.2 ps in the second.

## 2 Cause

The gate node pr of the 480 uA ramp source is held only by its 20 uA diode. Each ramp switches the
source on and off, and its gate charge moves pr by a few millivolts, about 1 ps of Tref per
millivolt. A larger capacitor made each kick smaller, but 4 pF charged from the supply through
20 uA took about 250 ns after PD fell, so pr was still settling during the first conversions.

## 3 Fix

The reference is two diode units at 20 uA each (40 uA through a 15 kohm resistor and a follower
twice as wide), which doubles the diode's gm and halves the ramp source's ratio, and pr has 2 pF.
In the same kind of run (there with the reset and threshold levels fed from sources) pr settled by
100 ns after PD fell, R to LEAD started both conversions
at 474.0 and 474.2 ps, and it moved by 1.9 ps over the cycles of each.
