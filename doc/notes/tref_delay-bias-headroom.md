# Reference delay bias headroom

## 1 Failure

The first tref_delay testbench runs (`signoff sim`, bench tref_delay) gave delay0_ps = 168.5 at
tt_1v80_25, 385.8 at ss_1v62_m40 and 105.1 at ff_1v98_85. At ss_1v62_m40 every code was 2.3 times
its typical value and step_max_ps was 18.9.

## 2 Cause

The ramp current is a threshold-like voltage over XR1. That voltage is copied by the follower XMB7
from a stack of two diodes (XMB5, XMB6) fed by the PMOS mirror XMB4. With W = 4 um diodes and
standard-threshold PMOS mirrors the stack needed 1.56 V at tt and more at ss_1v62_m40, where only
1.62 V is available. The mirror and the follower left saturation, so XR1 saw 0.36 V instead of
0.6 V and the ramp current fell by 40 %.

## 3 Fix

The stack diodes and the follower now run at gm/ID = 20 (W = 25 and 50 um, L = 1 um), which
lowers each VGS to about 0.6 V, and the PMOS mirrors XMB3, XMB4, XMB8 and XMD1 are pfet_01v8_lvt.
The results of plain ngspice transients with the kit's corner files are shown below.

| Corner      | Voltage across XR1 | Reference current |
|-------------|--------------------|-------------------|
| tt_1v80_25  | 0.602 V            | 20.2 uA           |
| ss_1v62_m40 | 0.637 V            | 20.0 uA           |
| ff_1v98_85  | 0.559 V            | 20.6 uA           |

The reference current barely moves because the resistor and the voltage both rise at ss_1v62_m40.
The delay is therefore set by C over a nearly constant current, with the trip point of the
detector near vdda/2, which shortens it at the low supply of ss_1v62_m40.
