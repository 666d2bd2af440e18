# Run and bit timing against hit

## 1 Failure

The first self-timed sequencer clocked every flop of the hit domain straight from hit. The stock
flow built a clock tree on hit and placed port buffers, and the routed sequencer had a worst setup
slack of -0.80 ns at the slow Liberty corner, on the path from run_stop to run. Of the 1.80 ns on
that path, the clock tree took 0.54 ns, the flop 0.86 ns, the run gate 0.18 ns and the port buffer
0.23 ns, against 1.0 ns allowed.

## 2 Cause

The two constraints against hit pull the clock in opposite directions. run must fall within 1.0 ns
of the strobe, and a dfrtp flop of sky130_fd_sc_hd with a nor2b gate already takes about 0.9 ns at
ss_100C_1v60 with the 5 % derate. run_stop therefore needs its clock straight from the pin, and run
can have no port buffer. bit is valid only 0.1 ns before hit, while the same flop needs about
0.26 ns of setup at that corner, so the flop that takes bit must be clocked later than the pin. In
the first run bit met setup by 0.08 ns only because the clock tree delayed its flop. In a trial
netlist with every flop clocked from the pin, OpenSTA gave -0.11 ns on bit.

## 3 Fix

run_stop and the four thermometer flops that feed it are clocked from the pin. The g bits, fifth
and last are clocked by loop_hit = hit | ~run_enable, one gate later, which also holds their clock
high outside the loop. fifth repeats run_stop in that domain, so that run_stop drives the run gate
alone. The flow builds a clock tree on clk only (-clk_nets clk in CTS_ARGS) and places no port
buffers (DONT_BUFFER_PORTS = 1). Since a strobe can only lower run, constraint.sdc times only the
fall of run against hit.

A second attempt that clocked the first four flags from loop_hit as well gave -0.33 ns. The gate
drove eleven flops and took 0.49 ns, because the flow does not resize cells on a clock net, and the
fourth flag then reached run_stop too late for the next strobe. A capture of bit on the falling
edge of hit was not used, because the kit's dfrtn needs 0.36 ns of setup at the slow corner and the
sixth strobe has no falling edge before ped rises.

The next run also failed by 0.69 ns in the clk domain, on the path through the wake and time-out
count, which the synthesis had built from slow or3 and or4b cells. The count is now cleared in
every ARMED period and counts in every LOOP period, which made the logic shallower, and the worst
clk path now has 0.20 ns.

The routed sequencer then gave the figures below (signoff sim flow, both Liberty corners).

| Figure | Value | Path |
|--------|-------|------|
| Setup slack | 0.025 ns | run_stop to run, slow corner |
| Hold slack | 0.049 ns | hits[3] to fifth, fast corner |
| Setup slack of bit | 0.23 ns | bit to reflected[0], slow corner |
| Route violations | 0 | |

The run path has little margin left. Its delay is set by the load on the hit pin, so no flop should
be added to the hit clock without running the flow again.
