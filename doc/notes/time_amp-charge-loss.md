# Charge lost to the steering node

## 1 Failure

The first time_amp (one cascode, a closing switch and five opening switches on a shared node x) gave
a gain of 1.24 at tt_1v80_25 with the trim at code 0, so 2.00 was out of reach. A residue window of
200 ps raised the capacitor at 0.50 V/ns instead of 0.8 V/ns, and the slope fell as the capacitor rose
(transient of the block at tt with the window forced open).

## 2 Cause

The node x between the closing switch and the five legs, and the cascode drain above it, carry about
100 fF of junction and gate capacitance. They ride up with the capacitor during the window and stay
behind when the leg opens, so the charge reaching the capacitor is about C / (C + Cx) of the source's.
The 50 mV drop of each 8 um switch also pushed the shared cascode out of saturation near 1.1 V.

## 3 Fix

The charge source now feeds five switched cascode legs (one per capacitor and one to the dump)
straight from the drain of the 160 uA device, a node that the cascodes hold still. Each leg gate is
swung between vdda and the cascode bias by a driver whose low rail is that bias, decoupled by 1 pF.
The capacitance that remains on a capacitor is its own leg's drain, present during charge and
discharge alike. The reference diode got a matching cascode (XM4C), so the 16:1 ratio holds at the
source's low drain voltage. The discharge slices were scaled by 0.78 to centre 2.00 in the trim, because
the mirror node under the discharge switch follows the capacitor (see the sizing script).
