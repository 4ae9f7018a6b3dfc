# Loop bench: the restart at slow runs away from the first leg's lock point

At slow (commit 94f27f9, `signoff sim signoff/sspll.toml loop --corner slow`, schematic) the first leg's estimates settled at −131.7° (−131.1° to −132.7° over its last four periods) with the Gm gates holding −65.9 mV. The restart put its first edge there (−133.6°) and set the gates to the held voltage at which the detector deck's Gm curve gives no current, which at slow is +35.3 mV. In the settling periods the tank phase stayed within 0.5° of −133.5°, yet the detector sank a growing current (6.2 mV across R in the first period, 11.0 mV in the fifth), so the estimates ran from −159.7° to −167.0° (7.3° of spread) and the start error read 1.60 MHz. After the step the phase fell to −179.8° and was still returning at the end (16.1° of wander, start phase 40.8° against the settling estimate, model mismatch 223 % with a fitted gain of 1.54).

The two zeros disagree by about 100 mV of held voltage. At slow the pair's tails sit in triode and its common-mode gain equals its differential Gm (design review of the landings, LR-24), so the held voltage of zero current depends on the gates' common mode, which the detector deck sets differently from the loop. The restart then started the gates 100 mV from where the loop holds them at its own lock point, the window sank current, and the estimates followed the gates' slow return rather than the tank's phase. At tt the deck's zero is 0.8 mV, and the same restart kept its settling phase within 0.1° and its estimates within 3.1° (failure note "Loop bench: the settling periods' lock-point estimates drift").

The next attempt takes the gates' held voltage at the lock point from the first leg itself, from its gate voltage against tank phase over its later periods, instead of from the detector deck. It was not run before the end of this work, so the loop rows at slow stay unmet with the figures above.

## The named run read period by period

In the .ci/run of commit 6e9499e (schematic, today's filter with R 8.0 kΩ, C1 16 pF and C2 0.6 pF) the restart at slow again ran away: loop.settle_spread_deg 10.9, loop.start_error_mhz 0.943 and a phase wander of 72.5° over the last 20 periods. The raw files of that run's folder were read per reference period (tank phase at each sampling edge, tank frequency between edges, mean vtune and C1, the detector's charge per period as C1·ΔV(C1) plus C2·ΔV(vtune) with vtune averaged over one tank period at each edge, and the Gm gates' held difference from 0.3 to 1.5 ns after each edge).

| Leg (slow) | Tank phase at the edges | Tank frequency | Held difference | Detector current |
|---|---|---|---|---|
| first leg, periods 0 to 6 | 126.2° falling to 52.5° | 7.9920 to 7.9913 GHz | −158 to −39 mV | 1.49 to 0.50 µA |
| restart, settling periods | 91.4° to 89.5° | 7.9991 to 8.0004 GHz | not saved | 0.87 to 1.01 µA |
| restart, after the step | 99.6° rising through 180° to −151° | up to 8.0012 GHz | not saved | 1.14 µA and more |

The first leg never locked. It started from a preset that put the tank 8 MHz low, because the open-loop run that gives the preset holds the sspd off (ss_en low) and enabling the samplers and followers pulls the tank down by about 9.5 MHz at slow (2.7 MHz at tt). At 8 MHz the phase slips 11.5° a period, while the loop's proportional path gives only about 3.1 MHz per radian at slow (1.9 µA/rad over 8.9 kΩ at 186 MHz/V), so the leg slid towards the detector's unstable zero. Its first edge was also placed 100° from the lock point: the open-loop estimate from the samplers' first held level gave 126.9°, while the detector deck puts the zero at 227° (−133°) and the restarted leg was still heading there when it ended.

The lock point that the restart took (90.1°) is the mean of per-period estimates that ran from 160.7° to 61.8°, each the period's mid phase moved by its current over Kpd. That estimate assumes a linear detector. Far from lock the degenerated Gm pair saturates (about 1.2 µA at slow, 2.05 µA at tt, against Kpd of 1.9 and 2.57 µA/rad), so the estimate can never lie more than about 35° (slow) or 46° (tt) from the phase the leg sits at. The restart then sat 137° from the stable zero with the detector saturated, charged vtune by 1 µA a period, and pulled in through 180° over the whole restarted leg. The slower Kpd at slow makes the saturation reach nearer, but the loop itself behaved as expected from where it was started. The cause is the first leg's preset and first edge, and the estimate's linear detector.

## Attempts after the reading

1. Commit 1566129, `signoff sim signoff/sspll.toml loop --corner slow` (schematic, today's filter). The open-loop run now has the sspd enabled and the helper off, which gave 7.996479 GHz at a mean vtune of 0.60302 V (8.7 MHz below the 8.00466 GHz of the run with the sspd off) and a preset of 0.62216 V. The first leg's first edge goes on the detector deck's zero (227.5°), the detector's charge into C2 is taken from vtune's level over one tank period at each edge, and the varactor's bias string restarts settled (failure note "Loop bench: the tank drifts with the varactor's bias after the start"). The first leg then stayed within 20° of lock (tank phase −129.5° to −147.8°, 7.998 GHz) and its estimates ran from −131.2° to −137.2°, with a lock point of −137.86°. The restart at 0.63936 V gave settling estimates of −136.51°, −139.19°, −138.77° and −138.44° and these figures:

| Figure | Attempt 1 (slow) |
|---|---|
| loop.settle_spread_deg | 2.68 |
| loop.start_error_mhz | 0.199 |
| loop.start_phase_deg | 7.32 |
| lock_phase (phase_wander_deg) | 0.84 |
| vco_cycles_last20 | 640 |
| step_mismatch_pct | 19.3 |
| loop.gain_ratio | 0.816 |
| loop.lock_point_difference_deg | −4.14 |
| loop.transistor_ns | 212.1 |
| loop.cpu_min | 47.6 |

The spread comes from the first settling period alone, whose sample was 13 mV low (failure note "Loop bench: the settling periods' lock-point estimates drift").
