# Comparator too slow at a 0.6 V threshold

## 1 Failure

The delay at vth + 0.10 V was 549 ps at tt_1v80_25, 909 ps at ss_1v62_m40 and 404 ps at ff_1v98_85
(`signoff sim signoff/tdc.toml comparator --corner CORNER`, figure delay_100mv_ps), against 0.35 ns
at tt and 0.6 ns at ss.

## 2 Cause

The output of the five-transistor stage (n2) must climb from its pinned level of about 0.1 V to the
trip point of the first inverter, about 0.6 V for an lvt NMOS, on about 5 fF. The current that does
it grows only as the ramp steers the pair, which takes 0.24 V of input, or 0.6 ns at tt. The output
chain adds much of the delay, because n2 slews slowly through the first inverter. A separate deck
that drives the chain with a ramp on n2 took 320 to 400 ps at tt and 380 to 480 ps at ss from
n2 = 0.5 V to out at vdda/2 when n2 rises at 1.5 V/ns, as it does here, and 180 to 250 ps at tt at
4 V/ns. At ss the tail also loses headroom. The lvt pair needs 0.7 V of VSG at -40 C, which leaves
the tail device 0.3 V, and the bias current of 0.69 times typical gives about 14 uA.

The topologies below were tried in exploratory decks with the same bench, ramp started 5 ns after
the switch. None met both delays within about 60 uA.

| Topology | Delay at 0.1 V (tt) | Delay at 0.1 V (ss) | Supply current (tt) |
|----------|---------------------|---------------------|---------------------|
| Diode loads, class-AB second stage with current gain 2 | 365 to 465 ps | 980 ps | 85 to 100 uA |
| Diode and cross-coupled loads, inverter output | 435 to 780 ps | not run | 70 uA |
| Five-transistor stage, NMOS current-source second stage | 480 to 525 ps | not run | 58 to 70 uA |
| Five-transistor stage, lvt inverter and chain (kept) | 549 ps | 909 ps | 58 uA |
| Kept stage with a 28 um (tt) or 32 um (ss) tail | 459 ps | 673 ps | 71 uA |

## 3 Fix

Open. The kept design is the simplest that fires and recovers at every corner. Meeting 0.35 ns and
0.6 ns needs about twice the current into n2, a smaller swing at n2 that still tracks the inverter
threshold over the corners, or a steeper input stage.
