# Reference delay ramp start

## 1 Failure

With the bias fixed, the tref_delay testbench still spread far over the corners. The runs gave
the figures below (`signoff sim`, bench tref_delay, ramp source of 12 x 20 uA switched in series).

| Corner      | delay0_ps | delay15_ps | step_max_ps |
|-------------|-----------|------------|-------------|
| tt_1v80_25  | 105.0     | 192.1      | 6.0         |
| ss_1v62_m40 | 194.3     | 354.4      | 11.0        |
| ff_1v98_85  | 66.5      | 122.2      | 3.9         |

No trim code reached 160 ps at ss_1v62_m40 or at ff_1v98_85.

## 2 Cause

The source XMD1 sat behind the ramp switch XMD2, so its drain node ns was held at vdda between
edges. When r rose, the charge on ns (about 20 fF of drain junctions) was dumped onto the ramp, and
the current only settled while the ramp was already rising. The ramp slope between 0.3 and 0.6 V
implied an effective capacitance of 30 fF at tt, 56 fF at ss and 18 fF at ff, against about 45 fF
drawn. The dump depends on vdda and on the switch thresholds, not on R and C.

## 3 Fix

The source is now steered. A second switch XMD4, driven by the complement of the ramp switch,
takes the current into a sink (XMD5) from the discharge start (start_r) until lead rises, so ns
has settled before r arrives and the ramp starts at the full current. XMD5 opens the sink outside
that interval, so the 480 uA flows only for the 1 to 2.5 ns of each cycle. Both switches are
pfet_01v8_lvt to keep the source saturated at ss_1v62_m40, and the source has 24 copies of the
reference. The enable latch is set through a tap inverter that the stop path repeats, because a
latch input on the start path alone skewed start_m against start_r by up to 6.7 ps at ss_1v62_m40.

The runs of the fixed netlist are shown below (`signoff sim`, bench tref_delay).

| Corner      | delay0_ps | delay15_ps | step_max_ps | start_skew_ps |
|-------------|-----------|------------|-------------|---------------|
| tt_1v80_25  | 119.3     | 190.5      | 4.87        | -0.21         |
| ss_1v62_m40 | 136.6     | 248.6      | 7.71        | -0.31         |
| ff_1v98_85  | 124.9     | 176.4      | 3.51        | -0.13         |
