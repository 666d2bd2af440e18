..
   ------------------------------------------------------------------
   design_review.rst   review findings and what covers them
   ------------------------------------------------------------------

Design review
=============

The plan was reviewed by reading before any circuit was simulated. The findings below give the
failing case, its severity, the fix that the circuits carry, and the test or run that covers it. A
finding whose run has not been made yet says so in its last column.

1 Findings of the first review
------------------------------

The table lists the nine findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - blocks
     - At ss_1v62_m40 the replica crossing and R arrive about 2.0 to 2.5 ns after the clock edge,
       later than a bit read on the falling edge, so every code reads 21 or 42.
     - The arbiter latches the bit on a strobe, and each strobe starts the next cycle through a
       pair toggle in the core, so no clock edge lies inside the loop. The sequencer takes the bits
       in flops clocked by hit.
     - ``cycle_ns`` of the agree bench at every corner (longest strobe-to-strobe cycle),
       transfer_corners at ss_1v62_m40 and cold_absolute_error at 1.62 V and -40 C.
   * - DR2
     - blocks
     - START at 0 and STOP at 237.5 ps as 1 ns pulses. The arbiter resets when its inputs fall at
       1.2 ns, long before hit has passed two synchroniser flops, so the code reads 16.
     - START and STOP only start the discharges, as edge-set latches in the time amplifier. hit is
       held until the next discharge starts, and bit until the next strobe reloads it.
     - The transfer and agree benches drive START and STOP as 1 ns pulses through 50 ohm.
   * - DR3
     - blocks
     - A main capacitor compared with a replica reset one cycle later sees a different reset level
       (11 mV of droop shifts cycles 3 to 6 by 29 ps).
     - Each main capacitor has its own replica, and the two are reset together from one
       source-follower level. Each discharge stops at its own comparator's decision.
     - ``cr_pair_diff_ps`` of the time_amp bench, C - R of each pair in back-to-back cycles.
   * - DR4
     - blocks
     - A delay starved from the bias current scales as VDD / I, from about 96 to 232 ps over the
       corners, which a 4-bit trim of 4 ps steps cannot span.
     - The delay cell's current comes from a kit resistor and its load is a kit capacitor, so its
       delay tracks R times C. The trim spans the measured spread in steps of at most 8 ps.
     - ``delay0_ps`` and ``delay15_ps`` of the tref_delay bench at every corner.
   * - DR5
     - blocks
     - With the reference trimmed to 160 ps, a loop offset d of 10 ps puts the code-0 edge at
       T = d, a 1.25 LSB transfer error.
     - START and STOP start the discharges of the first pair, so the first cycle's edges pass the
       same discharge-and-compare path as every later cycle and carry the same d.
     - ``code_at_2p5`` (code 0) and ``code_at_317p5`` (code 63) of the agree bench at every corner.
   * - DR6
     - blocks
     - The replica had no path or slot for its pedestal, so R led C by 2 Tp at zero interval.
     - Each replica receives a zero-interval window from the same window and charge source, in a
       slot after its reset.
     - ``cr_zero_a_ps`` and ``cr_zero_b_ps`` of the time_amp bench at every corner.
   * - DR7
     - blocks
     - A 40 ps pedestal pulse is shorter than the 71 to 180 ps edge of the steering driver, so the
       charge is not linear in abs(y) near each transition.
     - The window is two series steering switches driven by full steps. The second one is turned
       off Tp after the later edge, with Tp at least three driver edge times at ss.
     - ``fold_dev_ps`` of the time_amp bench, the worst deviation of C - R from its fitted line for
       inputs of 0 to 10 ps.
   * - DR8
     - margin
     - The DNL shares added up to exactly 0.8 LSB with the fold and decision share at one sigma.
     - Design targets of 0.5 ps sigma for the arbiter and the window's fold, and shares of 0.45,
       0.15, 0.1 and 0.1 LSB.
     - arbiter_offset_sigma over 30 samples. The dnl row needs the model, which is not built yet.
   * - DR9
     - minor
     - Slopes, pedestal time and noise were stated at typical only.
     - Each figure is stated per corner.
     - Noise estimates from .noise are not run yet.

2 Findings of the second review
-------------------------------

