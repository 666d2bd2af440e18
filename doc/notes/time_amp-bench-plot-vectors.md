# Trim search lost its tables between transients

## 1 Failure

The time_amp testbench at tt_1v80_25 printed empty figures after a complete trim search, with "When creating a new vector, it cannot be indexed" in the log, and the fold runs started from undefined trim parameters.

## 2 Cause

Each transient makes a new current plot in ngspice, so the search tables created with let were no longer visible, and indexed assignments tried to create new vectors. compose also read a list of negative values as one arithmetic expression.

## 3 Fix

Every persistent vector lives in the const plot. After each transient the result is copied to a string variable, the transient plot is destroyed and const becomes current again. The fold inputs are assigned element by element.

## 4 Later

The deck was replaced by the command bench of tdc/amplifier.py, which runs each case as its own transient with a 5 ps maximum step and reads the figures in Python.
