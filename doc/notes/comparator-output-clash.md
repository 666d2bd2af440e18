# Comparator output stayed high with vin above threshold

## 1 Failure

The first comparator bench (tt_1v80_25, vin ramp of 0.4 V/ns across 0.8 V) found no rising output edge. At the operating point the second stage carried 39 uA in its input mirror while the mirror diode carried 11 nA.

## 2 Cause

The first output inverter drove a node named like the second-stage mirror diode, so the inverter output and the mirror gate were one net.

## 3 Fix

The buffer node was renamed (n4). Output nodes of the buffer now carry names that no stage uses.
