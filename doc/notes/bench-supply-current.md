# Supply currents not saved in the whole-circuit deck

## 1 Failure

In the whole sign-off run on a clean clone the power and power_down benches stopped with KeyError
'supply_a'. Their ngspice logs show "no such vector as 'i(vdda)'" for both supply measures.

## 2 Cause

The whole-circuit deck saves only the traced nodes, so the branch currents of VDDA and VDDD that the
measures average are not kept.

## 3 Fix

Not applied yet. The supply branch currents have to be added to the save list of the deck in
tdc/whole.py, and both rows stay in signoff/pending until they have run.
