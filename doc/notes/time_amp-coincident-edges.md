# Window stretch with coincident edges

## 1 Failure

With the switched cascode legs in place, the C - R transfer of the time amplifier bends near zero
input. At tt_1v80_25 and trim code 8 the runs of tdc/amplifier.py gave C - R of -4.0, 8.1, 34.4, 96.0,
162.8 and 227.2 ps for inputs of 0, 20, 40, 80, 120 and 160 ps, an incremental gain of 0.6 below 20 ps
against 1.6 above 40 ps. The line fitted through 40 to 160 ps meets zero input 35 ps below the
measured point.

## 2 Cause

The window opens on the first of its two edges, through a two-input gate that pulls up faster when
both inputs switch together. Edge timings at the gate outputs (same runs) moved by 14 to 19 ps
between an input of 0 and an input of 40 ps or more. Part of the shift (3 to 5 ps) is already on the
window inputs, through the shared gate lines of the input multiplexers. The zero-interval pedestal of
the replica has both edges coincident, so it carries the full stretch, while a large residue carries
none of it.

## 3 Tried

- Larger pull-up devices on the first-edge gate and a lighter load: the shift fell from 17 to 8 ps at
  the gate, 14 to 19 ps at the window.
- A pull-up limited by a series resistor, so that one or two inputs give the same edge: the shift was
  not reduced and the edges became slow.
- An early arbiter that selects the first edge through one transmission gate: metastability at zero
  input delayed the opening by up to 60 ps and the transfer became non-monotonic near zero.

None of these removed the stretch, and no trim can remove a kink at the fold, where every decision
is made. In the time_amp bench at tt_1v80_25 (trim code 0, `signoff sim`) the first circuit gave
C - R of 24.8, 77.8, 161.9, 252.0 and 337.2 ps for inputs of 0, 40, 80, 120 and 160 ps, and the
incremental gain below 10 ps was about 0.5. A line fitted over 0 to 160 ps hid a 13.9 ps bend.

## 4 Fix

The window and its first-edge gate are gone (architecture section 8). Each edge now switches its own
charge source onto its own capacitor: LEAD switches source X, LAG source Y, and one common end Tp
after the later edge stops both. The capacitor voltages differ by I times the interval, with no gate
that sees both edges, and the fold moves into the role latch, which picks which capacitor goes to
the main slice. The zero-interval pedestal slots of the replicas and their short resets went with
the window. In the time_amp bench at tt_1v80_25 (`signoff sim signoff/tdc.toml time_amp --corner
tt_1v80_25`, trim code 8, with the comparator clear) C - R was 2.24 |y| - 0.1 ps for y from -10 to
10 ps, without a kink at the fold, and the fold linearity was 1.30 ps against the project row's
0.5 ps. The local gain of 2.24 near y = 0 against 2.00 fitted over 0 to 160 ps is a separate
failure, and the worst deviation from that fitted line was 3.4 ps.
