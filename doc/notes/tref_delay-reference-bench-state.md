# Reference trim found on a state the converter never has

## 1 Failure

In the transfer bench at tt_1v80_25 (`signoff sim signoff/tdc.toml transfer --corner tt_1v80_25`)
the codes rose about 5 % faster than T / 5 ps. They matched the ideal ones up to 57.5 ps and were
3 LSB high at 287.5 and 297.5 ps (transfer_typical 2.352 LSB, absolute_error_typical 3 LSB). The
reference trim search had chosen code 8 for an effective reference of 158.71 ps. A whole-circuit
run of two conversions with the delay-cell edges saved gave 153.25 ps in the first cycle, rising
to 155.1 ps by the sixth.

## 2 Cause

Two differences between the reference bench and the converter. The bench instantiated the blocks
without the top level, so the estimated wire loads and the kit buffers were missing. This moved
R to LEAD by 17 ps and C to LAG by 17 ps, which left Tref almost as it was. The larger part was
the ramp-source enable of the delay cell. The converter clears it in power-down and at every LEAD,
and sets it at each replica discharge start, so the source switches on about 1.5 ns before every
ramp and kicks its mirror gate pr. The bench started from an operating point in which the latch
had settled with the enable set, so its single ramp ran without the kick and took 4.2 ps longer.
The same bench started by a 175 ns transient from power-down gave R to LEAD 469.5 ps, the value of
the whole circuit, against 473.7 ps from the operating point.

## 3 Fix

The reference bench now runs the core inside the top level, with the kit cells, and starts with
the enable cleared by an initial condition, as power-down leaves it. At tt_1v80_25 (gain code 8,
plain ngspice on the schematic) it gave 154.07, 158.61 and 163.20 ps for codes 8, 9 and 10, and
R to LEAD 469.5 ps as in the whole circuit. A run costs about 17 s of CPU per code after 3 s of
reading the kit cells.
