# Second START with long pulses

## 1 Failure

The first run of the new logic testbench reported failures = 2, both "second START overlaps the
first", for -150 ps and 470 ps converted with 20 ns START and STOP pulses and a second START 6 ns
after STOP.

## 2 Cause

A second START 6 ns after STOP falls inside a 20 ns START pulse, so it is no rising edge at all and
tests nothing. The testbench itself found the overlap.

## 3 Fix

The second START is combined with 1 ns pulses only (37.5, 162.5 and 292.5 ps), and the 20 ns pulses
are run on their own (87.5, 237.5, -150 and 470 ps). The testbench then reported failures = 0.
Icarus 13 also refused the first table of expected loop states as an unpacked array parameter, so the
table is written as a function.
