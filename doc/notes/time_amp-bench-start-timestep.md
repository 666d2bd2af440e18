# Transients stopped at the discharge start edge

## 1 Failure

In the time_amp testbench some transients stopped with "Timestep too small" (timestep 2.5e-24 s) exactly at the breakpoint where the start pulses begin. At tt_1v80_25 with the start at 7 ns the residues of 5 ps failed, and with the start at 7.013 ns almost every residue failed. A single start source, minbreak, rshunt and Gear integration did not remove it.

## 2 Cause

Not found. The failure depends only on where the start breakpoint falls in the sequence of 2 ps time steps, and the node that ngspice names changes from run to run.

## 3 Workaround

The transients use a maximum step of 1.9 ps, which cleared the failing case at tt. A transient that still stops is run again with the start 6.5 ps later, at most three times, and the testbench prints the number of transients it ran (transients). Note that signoff voids a run whose log holds any ngspice error, so a retried transient still voids the row.

## 4 Later

The deck was replaced by the command bench of tdc/amplifier.py, which runs each case as its own transient with a 5 ps maximum step and reads the figures in Python.
