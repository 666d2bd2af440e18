# Resets held at the end of the wake count

## 1 Failure

After power-down the first arming left the capacitors below the comparator threshold (see the
time-amplifier note on arming resets), so the core converted on its own as soon as arm rose.

## 2 First fix

During the last twelve periods of the wake count the sequencer raised ped_b and ped_a alternately,
one period each with a period between, so that every request gave the core a rising edge and a
self-timed reset of that pair.

## 3 Present order

The time amplifier now integrates each edge on its own capacitor and has one pedestal request, ped,
in place of ped_a, ped_b and ped_m. While ped is high and arm is low the core holds both pairs in
reset for as long as ped lasts, so the alternating pulses were removed. ped is raised for the last 8
periods of the wake count and stays high through the arming period that follows, in which arm rises.
The logic bench checks this order period by period (check_wake in the sequencer testbench) on the
RTL and on the synthesised netlist. No whole-circuit run has used the new order yet.
