# Comparator recovers slowly at the slow corner

## 1 Failure

After the capacitor has been reset 4 mV above the threshold for 1 ns and the input is switched to a
fresh capacitor 0.06 V above it, out must be low within 0.4 ns at ss_1v62_m40 and 0.25 ns at
tt_1v80_25. The bench (`signoff sim signoff/tdc.toml comparator`, figure recovery_ps) measured
475 ps at tt_1v80_25, 1509 ps at ss_1v62_m40 and 0 ps at ff_1v98_85, where out had already fallen
during the reset. After the reset alone out fell 2.83 ns later at tt_1v80_25 and 0.93 ns later at
ff_1v98_85, and it was still high 8 ns later at ss_1v62_m40.

## 2 Cause

Three effects add up at ss_1v62_m40. The bias current is 0.69 times its typical value, so the tail
carries about 14 uA. At 0.06 V of overdrive the soft pair leaves a difference of only about 30 % of
that to pull n2 down from the tail level of 1.2 V, which takes about 0.5 ns. The regular PMOS of the
first output inverter has a threshold near 1.1 V at -40 C, so it conducts only once n2 is below
about 0.4 V, and n3 then rises slowly.

An lvt PMOS in that inverter cut the recovery to about 1.0 ns at ss_1v62_m40 but drew crowbar
current at tt and ff, where n2 sits only 0.9 to 1.2 V below vdda, and it added 40 ps of delay at tt.
A current-starved first inverter was slower in both directions. A diode clamp on n2 helped at tt
but not at ss_1v62_m40, and it added 60 to 150 ps of delay.

## 3 Fix

The comparator gained a clear input, rst, which pulls n2 to vssa through an NMOS of W=0.84 while the
time amplifier holds the comparator inputs at vhold (its hold output, the same interval as the hold
switches). n2 then starts from the state that an input above the threshold gives, and out is low
within a few gate delays instead of after the mirror has slewed n2 down.

Before the clear, the time_amp bench at ss_1v62_m40 stopped in its first trim run: pair B's first
residue came 1.6 ns after the pedestal's crossing, its comparators were still high when the discharge
started, and the reset-dominant discharge latch lost the start (`signoff sim signoff/tdc.toml time_amp
--corner ss_1v62_m40`, "cycle 0: replica crossing 6572.4 ps lies outside its cycle"). With the clear
the same command ran to its end: gain 2.0406 at trim code 9, replica crossing 2313 ps. In the
comparator bench at ss_1v62_m40, with rst high over the dwell as in the time amplifier, recovery_ps
was 0 and the out-of-reset fall 0.41 ns; the delay at 100 mV was 974 ps.
