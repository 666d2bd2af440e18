# Arbiter strobe delay

## 1 Failure

The first arbiter testbench run at tt_1v80_25 (`signoff sim`, bench arbiter) found no strobe edge, so
strobe_delay_ps could not be measured. With the clear fixed in the testbench, a transient of the
netlist at tt gave a strobe 730 ps after the later edge, against about 400 ps.

## 2 Cause

The strobe delay was a 20 um res_high_po (about 21 kohm) into a 4 x 4 um MIM capacitor, and the
falling RC node drove a minimum inverter, so the node took about 300 ps to reach the trip point and
the inverter output followed it slowly. The strobe latch then drove three output buffers from a
minimum NAND gate. The testbench itself also held clr high while lead and lag rose.

## 3 Fix

The hit NAND gate now drives a buffer into a 4 um resistor and a 3 x 2.5 um capacitor. The RC node
rises and trips an NMOS-heavy inverter (arb_det) near an NMOS threshold, which in plain ngspice
transients narrowed the ss to ff spread slightly against a plain inverter (from 1.59 and 0.73 of
the typical delay to 1.55 and 0.74). The latch NAND gates that drive the outputs are twice the logic
size. The testbench releases clr at 0.3 ns and asserts it again after lead and lag have fallen.

The strobe delay of the fixed netlist is shown below (`signoff sim`, bench arbiter, range over the
30 mismatch samples of each corner).

| Corner      | strobe_delay_ps |
|-------------|-----------------|
| tt_1v80_25  | 430.6 to 448.5  |
| ss_1v62_m40 | 651.0 to 683.0  |
| ff_1v98_85  | 327.2 to 338.8  |

Note that the window closes Tp after the later edge, so the allowance left at ff_1v98_85 is about
330 ps less Tp there.
