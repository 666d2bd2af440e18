# Comparator delay of 1.2 ns at tt

## 1 Failure

The first cut (NMOS lvt pair into a PMOS mirror load, PMOS common-source second stage) gave a delay of 1.2 ns at tt_1v80_25 for a 0.4 V/ns input slope, against about 0.3 ns wanted and 0.7 ns allowed at ss_1v62_m40.

## 2 Cause

The mirror output node swung to within 40 mV of vdda while vin was above threshold, so it had to slew about 0.8 V from 20 uA before the second stage turned on. The regular pfet_01v8 loads also needed about 1.1 V of Vsg, which left the input pair almost no Vds at ss.

## 3 Fix

The first stage now has pfet_01v8_lvt diode loads on both sides with a 5 uA bleed each, so neither node cuts off, and the second stage mirrors both diodes 1.5 to 1 into one high-impedance output. The first output inverter is skewed toward the NMOS to trip early. The delay fell to 0.58 ns at tt and 0.65 ns at ss (build/work comparator delay deck, 20 uA tail). A 30 uA tail gave 0.51 ns at tt but was not kept, because of the current budget.
