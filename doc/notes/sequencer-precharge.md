# Resets repeated at the end of the wake count

## 1 Failure

After power-down the first arming left the capacitors below the comparator threshold (see the
time-amplifier note on arming resets), so the core converted on its own as soon as arm rose.

## 2 Fix

During the last twelve periods of the wake count the sequencer raises ped_b and ped_a alternately,
one period each with a period between, and ends two periods before the arming sequence, so that
every request still gives the core a rising edge. The logic bench expects these pulses
(check_arming in the sequencer testbench), and it passes on the RTL and on the synthesised netlist.
