Design review
=============

The plan was read against the specification by reviewers who had no part in it and got only the requirements and the plan. Each finding below has a failing case that was worked through by hand, and the plan was changed before design work. The last column names the bench, row or test that covers it. A row that is not met yet, or a part that is not built yet, stands in ``signoff/pending`` with its reason.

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
     - pfd bench at every corner: rows dz_narrow_min, dz_narrow_max, dz_gap and dz_silent_at_zero, also run at the four crossings (doc/crossings.md). Locked row helper_quiet on the loop bench.
   * - DR-2
     - high
     - After 64 quiet cycles the helper hands over with up to ±150 ps of error and 9 to 19 MHz of frequency error, beyond the subsampler's lock-in range, so the loop can slip a whole period and leave the dead zone.
     - Two dead-zone widths, the wide one at least 250 ps wider and selected with ss_en. FLL exits after 256 quiet cycles. The PFD uses the sampling edge.
     - Model bench row handover_exits (starts at the edges of the narrow zone and at ±4 MHz, wide zone selected). The logic's FLL exit after 256 quiet cycles is a logic bench case.
   * - DR-3
     - high
     - A root-sum-square bandwidth spread hid the stacked case: low Gm, D and Kvco at slow give 3.85 MHz, the reverse at fast 6.08 MHz.
     - Every factor of the loop gain is a ratio or trimmed: Gm·R is a ratio of rppd resistors, A is trimmed, D is a duty-corrected hold phase, Kvco is held by the varactor bias and band choice.
     - Model bench rows bandwidth_stack_min and bandwidth_stack_max at every corner, pending while the sspd's spread over the corners stands (LR-37 to LR-39). Every spread is measured in the same run or read from the kit: Kvco's from the tuning slopes inside the band-search window, A's from one tail code step plus amp_detect's offset and half its bracket, D's from the detector run's window widths, and Gm·R's from the kit's rppd mismatch.
   * - DR-4
     - high
     - A ΔVbe amplitude reference is PTAT, so the trimmed amplitude moves by −22% and +33% over temperature and the trim runs out of tail code at slow.
     - v_amp and v_preset come from a reference that is flat over temperature. The peak detector has a replica follower. The tail DAC has 5 bits.
     - amp bench rows trimmed_swing_min and trimmed_swing_max at −40, 27 and 125 °C at every corner, and at the four crossings. Locked row cold_start on the model bench.
   * - DR-5
     - high
     - A Gm window that follows a 50 ±3% slicer duty spreads D by ±6.7%, and a delay-line window by ±40%.
     - The slicer has a duty corrector (50 ±1%). The Gm window is the hold phase of the duty-corrected clock.
     - sspd bench rows gm_window_min and gm_window_max, slicer bench rows slicer_duty_min and slicer_duty_max, at every corner. The slicer also at the four crossings.
   * - DR-6
     - high
     - A 40-cycle lock run settles only from a start error under about 0.5 MHz. A preset from a separate tuning fit misses by 2 to 5 MHz, because trapezoidal integration moves an 8 GHz tank by (ωh)²/12. A random divider state puts fdiv outside the dead zone most of the time.
     - The preset is found in closed loop on the same deck, options and step (see LR-1). The divider keeps its state from the first leg, so fdiv stays in the dead zone.
     - Loop bench row loop_start_error (the fit's residual at the restart) and the locked lock rows.
   * - DR-7
     - high
     - A 7.4 to 8.6 GHz tank covers only a ±10% capacitance shift, while the HBT junctions move more, and a tuning bench of the oscillator alone leaves out about 30 fF of tank loads.
     - Tank 7.25 to 8.75 GHz at typical in 32 bands. The tuning bench carries every tank load with both samplers clocked and the tail at its trimmed code.
     - Locked rows tank_low_edge, tank_high_edge and band_overlap on the loaded tuning bench, and the tuning bench at the four crossings. Planted fault band_bit must fail band_overlap.
   * - DR-8
     - medium
     - With 16 bands, a band accepted 44.8 MHz off at 0.6 V cannot reach 8 GHz at low Kvco. Trim after band search moves the tank. A loss of lock returns to FLL in the same band.
     - 32 bands of about 45 MHz, trim before a fine count of the chosen band and its neighbour, loss of lock and the FLL time-out return to BAND.
     - Tuning bench row band_reach. Logic bench cases pushed_band, lol_relock and fll_timeout.
   * - DR-9
     - medium
     - clk_logic samples up and dn at a fixed offset once every fourth reference cycle, so short pump pulses are missed every time.
     - A catch of every pump pulse, cleared after a two-flop synchroniser and declared as an asynchronous crossing. The first catch was a kit flip-flop clocked by the pulse and the second a NAND latch of kit cells (LR-28). Neither holds a short pulse, so a dynamic catch in pfd_dz replaces them (LR-41).
     - Catcher bench row catcher_missed at three corners, on the latch mapped onto kit cells and simulated on transistors (pending). The logic bench case pump_pulses counts 200 pulses of 20 to 300 ps in RTL, which has no pulse-width limit, so it checks the logic around the catch and not whether a short pulse is held. The flow's crossing report is not built yet (pending).
   * - DR-10
     - medium
     - The CI schedule was 35 minutes and the loop run's time per corner was a guess.
     - The loop runs start first, each on its own core. The loop stays whole on transistors, because the two-run form cannot show the 40-period lock rows (AR-3), and its cost is judged by its simulated nanoseconds (LR-33).
     - Loop bench row loop_transistor_ns at every corner, with the bench's CPU minutes printed beside it, and the CPU minutes by bench and the wall time of the named CI run in the README.
   * - DR-11
     - medium
     - A weak-inversion Gm compresses about 18% at a 10° error, which moves the step response by about 7%.
     - A degenerated Gm, linear to ±0.25 V, with its measured large-signal curve in the model.
     - The model bench measures the Gm's large-signal curve at each corner and the model uses it. Locked row step_agreement on the loop bench at every corner, tests/test_step.py.

Second reading of the plan
--------------------------

A second reading of the plan, with no simulation, found two cases in the logic.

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
     - A 0.5 µs count resolves about 62.5 MHz at the oscillator while bands lie about 49 MHz apart, so the binary search can end one band away from the best one, and FINE, which measures only that band and its neighbour, then stops in NO_BAND on a good chip.
     - FINE steps from the found band towards 8 GHz until the sign of the error changes and keeps the nearer band, accepting half the largest band step plus one fine count.
     - Logic bench cases fine_phases (16 divider phases) and pushed_band.
   * - SR-2
     - high
     - In LOCKED the reference stops. The logic clock is derived from it and stops too, so lock stays high and lol never sets while the pump drives vtune to a rail.
     - The lock output is gated asynchronously by the pump-pulse flop, so a caught pulse drops lock without a clock.
     - Logic bench case lock_without_clock.

Review of the first landing
---------------------------

The first landing put all twelve blocks on transistors and closed the loop at tt and slow. Its netlists, benches and waveforms were read against the plan, with short single-block runs at the corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - high
     - The open-loop preset read the tank while vtune still carried the start-up kick, at an arbitrary sampling phase and with ss_en low, so C1 started 7.6 mV short and the 40-period run ended with 8.7° of wander at tt and 23.9° at slow.
     - The preset is found in a closed first leg of 7 periods, which starts the sspd and pump from an operating point of the two with their enables high. Its vtune comes from the period frequencies on the oscillator deck's local slope, its lock point from the detector's current in each period, and the run restarts from a snapshot of every named node with C1, C2 and vtune at the fitted vtune.
     - Loop bench at every corner: row loop_start_error and the locked lock rows. tests/test_loop.py (restart, fit).
   * - LR-2
     - high
     - ref_clk drifted by 3 to 6 ps inside the loop deck, because the slicer's duty loop was settled in a deck of its own with another load.
     - The slicer's state comes from the running closed deck through the snapshot, and its slow nodes start from the slicer-alone run at the reference phase of the start, not as period means.
     - Loop bench row loop_ref_drift at every corner, tests/test_loop.py (reference drift, slicer state at the start phase).
   * - LR-3
     - high
     - At fast the closed deck had no operating point with ss_en high, and ngspice's transient operating point ran with no count limit until the bench's time limit.
     - Every named node is forced from a converged snapshot, so only device-internal nodes are solved, and the transient operating point is switched off in every loop run.
     - Locked rows lock_count and helper_quiet at fast on the loop bench.
   * - LR-4
     - high
     - The samplers pull the tank by 1.0 to 1.8 MHz/rad near the lock phase, against the loop's 5.1 MHz/rad proportional path.
     - Half-size hold caps, dummies and switches, a 35 fF attenuator and faster sampler drivers, so that each swap of sampler and dummy moves less charge that depends on the sampling phase.
     - Pulling bench row pulling_slope at every corner and at the crossings, tests/test_pulling.py.
   * - LR-5
     - high
     - At slow the sspd output cascode leaves saturation above about 0.85 V, so there is no lock solution near 0.9 V.
     - Wide-swing output stage for the 1.14 V rail, or a window narrowed by the varactor bias.
     - sspd bench rows kpd_low_min, kpd_low_max, kpd_high_min, kpd_high_max and lock_shift (Kpd and lock point at vtune 0.3, 0.6 and 0.9 V).
   * - LR-6
     - high
     - Kvco at the lock point is 1.16 to 1.2 times the 0.3 V chord, which put the bandwidth on the 6 MHz ceiling.
     - The tuning bench prints the local slope (±25 mV about the lock vtune), and the model uses the local slope.
     - Tuning bench figure kvco_local_mhz_per_v, model bench locked rows bandwidth_min, bandwidth_max and phase_margin.
   * - LR-7
     - high
     - Closing the preset switch dumps C1 onto the rppd string that also makes v_amp, so v_amp reads 10 to 19% low when TRIM runs.
     - v_preset is buffered and v_amp has its own string.
     - bias bench row vamp_at_trim at every corner and at the four crossings.
   * - LR-8
     - medium
     - The tail DAC mirrors the PTAT unit, whose full scale spreads 2.1 times over the crossings, and the top codes put 1.88 to 1.96 V on the HBTs fast and hot.
     - The tail is mirrored from the flat current, and the logic clamps the tail code.
     - Tuning bench row vce_max at the clamped top code at every corner and at the crossings. Logic bench case tail_clamp.
   * - LR-9
     - medium
     - The pump's up and down charges differ by up to 35% at the edges of the tune window.
     - Resize or cascode the sources.
     - pfd bench row pump_mismatch (vtune 0.3 to 0.9 V).
   * - LR-10
     - medium
     - The design decks biased the vco, dividers, buffer and amplitude detector from ideal sources that do not move with the corner.
     - Every bench is biased from ptat_bias, and the crossings are run.
     - Design decks in benches/ (make decks), and the sspd, pulling, tuning, model and loop benches at the four crossings in doc/crossings.md (make crossings).
   * - LR-11
     - high
     - The README gave figures that no run printed, and the generated table was edited by hand.
     - Every figure is what the named run printed, taken from signoff's own tables of that run, with its verdict.
     - tools/results_table.py and tests/test_tools.py. The README names the run.
   * - LR-12
     - high
     - The results table tool judged met and missed against the limits.
     - The status comes from signoff's table.
     - tests/test_tools.py (the status is signoff's own).
   * - LR-13
     - high
     - The tests passed with eight one-line bugs planted in how figures are assembled, and with the ngspice failure guards removed.
     - Known-answer tests of each figure's assembly, and a fake ngspice that prints an error and exits 0, writes a truncated raw file or leaves out a vector.
     - tests/test_sim.py, tests/test_measure.py and each bench's own tests (stub sessions).
   * - LR-14
     - medium
     - The loop was said to start 10° after the lock point, but the run printed −0.25° against it.
     - The start phase is printed against the lock point measured at that corner.
     - Loop bench rows loop_start_phase_min and loop_start_phase_max (7 to 13°).
   * - LR-15
     - medium
     - Datasheet mismatch figures came from decks that hold no mismatch, variant scripts were not committed, a measure was used unchecked, and decks named the kit by a machine path.
     - Commit what made each figure or drop it, check every measure, and name the kit through PDK_ROOT.
     - Design decks and make decks, doc/datasheet.md.

Review of the logic, model and corners
--------------------------------------

The third review read the landings of the logic, model and corners work, and ran the logic bench against planted RTL bugs. The planted bugs named here are patches in ``tests/cases/logic``, each applied to a copy of ``rtl/`` by ``python3 tests/logic/planted.py NAME``, which runs both builds of the logic bench there. That runner is not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-16
     - high
     - At tt the loop's first leg started 40° from lock, because its first edge came from a fixed guess (−176°) that predated the resized samplers while the detector's zero was near −114°. A recurrence fitted to the restarted trace reproduced it only with a 10° lock-point error.
     - The first edge is placed on the zero of the detector deck, run at the preset vtune before the first leg, because an estimate from a leg whose Gm pair saturates cannot reach a far lock point. The open-loop run has the sspd enabled, so its frequency includes the sspd's pull. A settling leg of 4 periods at the estimated lock point, with no step, gives the lock point.
     - Loop bench row loop_settle_spread (spread of the settling periods' lock-point estimates, at most 2°) at three corners. tests/test_loop.py (first edge, C2 charge, fit against the varactor gates) and tests/test_lock.py (spread). Failure notes "Loop bench: the restart at slow runs away from the first leg's lock point" and "Loop bench: the tank drifts with the varactor's bias after the start".
   * - LR-17
     - high
     - The restart kept the first leg's held gate difference, and the slicer's delay settled by 1 ps over three edges after the reference moved. The start error printed the fit's scatter, which cannot see the restart's own error.
     - The restart puts the first edge on the lock point, keeps every sspd node of the snapshot (taken in the tracking half), sets the varactors' bias string at its operating point and the slicer's nodes at the snapshot moment plus the shift. The start error is the residual frequency of the settling periods.
     - Loop bench row loop_start_error, as redefined, at three corners.
   * - LR-18
     - high
     - Judging the last 20 of 32 periods after a 10° start left the step's own tail in the window, so an ideal memoryless loop with these blocks gave 2.73° at tt and 3.03° at slow against 3°.
     - After the 10° step the run lasts 40 periods, of which the last 20 are judged.
     - Locked rows lock_typ_phase and lock_phase on the loop bench at three corners.
   * - LR-19
     - high
     - step_mismatch_pct measured the lock-point estimate, not the dynamics. A 2° error in the model's lock point alone gave 26 to 33% of the step.
     - The lock point comes from 4 settling periods with no step, the 10° step is applied to the reference inside the same run, and the model starts from the transistors' phase and frequency at the step. Both are judged against that lock point.
     - Locked row step_agreement at three corners. tests/test_step.py.
   * - LR-20
     - high
     - The detector had memory. The 25 fF hold capacitor shared charge with about 23 fF of gate through the transfer switch, and the attenuator's 150 kΩ bias recovered in 11 to 13 ns, so the first period passed 0.52 to 0.60 of a step. With that response the exact loop gain gave 50.8° of margin at tt, while the memoryless model printed 60.4°.
     - The samplers hold directly on the Gm gates behind npn13G2 emitter followers, whose base bias recovers in about 0.8 ns. The model takes the detector's measured step response at each corner as its transfer in z.
     - sspd bench row first_period_share (at least 0.9) at three corners, and the model bench's detector step with the locked phase_margin row. Failure note "sspd: memory of the detector and common-mode gain of the Gm".
   * - LR-21
     - high
     - The model bench stopped at tt in its hold-noise deck, because the gate and hold nodes had under 1 pS to any rail, and one failed .noise blanked ten model rows.
     - Every sspd node gets a noiseless 100 MΩ resistor to its own voltage of the tracking operating point, the stray ref_clk nodeset is gone, and the jitter estimate runs in a noise bench of its own.
     - Noise bench row jitter at three corners, model bench rows at three corners. Failure note "Model bench: no hold-noise operating point at tt with the resized samplers" (runs with and without the resistors). tests/test_noise.py.
   * - LR-22
     - medium
     - With tt running, bandwidth_stack_max was 6.19 MHz against 6. One tail code is 3.7% of swing, wider than the model's ±3% amplitude spread, which was a constant, and so were the window and Gm·R spreads.
     - The unity gain was re-centred near 5.0 MHz (loop filter R 8.0 kΩ and C2 0.6 pF) on the earlier sspd, and again on the follower sspd (R 10.45 kΩ) so that slow and fast lie inside 4 to 6 MHz. The window share D is taken from the step about the lock point, which the sspd bench's figure matches. A's spread is one tail code step plus the amplitude detector's offset, D's comes from the measured window widths, and Gm·R's from the kit's rppd mismatch, each at the corner.
     - Model bench rows bandwidth_stack_min and bandwidth_stack_max at three corners. The model document names each spread.
   * - LR-23
     - medium
     - The model's loop gain delayed the detector by half a period, while the pulser window is centred about 1 ns after the sample, and its own time-domain part used the window.
     - The loop gain is computed exactly at the reference rate with the measured window and the detector's response, and the time-domain part uses the same response.
     - tests/test_model.py: a memoryless loop at low bandwidth against the continuous-time result, two integrating loops against margins worked out by hand, and the time-domain ringing against the z-domain loop.
   * - LR-24
     - high
     - At slow the Gm pair's tail sources sat in triode, so the common-mode transconductance (16 to 23 µS) equalled the differential Gm (20 µS), and the incremental Gm was 36 µS on one side of lock and 15 µS on the other.
     - Long tail sources that stay saturated at slow.
     - sspd bench row cm_gain_ratio (at most 0.33) at three corners.
   * - LR-25
     - high
     - The sspd's output leaked 2.2 µA at vtune 0.3 V and −3.7 µA at 0.9 V at slow, which divided by Kpd was the measured lock shift and the missing lock point at 0.9 V.
     - One long PMOS source on the top rail feeds vtune all the time. The n side's mirrored current sinks it in the window and a fixed copy outside it, each through a pair of cascodes, so no switch connects vtune to another node.
     - sspd bench rows kpd_low, kpd_high and lock_shift at three corners. Failure note "sspd: output conductance of the pulsed output".
   * - LR-26
     - high
     - At slow the samplers reconnected 20 ps and the dummies 23 ps after their clock's midpoint, which moved 6 to 8 fC per swap and gave 1.11 MHz/rad. The pulling bench drove an ideal 50% reference.
     - Followers between the tank and the samplers, sampler and dummy clocks from one complementary driver, and the pulling bench's ref_clk from ref_slicer.
     - Pulling bench row pulling_slope at three corners, and the sspd bench's printed clock skew. Failure notes "sspd: skew between the sampler and dummy clocks" and "Pulling bench: ref_clk from the slicer".
   * - LR-27
     - high
     - The RTL allowed tail codes up to 31 while vce_max was judged at code 25. Code 31 puts 1.709 V on an HBT at fast and cold, against 1.6 V.
     - TAIL_MAX of sspll_ctrl is the clamp (26 since LR-48), and the tuning bench reads the highest code for its vce_max row from that parameter, failing when it cannot read exactly one value.
     - Logic bench case tail_clamp (asks for 31 and sees the clamp), which missed with the planted bug tail_clamp_31 (TAIL_MAX back at 31) in ``python3 tests/logic/planted.py``. Row vce_max at three corners on the tuning bench, not rerun on this branch. tests/test_logic_tail.py.
   * - LR-28
     - high
     - The pump-pulse catcher was a kit flip-flop clocked by the pulse, which needs a clock pulse of 112, 176 and 77 ps at tt, slow and fast, while the pump's narrowest pulse is 117 ps at tt. The RTL bench passed with 20 ps pulses only because RTL has no pulse-width limit.
     - A NAND set-reset latch, cleared after the two-flop synchroniser.
     - Catcher bench, row catcher_missed at three corners (``signoff sim signoff/sspll.toml catcher --corner X``). Unmet: 12, 15 and 7 of 28 intervals at tt, slow and fast, because the mapped latch holds only pulses of 70, 98 and 52 ps or more (failure note "sspll_ctrl: the pump-pulse latch misses pulses shorter than about two gate delays"). No planted bug was run against this bench, since the delivered latch already misses.
   * - LR-29
     - high
     - The logic bench passed with a loss of lock that returns to FLL in the same band, a count check that is always true, a pump pulse ignored in a count window, relock_on_lol ignored, FLL_QUIET cut to 16, FINE_TOLERANCE raised to 12 and the TRIM verify skipped.
     - Cases that drop lock on a small frequency offset with a silent pump, run with relock_on_lol low, time the FLL exit from the last pulse, put a band 4 and 6 fine counts off, and make amp_high fall during the verify.
     - Logic bench cases, each run once in ``python3 tests/logic/planted.py`` against the bug it must catch: lol_silent_pump missed with lol_to_fll and count_always_good, lol_hold with count_always_good, pulse_in_window_ignored and relock_ignored, fll_exit_timing with fll_quiet_16, fine_tolerance with fine_tolerance_12, and trim_verify_droop with trim_verify_skipped.
   * - LR-30
     - medium
     - The frequency counter decided the window's edges with one flop and the phase inside the period with others. With 30 ps of skew between them the fine count erred by −3 to +4 counts (about ±31 MHz).
     - The count and the Gray state come from one sampling event, a bank of flops on the logic clock.
     - Logic bench case skewed_edges (the counter alone, q[0], q[1] and fdiv skewed by ±30 ps against each other), which missed 4 of 160 windows, each by 4 counts, with the planted bug separate_sampling (the first counter), and also with count_at_wrap_only, in ``python3 tests/logic/planted.py``.
   * - LR-31
     - medium
     - The filter_swap fault named phase_margin, which had no figure at tt without the fault, so it could not be counted, and its entry had no name.
     - The fault is named filter_swap. It reran only the model bench until TRIM's replay made that bench long, and now reruns the noise bench, whose jitter row it fails.
     - The fault filter_swap at three corners.
   * - LR-32
     - medium
     - The crossing figures of the sspd, pulling, model and loop benches came from a commit before the samplers were resized, and the pump at the crossings was never run.
     - Rerun every crossing on the final circuits, name the commit of each row, and list the pump.
     - Not done yet: the crossings have not been rerun on the follower sspd and the re-centred filter. The open item stands in the pending list.
   * - LR-33
     - medium
     - The loop_cpu row gated CI on CPU minutes, which the same commit gave as 22.1 in one run and 34.5 in another.
     - The bench's cost is judged by the simulated nanoseconds of the whole-loop deck, and CPU minutes are printed beside it.
     - Loop bench row loop_transistor_ns (at most 220) at three corners.
   * - LR-34
     - medium
     - Datasheet block tables came from earlier commits and contradicted the named run, the README gave no tool versions, and crossing figures came from uncommitted copies.
     - One named run behind every table, versions in the README, and the signoff sim line for one bench.
     - README and datasheet. The crossing figures wait on LR-32.

Review of the plan's changes
----------------------------

The changes made to the plan after the third review were read once more, with short phase-domain calculations.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AR-1
     - high
     - A start error read from the first two periods after the 10° step holds the loop's own answer to the step, so a perfect preset read 0.37 to 0.52 MHz against 0.3.
     - The start error is read from the settling periods, where no step acts.
     - Loop bench row loop_start_error at three corners.
   * - AR-2
     - high
     - With each trajectory judged against its own settled phase and the model started at the transistors' offset alone, a model with 0.75 to 1.35 times the true loop gain passed the 20% row.
     - The model starts from the transistors' phase and frequency at the step, both are judged against the settling periods' lock point, and the loop gain fitted to the transistors' trajectory is printed against the model's.
     - Locked row step_agreement and loop bench rows loop_gain_ratio_min and loop_gain_ratio_max (0.8 to 1.2) at three corners. tests/test_step.py (gain fit).
   * - AR-3
     - high
     - An open loop, a first leg, a settling leg and a 40-period leg add to about 209 simulated ns, 28 to 35 CPU minutes, while a two-run form with 10 transistor periods cannot show the 40-cycle row.
     - One restart that settles and then takes the step inside the same run.
     - Loop bench row loop_transistor_ns at three corners, with CPU minutes printed.
   * - AR-4
     - high
     - An NMOS follower needs about 0.47 mA a side not to cut off at 7.8 V/ns, and its gain brings A to about 0.25 V/rad with a corner spread the trim cannot see. A steered tail leaves its sources to recharge at each window, so D moves with temperature.
     - npn13G2 emitter followers (gain near 0.97), an attenuator chosen for A near 0.3 V/rad, A measured at every corner into the stack, and a window that sets D with the tail's sources held.
     - sspd bench rows gm_window_min and gm_window_max and the model bench's stacked bandwidth rows at three corners.
   * - AR-5
     - medium
     - A count registered at the Gray wrap and sampled near it pairs the new state with the old count, 4 counts (32 MHz) off, for 5 to 10% of FINE's window edges.
     - The count is registered at the wrap and at mid-cycle, and the sampled Gray state chooses between them. A pulse during the catcher's clear is lost, which is harmless because the interval's first pulse was caught, so the catcher is judged per logic interval.
     - Logic bench case wrap_sweep (the counter alone, each window edge stepped through ±100 ps of every change of q, fdiv 200 ps behind or ahead), which missed 22 of 176 windows with the planted bug count_at_wrap_only and with separate_sampling in ``python3 tests/logic/planted.py``. The catcher bench judges each logic interval, with 6 pairs whose second pulse falls in the clear.

Review of the sspd, model and loop landings
-------------------------------------------

The fourth review read the follower sspd, the model and the closed loop on transistors, with the figures of the named CI runs and replays of the model on them. The findings about the sspd's spread over the corners, the pump and the pulse catch have circuit fixes in the plan that wait for later work, because the rest of the specification is built first.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-35
     - high
     - The model's Kpd was 2.892, 1.918 and 3.903 µA/rad at tt, slow and fast, while the same run's detector step gave 3.277, 2.247 and 3.905. A came from a sine fitted over the whole turn, and the held curve is steeper at the lock point. With the step's Kpd the model gives 6.63, 4.76 and 6.94 MHz, so bandwidth_max also misses at tt. loop.gain_ratio of 1.130 at tt equalled the Kpd ratio.
     - A and Gm come from the detector's step about the lock point, as D does, and the Gm's large-signal curve is scaled to the step's Gm. The loop gain is lowered to re-centre the bandwidth.
     - Locked rows bandwidth_min, bandwidth_max and phase_margin on the model bench and loop bench rows loop_gain_ratio_min and loop_gain_ratio_max at three corners. tests/test_model_gain.py (the model's Kpd is the step's within 2% on a flat-topped held curve, where a whole-turn sine reads low). Document "Phase-domain model", sections "The detector gain at the lock point" and "Loop filter".
   * - LR-36
     - high
     - The step comparison started the model from vtune read at the first edge after the step, on 12 to 13 mV of tank ripple. At slow it read 5.65 mV below the lock vtune against 1.53 mV for the mean over a tank period, and step_mismatch_pct read 24.6% where the mean gives 9.0%.
     - The model starts from the means of vtune and C1 over one tank period about that edge.
     - Locked row step_agreement at three corners. tests/test_loop.py (a DC level under 5 mV of 8 GHz ripple comes back as the level, the window is centred on the edge, and a garbled or short run fails).
   * - LR-37
     - high
     - The held swing A spreads 1.57 times from slow to fast at the same trimmed tank swing, because the followers and samplers lose more of the 8 GHz swing at slow and the trim acts on the tank ahead of both. This carries most of the bandwidth's spread and both stacked rows.
     - Trim the amplitude where the samplers see it, and bootstrap sampler and dummy so that their gate drive does not fall with the corner (AR-6, AR-8).
     - Not built yet: the sspd rework after the flow. Stacked bandwidth rows at three corners (pending). The sspd bench prints A at each corner.
   * - LR-38
     - high
     - The window opens after an rppd and cap_cmim delay and two inverters (479, 358 and 265 ps at slow, tt and fast), so D spreads ±5.5%.
     - Both window edges from matched gate paths off ref_clk with a small designed skew (AR-9).
     - Not built yet: the sspd rework. Rows gm_window_min and gm_window_max at three corners and the crossings (pending).
   * - LR-39
     - medium
     - The Gm read in the window is 37% and 11% above the degenerated DC Gm at slow and fast, because the pair's sources have not settled, so Gm·R is not the resistor ratio.
     - Hold the sources through tracking, landed with LR-37 because alone it widens the spread.
     - Not built yet: the sspd rework. The sspd bench's Gm against the DC Gm at three corners.
   * - LR-40
     - high
     - kpd_low (0.710 at slow) and lock_shift (23.2° at slow) come from the output's mean current, +0.77 µA at vtune 0.3 V and −0.55 µA at 0.9 V, not from a loss of gain. At 0.3 V the node below the cascodes leaves 94 mV across the cascode.
     - Lower the cascode bias and widen the output mirror so that the node sits near 0.13 V, and put the steering switches below cascodes that stay on.
     - Not built yet: the sspd rework. Rows kpd_low and lock_shift at three corners and slow_cold (pending).
   * - LR-41
     - high
     - The pump-pulse latch of kit cells holds only pulses of 70, 98 and 52 ps or more, so 12, 15 and 7 of 28 intervals are missed.
     - A dynamic catch inside pfd_dz on up and dn, precharged by the logic's clear, and the NAND latch leaves the RTL.
     - Not built yet: comes with the flow. Row catcher_missed at three corners (pending).
   * - LR-42
     - high
     - The withdrawn cascoded pump had a zero-current state, and the pump in use misses pump_mismatch with 17.0, 27.3 and 21.5%.
     - A start-up path for every bias loop, both idle branches into one node held at vtune by a buffer, and a replica branch that sets the up source.
     - Not built yet: the pump rework after the flow. Row pump_mismatch at three corners and the crossings (pending).
   * - LR-43
     - high
     - The whole CI run of 014c39f took about 220 CPU minutes by the benches' counts, and 390 under load, while CI has 120 minutes and a later machine may have 2 cores.
     - Faults aimed at short benches, sweeps cut to what the rows need, and a CPU budget for each bench and fault.
     - The README's CPU table by bench and corner of the named CI run (tools/cpu_table.py), and the budget lines that it misses in the pending list (ci_time, model_cpu, tuning_cpu, pulling_cpu). The band-bit fault fails the short bank bench's row bank_steps in place of rerunning the tuning bench.
   * - LR-44
     - medium
     - The model's Kvco came from the oscillator deck with ss_en low (204, 184 and 201 MHz/V), while the loop deck's own fit gave 222, 172 and 180.
     - Kvco is measured with the sspd enabled and sampling.
     - Model bench figures kvco_mhz_per_v (sampling) and kvco_plain_mhz_per_v, and the loop bench's step_loop_kvco_mhz_per_v with loop_gain_ratio_min and loop_gain_ratio_max at three corners. tests/test_model_sampling.py. The noise bench takes the same Kvco.
   * - LR-45
     - low
     - The README marked the noise bench's jitter estimate as schematic, the datasheet's amp_detect load and slicer figures were stale, DR-9 and DR-10 named a case and a row that do not cover them, and the crossings document listed as not run loop runs that its own rows show.
     - Model figures are marked as model, and the stale lines are corrected.
     - The README's From column marks the model and noise benches' rows as model (tools/results_table.py, tests/test_tools.py). The datasheet's amp_detect figures come from its design deck on the present divider, and its slicer and loop tables from the named CI run. DR-9 and DR-10 above and the document "Crossings" are corrected.
   * - LR-46
     - low
     - There are no wire loads on up and dn, q1 and q0 or the bias lines, the loop deck loads up and dn with kit flip-flops that the catcher no longer has, and the slicer-settling run loads ref_clk with a plain 60 fF.
     - Wire loads on every net between blocks, and each run loaded with its real neighbours.
     - Not done yet (pending case wire_loads).
   * - LR-47
     - medium
     - A generated clock on the divide-by-4 flop crashed CTS, a buffer after the flop is skipped by CTS, and lock can glitch when the registered lock and the catcher's clear change on the same edge.
     - The logic is clocked through a kit and2 gate enabled by a tie cell, with the generated clock on its output, declared crossings and a registered catch state before the AND.
     - Not built yet: comes with the flow (flow rows pending).
   * - LR-48
     - high
     - On the running tank amp_detect read each node's crest, lowered by the common mode, and TRIM ended in AMP_FAIL at slow.
     - Hold capacitor on a common-mode tap, TRIM_SETTLE 4, TAIL_MAX 26.
     - TRIM replay rows trim_amp_fail, trim_swing_min, trim_swing_max, trim_headroom.

Review of the plan's changes after the sspd landings
----------------------------------------------------

The changes that answer LR-35 to LR-47 were read by arithmetic on the project's own measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AR-6
     - high
     - With amp_detect on the follower outputs, TRIM runs while ss_en still cuts the followers' current, so amp_high never asserts and every corner ends in AMP_FAIL. Slow needs 1.09 times tt's tank swing, which moves the trim close to the tail clamp.
     - The followers, their bias and the sampler clocks get an enable of their own that rises in BIAS, ss_en gates only the window, and the trim's target puts slow near the middle of the tail codes.
     - Not built yet: the sspd rework. Then the model's cold start with the logic at three corners, and vce_max at the trimmed code.
   * - AR-7
     - high
     - The plan's loop numbers were stale, and with the measured spreads the top of fast's stack over the bottom of slow's is 1.54 against the 1.5 that the two stacked rows leave.
     - The loop gain is set from the step's factors and lowered to 0.75 to 0.85 of the first follower loop's, with Kvco held at lock and a tail step fine enough for A.
     - Model bench rows bandwidth_min, bandwidth_max and phase_margin at three corners (met), and bandwidth_stack_min and bandwidth_stack_max (pending until LR-37 to LR-39 land).
   * - AR-8
     - medium
     - A wider sampler switch and stronger drivers do not hold A, a plain bootstrap overstresses lv devices, and a sampler bootstrapped without its dummy loads the follower differently in each phase.
     - Sampler and dummy both bootstrapped, with a cascoded discharge path, and the largest terminal voltage of every device printed by the sspd bench.
     - Not built yet: the sspd rework. The sspd bench at three corners and pulling_slope.
   * - AR-9
     - medium
     - A gate-built window skew spreads over the corners, so a window that trusts sources settled within 300 ps reads unsettled sources, and the slicer's duty error with the skew's spread gives D −3.4/+3.1%.
     - Sources held through tracking and within 1% when the window opens, and D's budget includes the slicer's duty error.
     - Not built yet: the sspd rework. Rows gm_window_min and gm_window_max at three corners and the crossings.
   * - AR-10
     - high
     - The CI table summed to 214 CPU minutes with the faults' reruns before the pulling, sspd and pump benches and the extracted cell, and 210 ns at 10 s/ns is 35 minutes a corner.
     - A budget line for every bench and fault, 168 CPU minutes in all with the spur, the flow and the extracted loop.
     - The README's CPU table by bench and corner of the named CI run, against the budget lines of the plan.
   * - AR-11
     - high
     - The model bench locked a 2.5 ps-step tank, 55 mV above the circuit's lock, where Kvco is larger.
     - Step-corrected frequencies, checked at 1.25 ps, with the sspd sampling.
     - Rows bandwidth_window_min, bandwidth_window_max, phase_margin_window.
   * - AR-12
     - high
     - Oscillator decks held vtune on a bare 1 kΩ, whose ripple raised Kvco by up to a third.
     - The loop filter on vtune in every oscillator deck, as in sspll_core.
     - Model bench rows bandwidth_min and bandwidth_window_min.
