# Loop bench: CPU time beside the restarted leg

The loop bench is the longest bench of the sign-off (42.8, 45.0 and 51.5 CPU minutes at tt, slow and fast in the .ci/run of commit bef9899). Most of it is the restarted leg, whose length the verification plan fixes: 4 settling periods, the 10° reference step and 40 more periods, about 177 ns of the whole loop. The rest was looked at deck by deck, with every figure still measured in the same run.

| Deck (tt, commit bef9899) | Simulated | CPU |
|---|---|---|
| restarted_leg | 177.4 ns of the loop | 1744 s |
| first_leg | 29.1 ns of the loop | 340 s |
| band search and tail trim (tuning decks) | 10 runs | 115 s |
| detector, six phases at two periods each | 54.3 ns of the sspd | 96 s |
| detector_step | 50.3 ns of the sspd | 92 s |
| slicer_settle | 300 ns of the slicer | 62 s |
| open_loop | 5.2 ns of the loop | 62 s |
| kvco | 3 points of the tuning deck | 21 s |
| operating_point0 | one 3 ps step of the loop | 15 s |
| whole bench | | 2570 s |

## Changes

**Detector at one period a phase.** The loop bench now takes the detector and its step about the lock point through the model bench's own detector_figures. That function reads each of the six phases after one period, and reads them again with two periods a phase (and a longer step) only when the step shows that the detector keeps more than 1 % of a step past its first period. The sspd's step shares in the kept runs are 1.002, 1.001 and 0.998 in the first period at tt, slow and fast, so no corner reruns. The detector deck goes from 13 to 7 periods of 4 ns (54.3 to 30.3 ns at tt).

The kept detector.raw of each corner holds both readings, because the first period of each phase there is exactly the one-period deck's reading (the phase before it is the previous point's). Read over the first periods instead of the second, the figures change as follows.

| Detector figure | tt | slow | fast |
|---|---|---|---|
| lock phase | +0.13° | +0.16° | +0.02° |
| held swing A | +0.02 % | +0.19 % | −0.14 % |
| Kpd from the mean current | +0.39 % | +0.17 % | +0.38 % |
| window start | +0.03 ps | +0.07 ps | −0.00 ps |

The lock phase places the first leg's first edge, so the whole run moves a little. The model takes D and its response from the step, which is unchanged.

**First leg 0.1 ns shorter.** The first leg stopped 0.4 ns after its last sampling edge, the margin of the restarted leg. Its figures read at most half a tank period past that edge, and the fit needs two tank crossings after it, so it now stops 0.3 ns (2.4 tank periods) after it. Read from the kept first_leg.raw at tt with 0.1 ns cut off, every restart figure and every forced node voltage is identical. Cut by 0.2 ns, the reference shift moves by 2e-6 ps through the median tank period, and at 0.3 ns the leg loses its last edge.

## Result at tt

`signoff sim signoff/sspll.toml loop --corner tt` (schematic, one core, with other runs beside it) on commit b2e0178 against the kept run of commit bef9899:

| Figure | Before | After | Change |
|---|---|---|---|
| vco_cycles_last20 | 640 | 640 | 0 |
| phase_wander_deg | 0.5592 | 0.5541 | −0.0052 |
| helper_pulses_last20 | 0 | 0 | 0 |
| power_mw | 18.883 | 18.883 | 0 |
| step_mismatch_pct | 10.107 | 10.095 | −0.012 |
| settle_spread_deg | 0.0195 | 0.0155 | −0.0039 |
| start_error_mhz | 0.1842 | 0.1851 | +0.0010 |
| start_phase_deg | 9.650 | 9.630 | −0.020 |
| gain_ratio | 1.1306 | 1.1303 | −0.0002 |
| ref_drift_ps | 0.0745 | 0.0743 | −0.0001 |
| lock_point_difference_deg | −0.508 | −0.503 | +0.005 |
| first_placed_deg | −15.657 | −15.440 | +0.217 |
| transistor_ns | 211.946 | 211.846 | −0.100 |
| detector deck | 54.3 ns, 96.2 s | 30.3 ns, 41.7 s | −24.0 ns, −54.5 s |
| first_leg deck | 29.146 ns, 339.5 s | 29.046 ns, 252.5 s | −0.1 ns |
| cpu_min | 42.84 | 38.99 | −3.85 |

