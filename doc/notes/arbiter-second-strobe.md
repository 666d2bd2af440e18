# Second strobe from one decision at high supply and hot

## 1 Failure

With the self-timed loop, typical and slow transistors at 1.98 V and 85 C gave codes whose last
five bits all repeated the first decision (21 for 22.5 and 102.5 ps, 53 for 262.5 ps). The same
circuit converted correctly at 1.62 V and -40 C.

## 2 Cause

The strobe follows both inputs through a poly resistor into a MIM capacitor, and the re-arm latch
lets the strobe latch set again once both inputs have been low. At 1.98 V and 85 C the comparators
recovered fast enough for LEAD and LAG to fall 0.2 ns after the clear, while the RC node was still
above the detector's threshold. settle rose again, a second strobe toggled the pair and started a
discharge of the wrong pair, and every later cycle took its decision from a pair that held no
residue.

## 3 Fix

settle is a three-input NOR of the detector, the re-arm latch and the NAND of both inputs, so it can
rise only while LEAD and LAG are both high. The strobe delay at tt_1v80_25 grew from 468 to 500 ps
(arbiter bench), and the arbiter's offset sigma stayed at 0.42 ps over 30 samples.
