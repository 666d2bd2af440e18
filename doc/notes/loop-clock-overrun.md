# Loop cycle overrunning the clock at low supply and cold

## 1 Failure

At typical transistors with 1.62 V and -40 C the whole circuit gave no valid code. The cold bench
(4 code centres, trim codes 7 and 9 from its own search) read 0, 0, 63 and 63 for 22.5, 102.5,
182.5 and 262.5 ps. DONE still came about 38 ns after STOP. At ss_1v62_m40 every code was 0 or 63,
and the conversion_time and wakeup_time figures there counted conversions whose codes were wrong.

## 2 Cause

The sequencer toggled dis_a and dis_b on every 4 ns clock edge, so each cycle had to reach its
strobe before the edge that swapped the pairs. From the clock edge to the strobe a cycle took
4.16 ns at 1.62 V and -40 C. The late strobe's pulse was still low when dis_b fell, so the reset
latch of the pair that had just started to discharge was set, both of its capacitors went back to
the reset level, and both comparators fired together. hit also rose after the sequencer had
sampled it. At tt_1v80_25 the least time from a strobe to the next clock edge had been 0.007 ns, and
at ss_1v62_m40 the loop needed about 5.4 ns. The benches ran only at the three corners, and the
conversion and wake-up figures were read from DONE without checking the code.

## 3 Fix

The loop is self-timed. A toggle in tref_delay, clocked by each strobe while run is high, selects
the discharging pair (dis_b), and each of its edges launches the next discharge. run is taken at
the strobe's edge, because the sequencer lowers it from the fifth hit a few gates later, and the
first version, which took run four inverters after the strobe, lost the sixth cycle at tt. dis_b
leaves the toggle four L=0.5 inverters late, so it cannot move while the time amplifier's strobe
pulse loads the role and reset latches. A shorter strobe pulse (L=0.25 inverters, 150 ps at tt)
was tried and did not set the reset latch. The pair that does not discharge stays in reset until
the other pair's replica crossing, released through two gates from the replica discharge latch.
The arbiter holds bit until the next strobe reloads it, and the sequencer counts the strobes in
flops clocked by hit and synchronises only the sixth.

The time_amp bench now runs 5.4 ns cycles and starts its first cycle 1.4 ns later, because the
longer reset overlapped its fixed residue edges at ss_1v62_m40, and the whole-circuit benches space
their conversions 60 ns apart, because at ss a conversion and its re-arming take about 53 ns.
