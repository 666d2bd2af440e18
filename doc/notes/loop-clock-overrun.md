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

## 4 Results and what still fails

In the CI run of 3fad937 the cold bench gave codes 4, 20, 36 and 53 for 22.5, 102.5, 182.5 and
262.5 ps (trim codes 6 and 9), 1 LSB from T / 5 ps at worst, and DONE 39.48 ns after STOP at the
slowest. The agree bench at ss_1v62_m40 gave codes within 0.981 LSB of a fitted line and DONE within
43.49 ns, and its longest in-range cycle was about 5.9 ns. Codes there still lie up to 2 LSB from
T / 5 ps. Outside CI, during the repair, `signoff sim` of the cold bench's four intervals at the
twelve crossings of tt, ss and ff with 1.62 and 1.98 V and -40 and 85 C gave six strobes and DONE in
every conversion. Only ss with 1.98 V and 85 C was run again after the arbiter's settle change, and
gave 4, 20, 36 and 52. The codes missed by more than 1 LSB only at ff with -40 C, where no
reference code reaches 160 ps, and at ss with 1.62 V and 85 C (262.5 ps read 50).

The same CI run showed that the agree bench's 60 ns spacing was too short after its out-of-range
inputs at ss_1v62_m40. There a 1 ns input gave DONE 62.5 ns after STOP, its cycles lengthening to
10.6 ns as the fuller capacitors left their sources' headroom, and READY came back after the next
START (-150 ps), which was lost. The bench now leaves 90 ns after each out-of-range input, and in
the CI run of a1c94be -150 ps read 0 at ss. The wakeup bench's second conversion came while the
first, 56 ns long at ss, was still re-arming, so it now follows 80 ns after the first; in the same
run the first conversion after wake-up at ss read 12 for 162.5 ps and the second 32.
