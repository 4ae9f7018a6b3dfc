Design review of the plan
=========================

The plan was read against the specification by reviewers who had no part in it and got only the requirements and the plan. Each finding below has a failing case that was worked through by hand, and the plan was changed before design work. The last column names the bench or run that now covers it, or says that the part is not built yet. Rows marked pending are listed in ``signoff/pending`` until their part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - A tri-state PFD of kit flip-flops gives up and dn pulses of 0.16 to 0.49 ns at zero error through its reset path. A dead-zone gate on each output passes both every cycle, so the pump is never silent and LOCKED never asserts.
     - The dead zone acts on the difference of up and dn, and is defined as the phase error at which the first pump pulse appears.
     - pfd bench at every corner: rows dz_narrow_min, dz_narrow_max, dz_gap and dz_silent_at_zero. Locked row helper_quiet on the loop bench.
   * - DR-2
     - high
     - After 64 quiet cycles the helper hands over with up to ±150 ps of error and 9 to 19 MHz of frequency error, beyond the subsampler's lock-in range, so the loop can slip a whole period and leave the dead zone.
     - Two dead-zone widths, the wide one at least 250 ps wider and selected with ss_en. FLL exits after 256 quiet cycles. The PFD uses the sampling edge.
     - Dead-zone rows on the pfd bench. The handover case belongs to the model bench, which is not built yet (pending).
   * - DR-3
     - high
     - A root-sum-square bandwidth spread hid the stacked case: low Gm, D and Kvco at slow give 3.85 MHz, the reverse at fast 6.08 MHz.
     - Every factor of the loop gain is a ratio or trimmed: Gm·R is a ratio of rppd resistors, A is trimmed, D is a duty-corrected hold phase, Kvco is held by the varactor bias and band choice.
     - Model bench rows bw_stack_min_mhz and bw_stack_max_mhz (pending, model not built). Factors measured now: sspd bench (gm_us, d_ratio), tuning bench (kvco_mhz_per_v).
   * - DR-4
     - high
     - A ΔVbe amplitude reference is PTAT, so the trimmed amplitude moves by −22% and +33% over temperature and the trim runs out of tail code at slow.
     - v_amp and v_preset come from a reference that is flat over temperature. The peak detector has a replica follower. The tail DAC has 5 bits.
     - amp_detect bench over temperature (pending, its sign-off bench is not built yet). Locked row cold_start (pending, model).
   * - DR-5
     - high
     - A Gm window that follows a 50 ±3% slicer duty spreads D by ±6.7%, and a delay-line window by ±40%.
     - The slicer has a duty corrector (50 ±1%). The Gm window is the hold phase of the duty-corrected clock.
     - sspd bench rows gm_window_min and gm_window_max, slicer bench rows slicer_duty_min and slicer_duty_max, at every corner.
   * - DR-6
     - high
     - A 40-cycle lock run settles only from a start error under about 0.5 MHz. A preset taken from a separate tuning fit misses by 2 to 5 MHz, because trapezoidal integration moves an 8 GHz tank by (ωh)²/12. A random divider state puts fdiv outside the dead zone most of the time.
     - The preset vtune comes from an open-loop secant search of the same deck with the same options and step, to 0.3 MHz. The divider starts in the state that centres fdiv on the sampling edge.
     - Loop bench row loop_start_error at every corner, beside the locked lock rows.
   * - DR-7
     - high
     - A 7.4 to 8.6 GHz tank covers only a ±10% capacitance shift, while the HBT junctions move more, and a tuning bench of the oscillator alone leaves out about 30 fF of tank loads.
     - Tank 7.25 to 8.75 GHz at typical in 32 bands. The tuning bench carries every tank load with both samplers clocked and the tail at its trimmed code.
     - Locked rows tank_low_edge, tank_high_edge and band_overlap on the loaded tuning bench.
   * - DR-8
     - medium
     - With 16 bands, a band accepted 44.8 MHz off at 0.6 V cannot reach 8 GHz at low Kvco. Trim after band search moves the tank. A loss of lock returns to FLL in the same band.
     - 32 bands of about 45 MHz, trim before a fine count of the chosen band and its neighbour, loss of lock and the FLL time-out return to BAND.
     - Tuning bench row band_reach (reach from 0.6 V less the search tolerance). The logic cases are pending until the logic is built.
   * - DR-9
     - medium
     - clk_logic samples up and dn at a fixed offset once every fourth reference cycle, so short pump pulses are missed every time.
     - A flop clocked by the pump pulse itself, cleared after a two-flop synchroniser, declared as an asynchronous crossing.
     - Pending until the logic is built. The loop bench already loads up and dn with such flops.
   * - DR-10
     - medium
     - The CI schedule was 35 minutes and the loop run's time per corner was a guess.
     - The loop runs start first, each on its own core. Their time is measured, and the two-run form stands in where one corner passes 30 minutes.
     - Loop bench row loop_cpu at every corner, and the times in the README.
   * - DR-11
     - medium
     - A weak-inversion Gm compresses about 18% at a 10° error, which moves the step response by about 7%.
     - A degenerated Gm, linear to ±0.25 V, with its measured large-signal curve in the model.
     - sspd bench (gm_us). Locked row step_agreement is pending until the model exists.

Second review
-------------

A second reading of the plan, with no simulation, found two more cases. Both concern the logic, which is not built yet, so each stands in ``signoff/pending`` with the rule it sets for that part.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-1
     - high
     - A 0.5 µs count resolves about 62.5 MHz at the oscillator while bands lie about 49 MHz apart, so the binary search can end one band away from the best one, and FINE, which measures only that band and its neighbour, then stops in NO_BAND on a good chip. A half step plus one fine count also exceeds the ±30 MHz acceptance.
     - FINE steps from the found band towards 8 GHz until the sign of the error changes and keeps the nearer band. It accepts half the largest band step plus one fine count (about ±40 MHz), which the tune window must reach (the tuning bench's band_reach row uses this tolerance).
     - Not built yet: logic bench cases over many divider phases, pending.
   * - SR-2
     - high
     - In LOCKED the reference stops. The logic clock is derived from it and stops too, so lock stays high and lol never sets while the pump drives vtune to a rail.
     - The lock output is gated asynchronously by the pump-pulse flop, so a caught pulse drops lock without a clock.
     - Not built yet: a logic bench case that stops the reference in LOCKED, pending.