The second review worked five cases through the plan by reading. The table gives what the
circuits and logic do about each, and what was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - blocks
     - With coincident window edges the first-edge gate is faster and the window longer. The
       zero-interval pedestal carries the stretch, a large residue does not, so the transfer of the
       time amplifier bends near zero input.
     - Confirmed in simulation (14 to 19 ps of stretch at tt). The window and its gate are gone:
       each edge switches its own charge source onto its own capacitor (architecture section 8).
     - ``fold_linearity_ps`` of the time_amp bench at every corner, held by the fold_linearity row.
   * - SR2
     - blocks
     - A second START or STOP edge after the first hit restarts a discharge and spoils the code.
     - The steering passes START and STOP only while arm is high and until the first strobe, and
       the discharge latches are set on edges, so a long pulse cannot restart a discharge.
     - ``second_edge_errors`` of the agree bench at every corner (a second START 6 ns after STOP,
       and 20 ns pulses), held by the second_edge row.
   * - SR3
     - blocks
     - No row holds the LSB to 5 ps, and an 8 ps reference step can leave it at 5.125 ps.
     - The transfer and agree benches print ``ideal_error_lsb``, the worst distance from
       T / 5 ps - 0.5 without a fit.
     - The absolute_error row (agree, every corner) and absolute_error_typical (transfer). The
       reference_step row comes with the corners issue.
   * - SR4
     - blocks
     - With CLK stopped when PD rises, pd never leaves its flop and the analog blocks stay on.
     - The sequencer asserts pd asynchronously from PD and synchronises only its release.
     - The power_down bench stops CLK 4 ns before PD rises and averages the saved analog supply
       current from 64 to 124 ns after.
   * - SR5
     - blocks
     - Intervals well above 320 ps give a mid-scale code, because a late hit reads as a 0.
     - Every cycle of an out-of-range input still ends in a strobe, and a loop whose sixth strobe
       has not come 16 clock periods after its first was seen ends with code 63.
     - The logic bench converts 1 ns (code 63) and -100 ps (code 0). On transistors,
       ``out_of_range_errors`` of the agree bench (470 ps, 1 ns and -150 ps at every corner), held
       by the out_of_range row.

3 Findings of the review of the revised architecture
----------------------------------------------------

The revised architecture (per-edge time amplifier) was reviewed by reading. The table gives the six
findings, what the circuits and logic now do, and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR10
     - blocks
     - A 0.90 V reset level cannot be reached at ss_1v62_m40, where an NMOS follower from 1.62 V
       tops out near 0.71 V, so the replica comparator stayed silent there.
     - The reset level is near 0.6 V. The hold follower's current is returned by a matched sink,
       so the level node carries only their mismatch.
     - ``vrst_v``, ``vthm_v``, ``vthr_v`` and ``replica_crossing_ps`` of the time_amp bench at
       every corner. The crossings run comes with the corners issue.
   * - DR11
     - blocks
     - The arming pedestal drives LEAD and LAG, which the arbiter sees; it decides, hit is latched
       and START and STOP are locked out.
     - The pedestal edge joins the leg-driver paths behind the arbiter taps. hit, strobe and bit
       are masked while ped is high and cleared when it ends, and pair A takes its fixed role.
     - Every whole-circuit run, whose first conversion follows an arming (transfer, agree,
       wakeup, throughput, power), and the arming case of the logic bench.
   * - DR12
     - blocks
     - A gap between the reset level and the threshold is discharged at a rate set by each
       capacitor's own value, so capacitor mismatch enters the fold.
     - The threshold followers are replicas of the reset follower and sit within 10 mV of it.
     - ``threshold_gap_mv`` of the time_amp bench at every corner. fold_offset_sigma over 30
       samples comes with the corners issue.
   * - DR13
     - blocks
     - Source mismatch times 2 Tp gives a sign-dependent offset of C - R.
     - X and Y are 80 um by 2 um sources; the sizing for 0.25 % sigma and the short Tp come with
       the mismatch runs.
     - fold_offset_sigma over 30 samples and wakeup_time; the mismatch rows come with the corners
       issue, so this finding is open.
   * - DR14
     - blocks
     - hit can be read before the bit is strobed, so a growing out-of-range residue gives 56 for
       470 ps and 7 for -150 ps at ss_1v62_m40.
     - hit is raised from the strobe, after the bit and role latches have captured.
     - ``out_of_range_errors`` of the agree bench at every corner (470 ps, 1 ns and -150 ps).
   * - DR15
     - blocks
     - The reference trim cannot have 2.5 ps steps and also cover the spread of d over corners
       and mismatch.
     - Not yet done: the comparators for d of at most 3 ps sigma at ss and the delay cell's
       corner spread of at most 20 ps come with the corners issue.
     - loop_offset_sigma, reference_step and absolute_error; the trim step is 4.6 ps today
       (``trims.txt`` of the transfer bench at tt).

4 Findings from the whole circuit
---------------------------------

The table gives the findings of whole-circuit runs and of runs outside the three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - WC1
     - blocks
     - At tt with 1.62 V and -40 C a strobe came after the clock edge that swapped the pairs, and
       no code was valid.
     - The loop is self-timed, each strobe toggling the pair while run is high.
     - cold_absolute_error and cold_conversion_time.
   * - WC2
     - blocks
     - At ff with 1.98 V and -40 C no reference trim code reaches 160 ps (129.66 ps at code 15).
     - None found after three attempts, because the trim step spreads 2.5 times over the corners.
     - reference_range_fast_cold, pending.
   * - WC3
     - blocks
     - At ss_1v62_m40 the first conversion after READY gave a wrong code: the comparator tails,
       fed by a quarter of ib, were still off.
     - Three quarter-ib legs and diodes bias each tail.
     - comparator_wake, wakeup_first_code, wakeup_first_conversion.
