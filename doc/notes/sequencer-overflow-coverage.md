# Out-of-range rule in the logic testbench

## 1 Rule

If hit is not set at the read edge of a loop cycle, that g and every later g are taken as 1. A missing hit means that the residue is still growing, and the pair that should have received it holds no valid charge, so the following bits from the core cannot be trusted.

## 2 Failure met

With the sticky part of the rule removed from rtl/sequencer.sv, the testbench still reported no failures. In the first core model a missed read only dropped the late result, and every later residue kept growing, so the core itself answered 1 for every later cycle.

## 3 Fix

The model now gives the next pair a zero residue when a discharge starts while the previous result is still pending, so its next bit is 0. The testbench converts 470 ps, 1 ns and -150 ps, both with 1 ns and with 20 ns START and STOP pulses. On a copy of the tree with tests/faults/overflow_not_sticky.patch applied, benches/logic/run_logic.sh reported failures = 5 (470 ps gives 62, 1000 ps gives 56 and -150 ps gives 1), and on the unpatched RTL it reports failures = 0.
