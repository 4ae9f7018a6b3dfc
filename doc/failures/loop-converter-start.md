# Loop bench: the converter dropped a clock at the start of the first leg at slow_cold

The loop bench at the crossing slow_cold (`signoff sim crossings/crossings.toml loop --corner slow_cold`, commit 3737734, schematic, one core) found band 5 and tail 19, and its first leg ran from vtune 0.41504 V with its first edge on the detector's zero (239.9°). The leg never locked. Its period frequency rose from 8.011181 to 8.033991 GHz, vtune rose from 0.418 to 0.641 V, and the detector's zero estimates ran once round the circle (−106.2° to −9.6°). The restart then took a lock point of −108.28° and a vtune corrected by −235 mV to 0.40606 V.

Read period by period from first_leg.raw, the tank and the three CML stages ran at their rates from the start, but the cml2cmos output (div3_cmos) rose at 0.584 ns and next at 2.504 ns, and its following periods were 1.076, 1.036, 1.013 and 1.001 ns. div4 lost two clocks, so fdiv's first period held 48 tank cycles instead of 32 and fdiv came about 2 ns after every sampling edge from then on. The helper pump saw that as a slow tank and fired up for about 1.8 ns in every period from 6.32 ns, which drove vtune up by about 30 mV a period.

The converter's coupling capacitors hold the offset of the last CML stage's common mode from the trip point of the converter's inverters. Over the leg each sense node settled 110 and 113 mV below its input at slow_cold, against 1.5 mV at tt and 70 mV at slow_passives_fast. The first leg forced both sense nodes from the open deck's operating point (first_leg.sp, lines 213 and 214: `.ic v(xcore.xcmos.sense_n)=0.92` and `.ic v(xcore.xcmos.sense_p)=0.3`). Those come from the divider's fixed start state in the operating-point deck (operating_point1.sp, line 28), which puts the inputs at 0.29 and 0.94 V and so leaves the capacitors with 10 and 20 mV. With about 42 kΩ and 54 fF the capacitors charge over 2 to 3 ns, and at slow_cold the inverters missed a clock while they did. At slow_passives_fast the converter's edges moved by 50 to 80 ps in the same way but no clock was lost, and at tt the start state is right.

The first leg now starts each sense node at its input's start voltage plus the offset that the open-loop run ended with, the mean of sense less input over the last whole period of the divider's last stage. From the first 5.2 ns of the slow_cold first leg that offset reads −116 and −122 mV, within 9 mV of the settled values. The open-loop run still starts from the fixed state. Its fdiv timing is read at fdiv's first rise, before the first missed clock, and its frequency comes from the tank.

## The rerun at slow_cold

With this start (commit 5511f94, `signoff sim crossings/crossings.toml loop --corner slow_cold`, schematic, one core) the converter's periods were 0.894, 0.947, 1.025, 1.032 and 1.014 ns and then 1.00 ns, fdiv held 32 tank cycles in every period, and neither up nor dn pulsed in the first leg or in the last 20 periods of the restart. At tt the start moved no loop figure by more than 0.003 (sense nodes 1.4 mV below their inputs).

The leg still did not lock, for a second reason. It started 11.2 MHz above 8 GHz and ended 8.8 MHz above it (8.011181 to 8.008826 GHz, vtune 0.418 to 0.406 V), so the phase slipped about 13° a period and the zero estimates ran from −106.2° to −45.8°. The preset comes from the open-loop run's 8.031742 GHz at 0.60328 V and the tuning deck's chord of 168.6 MHz/V from 0.6 V. Between the open-loop run and the leg's last period the loop deck tunes by only 116 MHz/V, and between that period and the restart (0.349 V, 8.0057 GHz) by about 46 MHz/V, against 145 MHz/V that the tuning deck gives at 0.436 V. The tuning deck runs with ss_en low and sits 9 MHz below the loop deck at 0.6 V. Band 5 was chosen as the band nearest 8 GHz at 0.6 V in that deck (+23.8 MHz, band 6 at −27.6 MHz), so with the sspd enabled the lock lies near the flat bottom of band 5's tuning range.

| Figure (slow_cold) | Commit 3737734 | Commit 5511f94 |
|---|---|---|
| vco_cycles_last20 | 643 | 640 |
| phase_wander_deg | 335.3 | 182.7 |
| helper_pulses_last20 | 20 | 0 |
| step_mismatch_pct | 1772.8 | 261.3 |
| settle_spread_deg | 102.3 | 28.5 |
| start_error_mhz | 2.288 | 7.245 |
| start_phase_deg | −61.0 | 57.1 |
| gain_ratio | 0.588 | 0.960 |
| lock_point_difference_deg | −149.2 | −39.6 |
| transistor_ns | 212.4 | 212.2 |
| cpu_min | 48.2 | 50.4 |

The next step is the band. Either the band search sees the tank as the closed loop does (ss_en high), or the loop bench moves to the neighbouring band when its open-loop run puts that band nearer 8 GHz. Neither was tried here.

At fast_hot_low the same bench (commit 5511f94, `signoff sim crossings/crossings.toml loop --corner fast_hot_low`, schematic) read the sense nodes 44 mV above their inputs and gave the figures of the known case again: 640 cycles, phase wander 6.71°, no helper pulse, step mismatch 48.2 %, settling spread 1.63°, start error 1.17 MHz, start phase 14.04°, fitted gain 0.72, 211.7 ns, 42.1 CPU min. Its first leg ran from 8.004121 to 8.002874 GHz while vtune fell from 0.48013 to 0.46658 V, about 92 MHz/V, while the fit took the tuning deck's 168.4 MHz/V, so the restart vtune left the settling periods 1.15 MHz above 8 GHz. That points to the same gap between the tuning deck and the loop deck as at slow_cold.
