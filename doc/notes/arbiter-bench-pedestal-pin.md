# Arbiter bench behind the arbiter's pins

## 1 Failure

In the CI run that followed the arming pedestal, every one of the 30 mismatch runs of the arbiter
bench stopped with "Too few parameters for subcircuit type arbiter", so arbiter_offset_sigma had no
figure.

## 2 Cause

The arbiter had gained the input ped, which holds its clear while the pedestal request is high.
Its bench still instantiated the old pin list.

## 3 Fix

The bench ties ped low, because it judges a decision, not an arming. `signoff sim
signoff/tdc.toml arbiter --corner tt_1v80_25` then gave an offset sigma of 0.425 ps over 30 samples,
as did the CI run of 87311eb.
