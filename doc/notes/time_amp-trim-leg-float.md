# Floating trim legs stopped the transient

## 1 Failure

The time_amp testbench at tt_1v80_25 aborted several transients with "Timestep too small" on the drain of a switched-off trim leg (xta.ml0).

## 2 Cause

A trim leg whose switch was off left its drain floating on a mirror transistor in deep triode.

## 3 Fix

Each trim leg is steered either to the summing node or to vdda by a complementary pair of switches, so every leg stays saturated and no node floats.
