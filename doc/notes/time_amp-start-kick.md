# Start kick overshoot

## 1 Failure

In a wake-up run of the bias reference and the time amplifier at tt_1v80_25 (ngspice, PD released
at 5 ns, outside CI) the source gate rail vbp fell to 0.16 V and ib_ta rose to 0.84 V during the
start kick, and the rails then took well over 200 ns to return to their levels.

## 2 Cause

The kick current was set by a short device with full gate drive, so it was several times the
current that charges the 3 pF on ib_ta and the gate of the two 80 um sources in 40 ns, and it
differed by a factor of two over the corners.

## 3 Tried

A kick that stops when a replica diode reaches its level: it ended too early at every corner and
left a slow tail, so it was removed.

## 4 Fix

The kick device XMK1 is L=2 (about 30 uA) and the vbp kick resistor XRK2 is L=16 (about 60 uA). The
separate moscap on vbp went, since the gates of the sources already hold 4.5 pF. In the same
wake-up run every rail was within 0.2 mV of its level 160 ns after PD fell. The whole-circuit
benches start their counted conversions at 175 ns.
