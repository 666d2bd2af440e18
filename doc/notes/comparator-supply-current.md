# Comparator supply current above 50 uA

## 1 Failure

The supply current averaged over the 4 ns cycle that holds one crossing, one reset and one switch
(`signoff sim signoff/tdc.toml comparator`, figure current_ua, the 10 uA bias current included) is
58.3 uA at tt_1v80_25, 32.3 uA at ss_1v62_m40 and 101.2 uA at ff_1v98_85, against 50 uA.

## 2 Cause

At tt_1v80_25 the quiescent part is about 34 uA (bias diode, PMOS diode and tail). About 9 uA charges the
20 fF load. The rest is crowbar current in the output chain. During the reset the input sits 6 mV
above the threshold, n2 rests near the first inverter's trip point and n3 moves slowly through the
following stages. At ff_1v98_85 the bias is 1.43 times typical and the tail mirror, at L = 0.5 um and
0.8 V across the tail, gives 41 uA instead of the 30 uA that scaling would give.

## 3 Fix

Open. A Schmitt trigger after the first inverter added 80 ps at tt without lowering the current. A
current-starved first inverter lowered it only to 92 uA at ff_1v98_85 and added 50 to 100 ps at tt.
