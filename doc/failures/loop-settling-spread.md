# Loop bench: the settling periods' lock-point estimates drift

The restart settles for four reference periods before the reference's step, and each period gives an estimate of the lock point from the detector's current: the period's mid phase moved by the current through R into C1, plus the current into C2, over Kpd. The spread of the four estimates must stay within 2°.

| Run (tt) | Restart | Tank phase at the settling edges | Estimates | Spread |
|---|---|---|---|---|
| 3021f55 | every node from the snapshot, gates set to the pair's zero | −121.6° to −125.2° | −128.4°, −126.4°, −123.0°, −121.8° | 6.61° |
| 0b38239 | the pair's other nodes solved afresh (failure note "Loop bench: the Gm gates left the lock point's voltage after the restart") | −129.0° ± 0.1° | −126.3°, −125.2°, −124.2°, −123.3° | 3.06° |

In the second run the tank phase did not move, yet the current through R grew from period to period (0.26, 0.76, 1.29 and 1.74 mV across R), so the estimates climbed by about 1° a period towards the phase that the loop later settled near. The restart sat at the first leg's lock point (−128.4°), about 4° below the settling periods' own estimate (−124.8°), and the detector's current does not reach its full value in the first period after a change of the sampled voltage. The hold capacitor passes only about half of each sample to the Gm gates through the transfer switch (design review of the landings, LR-20), and the estimates' steps (1.11°, 1.06° and 0.89°) shrink more slowly than that alone would give, so a slower settling of the pair's nodes after the restart, which solves them at DC, adds to it. The estimator takes the detector as memoryless, and the first leg's own estimates, which the restart uses, carry the same error.

A third attempt would correct each period's current for the detector's measured response (the share of a step that reaches the Gm current in each period), which the model bench is to measure, or restart from the settling estimate of a longer leg. With samplers that hold directly on the Gm gates, as the sspd's redesign has them, the first cause goes away. The figures come from `signoff sim signoff/sspll.toml loop --corner tt` on the schematic at the commits named in the table.

## The named run read period by period (tt)

In the .ci/run of commit 6e9499e (schematic, today's filter) the spread was 7.11° with estimates −9.92°, −3.75°, −3.73° and −2.81°. Read per period from the run's raw files:

| Leg (tt) | Tank phase | Held difference | Detector current | vtune less C1 |
|---|---|---|---|---|
| first leg, periods 0 to 6 | −71.6° to −76.4° | −193.5 to −196.3 mV | 2.04 to 2.06 µA | 12 to 16 mV |
| restart, settling periods | −30.2° to −23.2° | not saved | 1.29 to 1.04 µA | 3 to 7 mV |
| restart, 10 to 12 periods after the step | −7.8° | not saved | near 0 | 0.1 mV |
| restart, last 20 periods | −9.3° falling to −10.5° | not saved | 43 to 110 nA | 0.35 to 0.88 mV |

The first leg sat 68° from lock with the Gm pair saturated (the held difference and the current did not move for seven periods), because its first edge came from the open-loop estimate (−77.4°). Its linear estimate, −75° moved by 2.05 µA over 2.57 µA/rad, gave −30.0° with a spread of only 0.9°, so the estimates agreed with one another while all of them were 22° from the zero. The restart set vtune, C1 and C2 to the fitted vtune, and the held state, the slicer and vtune came out of the restart cleanly (vtune stayed within its ±4.5 mV tank-rate ripple of the restart value until the first edge, and C1 moved by 8 µV). The settling periods then pulled in from 22° away, and the first period's estimate carries the detector's partial response to a phase that moved by 1° in that period, which is where the 7° of spread comes from.

The zero of the detector's mean current lies at −7.9° in this run (10 to 12 periods after the step, where C1 stops moving). Later the phase sags to −10.5° with a growing current, and the tank keeps running 30 to 60 kHz below 8 GHz while vtune climbs 1.2 mV in 90 ns. This is the loop following a tank that drifts down by about 2.7 kHz/ns at fixed vtune. A type-2 loop lags such a ramp by R·C1/(Kvco·Kpd), which is 4.7° with these blocks, and this is the −5.0° of loop.lock_point_difference_deg. In the first leg the same drift was near 26 kHz/ns. Of the named nodes the band bank's off bits (bank4_p and bank4_n, on 200 kΩ pull-ups), the vco's tail and i_vco, and amp_detect's peak nodes were still moving at the restart. Which one drives the tank was not found in this work. The drift is the circuit's own start-up, which the bench inherits because the first leg starts the oscillator from its operating point 28 ns before the restart.

## Attempts after the reading

1. Commit 1566129, `signoff sim signoff/sspll.toml loop --corner tt` (schematic, today's filter), with the changes listed in the failure note "Loop bench: the restart at slow runs away from the first leg's lock point". The first leg started on the detector deck's zero (−15.7°), its estimates ran −1.1°, −5.3°, −6.6°, −7.1°, −7.2°, −7.2° and −7.0°, and the restart sat at −7.14°. The settling estimates were −5.59°, −8.29°, −8.48° and −8.60° (3.01° of spread, 2.68° at slow). The held difference after the first settling edge was 9.5 mV, against 23.7 to 24.7 mV after the next three at the same tank phase (−7.3° and −7.0°), and at slow the first sample was 13 mV low in the same way. About 14 mV at 274 mV/rad is the 2.9° of the first estimate. The first leg's own first sample, taken from the enabled sspd's operating point, was about 7 mV off in the same way. The restart had set the Gm gates to the pair's zero and solved the pair's other nodes at DC, while the snapshot lies in the tracking half, where the gates follow the samplers anyway. The other rows at tt in this run: start error 0.188 MHz, start phase 9.69°, phase wander 0.37°, 640 cycles, no helper pulses, 18.9 mW, step mismatch 23.7 %, gain ratio 1.42, 211.9 ns, 43.2 CPU minutes.
2. Commit 4e1a1fc. Every node of the sspd restarts from the snapshot, the gates included, and nothing is solved afresh. Run at slow and fast with the loop filter of R 10.45 kΩ (see the results below).

At slow (commit 4e1a1fc, `signoff sim signoff/sspll.toml loop --corner slow`, schematic, loop filter of R 10.45 kΩ) the settling estimates were −140.02°, −139.54°, −139.11° and −138.70°, a spread of 1.31°, so the first period's outlier is gone. What is left is a steady climb of 0.44° a period while the tank ran 0.8 to 0.35 MHz slow through the settling periods (start error 0.184 MHz). The other figures of that run: start phase 7.80°, phase wander 1.21°, 640 cycles, no helper pulses, 18.5 mW, step mismatch 24.7 % with a fitted gain of 0.993, ref drift 0.29 ps, 212.1 ns.

At fast (same commit and filter, `signoff sim signoff/sspll.toml loop --corner fast`) the estimates were 96.67°, 96.78°, 96.87° and 96.99°, a spread of 0.32°, with a start error of 0.170 MHz, a start phase of 8.62°, a phase wander of 1.63°, 640 cycles, no helper pulses, 19.5 mW, a step mismatch of 9.2 %, a fitted gain of 1.202 (against at most 1.2), 211.9 ns and 52.8 CPU minutes. The first leg at fast was still pulling in when it ended (estimates from 104.6° to 98.5°), and the restart at 99.14° lay 2.3° above the settling periods' lock point. tt has not been run with this commit.
