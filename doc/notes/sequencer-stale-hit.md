# Stale hit at the arming

## 1 Hazard

The core masks and clears hit, strobe and bit while ped is high, but it clears its hit latch only a
short time after ped rises. ped rises on the last loop edge, while the hit of cycle 6 is still
latched, and a core whose mask leaks lets the arming pedestal fire the arbiter and raise hit while ped
is high (finding DR11 of the design review). Either hit passes the two-flop synchroniser, reaches the ARMED
state and starts a conversion with no START or STOP.

## 2 Fix

Both hit synchroniser stages are cleared on every edge at which the registered ped is high. The
first stage samples hit again on the edge after ped falls, when the core has cleared it. The read of
g6 is not affected, because it uses the sample taken on the edge at which ped rises.

## 3 Coverage

The core model has two fault options for this case. With unmasked set, it raises hit 2 ns after arm
rises while ped is high and clears it 0.3 ns after ped falls. With mask_delay at 6 ns, it keeps the
hit of cycle 6 until 6 ns after ped rises, past the finish edge. After each case the testbench checks
that the sequencer stays armed for 20 periods with no dis_a or dis_b edge, and then converts once.
On a copy of the tree with the clear removed from rtl/sequencer.sv, benches/logic/run_logic.sh
reported failures = 18, and both cases started a conversion. The unchanged RTL reports failures = 0.
