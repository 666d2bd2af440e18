# Comparator power-down leakage at 85 C

## 1 Failure

With pd high the first cut drew 0.20 uA at ff_1v98_85 in a 400 ns transient, against 0.1 uA.

## 2 Cause

The output inverter's 5 um PMOS is off in power-down but leaks 0.16 uA at 85 C with 1.98 V across
it. The power-down inverter added 0.04 uA.

## 3 Fix

A 16 um PMOS header (XM12), off in power-down, now sits in series with the output PMOS, and the
power-down inverter's PMOS is 0.42 um. off_ua is 0.015 uA at ff_1v98_85 and below 0.001 uA at the
other corners (`signoff sim signoff/tdc.toml comparator`). The header costs about 8 ps of delay.