Every row keeps its state. The first edge is placed 0.22° later (the detector's lock phase in the run moved from 344.3° to 344.6°), and the lock rows move by at most 0.02° of phase and 0.012 % of the step. Most of the drop in cpu_min is the machine's load: the first leg took 87 s less for 0.1 ns less, and the unchanged detector_step deck took 22 s less. The saving that the changes own is 24.1 ns of simulation, about 40 to 55 s at tt.

The same command on commit 5511f94, which also starts the converter's coupling capacitors from the open-loop run (failure note "Loop bench: the converter dropped a clock at the start of the first leg at slow_cold"), moved no row figure by more than 0.003 from the run above (step_mismatch_pct 10.097, start_phase_deg 9.631, phase_wander_deg 0.5537, start_error_mhz 0.1852, gain_ratio 1.1304, transistor_ns 211.846, cpu_min 38.72). Its detector deck took 50.5 s.

## Not changed

- The slicer's settling run. Its slow nodes still move at 300 ns. Taken at 260 ns they differ from the 300 ns values by up to 0.1 mV (avg and ctl), and at 240 ns by 0.21 mV, and they feed the slicer's start in every later run. The kept files cannot show that the lock rows move by less than their resolution for that, so the run keeps its 300 ns.
- The first leg's seven periods. The fit uses periods 3 to 6, and the first three are the pull-in, so dropping any moves the restart.
- The open-loop run. Its frequency and mean vtune are read from 1.5 to 5.2 ns, and the slicer's state for the first leg is taken up to about 4.9 ns.
- The kvco deck's point at 0.6 V. The tail trim runs the same band at 0.6 V, but with its own settling time, window and start kick, so its frequency is not the same measurement.
- The detector step. Its length and settling periods are the model bench's, and the loop bench keeps them so that both benches measure the detector the same way.

## The sampling Kvco deck and the restart's margin

The step comparison now takes Kvco from the oscillator deck with the sspd sampling (two points of 8.55 ns at 2.5 ps), which the loop bench did not run before. The tuning deck's three points stay, because the preset's chord and the tuning fits of the first leg and the settling periods use them. To make room, the restart now stops 0.3 ns after its last sampling edge, as the first leg does. Its figures read at most half a tank period past that edge and need two tank crossings after it.

| Deck (`signoff sim signoff/sspll.toml loop --corner tt`, schematic) | 16bf99b | 22db8b7 |
|---|---|---|
| restarted_leg | 923.1 s | 873.1 s |
| first_leg | 172.5 s | 155.8 s |
| kvco_sampling | not run | 46.4 s |
| detector and detector_step | 64.1 s | 78.6 s |
| open_loop | 37.5 s | 26.8 s |
| slicer_settle | 29.9 s | 30.4 s |
| band search, tail trim, their operating points and the tuning slopes | 63.3 s | 52.2 s |
| transistor_ns | 211.846 | 211.746 |
| cpu_min | 21.79 | 21.30 |

Both runs shared the machine with two other loop runs. The lock rows of 22db8b7 moved a little (phase wander 0.553 to 0.532°, settling spread 0.016 to 0.056°), because the detector decks now run at the sampling deck's swing and the lock-point estimates take the step's Kpd, which moves the first edge and the restart. The saving that the margin owns is 0.1 ns of the whole loop, about 0.5 s, so the bench now costs about 40 s more CPU than before at each corner, the sampling deck's. The final runs on commit 4755979, with the re-centred filter, took 20.82, 22.52 and 23.43 CPU minutes at tt, slow and fast for 211.746, 211.910 and 211.693 ns, three loop runs at once on the shared machine.

Outside the 40 periods after the step, the whole-loop deck holds the open-loop run (5.2 ns), the first leg (7 periods, about 29 ns), the probe (0.2 ns), the restart's lead to its first sampling edge (about 1 ns) and its 4 settling periods. None of these was shortened further, for the reasons given above and because the plan fixes the settling periods.

