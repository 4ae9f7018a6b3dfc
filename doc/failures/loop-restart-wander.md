# Loop bench: phase wander after the restart at tt

The restarted leg judges the last 20 of 32 reference periods. Four runs at tt missed the 3° limit:

| Run | First leg | Wander | Start phase | vtune over the restarted leg |
|---|---|---|---|---|
| second trial | edges drifting 170 ps, fit off | 65.9° | 16.0° | 0.620 to 0.655 V |
| third trial | edges drifting 52 ps | 19.9° | 14.3° | 0.626 to 0.647 V |
| fourth trial | slicer from the open-loop run | 19.7° | 14.7° | 0.629 to 0.645 V |
| fifth trial | as the fourth, with the restart probe | 15.0° | 9.6° | 0.625 to 0.644 V |

In the fourth trial the first leg had settled to within a few degrees (−163° to −167° over its last six edges) and its fit left 0.04 MHz at the restart vtune. After the 10° start (14.7° with the tank's step) the phase still ran from −150° to −193° over 90 ns and turned back only slowly, while vtune climbed 16 mV. The tank's amplitude was still falling (0.876 V to 0.852 V over the first leg, 0.851 V at the end of the restarted one), and the oscillator drifted down by about 1.5 MHz over the leg, so C1 had to follow it through the loop's slow integral path (R C1 = 144 ns). The restart fixes the preset but cannot settle the oscillator's own slow states, which are taken as they are from the snapshot.

In the fifth trial the start was on target (9.6°) and the phase ran from −155° to −191° and back to −186°, so the wander comes from the loop and the oscillator, not from the start. The row stays unmet at 15.0°. The fix lies in the blocks (a faster integral path, or an oscillator whose amplitude settles within the first leg), not in the bench, or in a longer run than the specification allows.

With the same bench the other corners gave 47.0° at slow and 1.70° at fast (met). At slow the first leg had not locked when it ended: its period frequency fell from 8.0027 GHz to 7.9952 GHz over the leg, so the fit's restart vtune (0.628 V, a 16 mV correction) and the lock point (173.9°) came from a slipping loop, and the restarted leg settled near 73°. At fast the first leg ended at a steady 8.0021 GHz, the fit moved vtune by −7.2 mV, and the restarted leg held within 1.7°.

The figures come from `signoff sim signoff/sspll.toml loop --corner tt` (and `--corner slow`, `--corner fast` for the last paragraph) on the schematic, in trials of this bench on the loop branch.

## Sampler pulling in the restarted leg

A least-squares fit of the period frequency in the restarted leg of the c85bc99 run at tt, against mean vtune and the tank phase at the sampling edge, gives 231 MHz/V and 2.45 MHz/rad with 0.047 MHz rms left over, against 0.30 MHz rms for vtune alone. Most of the drift of the earlier runs is therefore the samplers' pulling, which the pulling bench measures in open loop, rather than a slow state of the oscillator. The same open deck run for 120 ns at a 5 ps step (by hand from that run's folder) holds its frequency within 0.5 MHz after the first 10 ns. The same fit at slow gives 296 MHz/V and -2.84 MHz/rad.

At tt the pulling has the sign that takes from the proportional path (about 6.5 MHz/rad there), so the loop's damping and speed fall. The phase-domain model with the tt parameters of the model bench, run in a one-off script with a pulling term added to the oscillator's phase equation, gives these wanders over the last 20 of 32 periods after an exact 10 degree start:

| Pulling | Wander |
|---|---|
| 0 | 1.57 deg |
| 1.0 MHz/rad | 2.48 deg |
| 2.45 MHz/rad | 4.69 deg |
| -2.45 MHz/rad | 0.46 deg |

No start that the bench can give meets the 3 degree limit at tt while the pulling stays near 2.5 MHz/rad. The row waits on the pulling row (at most 0.5 MHz/rad), which is a change to the samplers.

## Lock point from the detector's current

The mean phase of the leg's last edges is not the lock point while the leg is still pulling in, and it missed by 10 to 35° at the three corners. The bench now measures the blocks at the fitted vtune (Kvco, the detector at six phases, the helper pump and the loop filter), and each later period of the leg gives an estimate of the zero: the period's mid phase moved by the detector's mean current over Kpd, where that current is the current through R into C1 plus the current that charges C2. The restart is placed 10° after the circular mean of those estimates. The first leg was shortened to 7 periods to pay for the block runs.

| Corner | Lock point (leg's last edges) | Lock point (detector current) | Spread of the estimates | Start phase | Wander | Mean judged phase |
|---|---|---|---|---|---|---|
| tt | -156.6° | -174.9° | 7.0° | 10.8° | 2.88° (met) | 179.9° |
| slow | -135.5° | -175.6° | 15.0° | 13.8° | 29.0° | -171.4° |
| fast | -163.0° | -127.1° | 12.5° | 5.4° | 7.84° | -155.7° |

(.ci/run in a clean clone of commit c42fd6c, schematic.) At tt the row is met with 0.12° to spare. The model gave 4.7° for an exact start at 2.45 MHz/rad, the slope fitted in the c85bc99 leg, but the pulling bench now reads 1.16 MHz/rad at tt, where the model gives about 2.5°. At fast the estimates still move by 12.5° through the leg and the loop settles about 29° from their mean. At slow the phase runs away from the start while vtune falls, the detector's block run puts its zero 40° from the estimate, and the pulling bench reads 2.5 MHz/rad; the sspd's Kpd at that vtune (0.40 V) is also low (failure note "sspd: Kpd and lock point move at the top of the tune window"). The rows stay open at slow and fast until the samplers' pulling is cut.

## The restart's own state

Three faults in the state that the legs start from were found by reading the first leg's nodes period by period, and each is mended in the bench.

- C1 kept the first leg's voltage across R. The restart moved vtune, C1 and C2 by the same correction, so C1 sat 4.7 mV above vtune at tt, 9.6 mV at slow and 16 mV below at fast. Within R C2 (a few nanoseconds) vtune settled onto C1, so the restarted leg started up to 3 MHz off, and the transistors and the model both ran 35° away from the start at fast. In lock the detector's mean current is zero, so C1 and C2 now restart at the fitted vtune.
- The slicer's averaging node carries a ripple of about 16 mV at the reference rate. Its period mean was set at the start phase, and the duty loop integrated the error for about 100 ns, so the delay from the reference to the sampling edge drifted through both legs. The slow nodes now start at their values at the start phase, and ref_drift_ps fell from 1.4 to 1.9 ps to between 0.01 and 0.65 ps.
- The first leg started the sspd and the pump from the open deck's operating point, with both switched off. The sspd's tails then switched on at t = 0, the step kicked its mirror gates (vbp rose from 0.696 to 0.753 V), and vb_in, which biases the samplers and so sets their load on the tank, sagged by 32 mV and took longer than the leg to recover. The sspd and pump nodes now come from an operating point of the two with ss_en and fll_en high. The detector's zero estimates of the first leg at tt then agree within 2° (7° before).

| Run | Change | Wander tt / slow / fast | ref_drift_ps | step_mismatch_pct |
|---|---|---|---|---|
| c42fd6c (whole sign-off) | none | 2.88 / 29.0 / 7.84° | 1.88 / 1.41 / 1.37 | 142 / 442 / 70.5 |
| f6251e3 | C1 and C2 at the fitted vtune | 6.43 / 70.5 / 11.1° | 1.88 / 1.41 / 1.37 | 124 / 649 / 111 |
| 56a45bf | also the slicer at its start phase and the sspd and pump enabled | 3.43 / 77.4 / 7.09° | 0.26 / 0.65 / 0.01 | 44.7 / 767 / 120 |
| 20dd71c | also the loop deck at 3 ps (CPU) | 3.28 / 63.7 / 6.24° | 0.26 / 0.66 / 0.02 | 52.0 / 864 / 98.4 |
| f241d27 (tt, fast) and e0c8126 (slow) | also the resized samplers (pulling 0.20 / 1.11 / 0.23 MHz/rad) | 6.97 / 5.81 / 1.70° | 0.19 / 0.57 / 0.02 | 140 / 108 / 172 |

The figures come from `signoff sim signoff/sspll.toml loop --corner tt` (slow, fast) on the schematic at the commit named in the row. The tt pass of c42fd6c owed itself to the wrong C1, which happened to offset the oscillator's drift.

What remains is the oscillator's own drift after its start from the operating point. With vtune held (the open deck run for 80 ns at tt by hand from the 56a45bf run's folder), the attenuator nodes of the sspd swing by ±30 mV in opposite directions at the beat between the tank and the reference's 32nd harmonic, and the tank's frequency moves by ±0.45 MHz at twice that rate. A type-II loop tracks a frequency ramp with a steady phase error of the ramp over the square of its natural frequency, about 27° for the 0.075 MHz per period seen at fast, so the loop settles away from the lock point while the oscillator drifts. The same run with 20 kohm in place of the attenuator's 150 kohm bias resistors cut the swing of the attenuator nodes to about ±10 mV, but moved the tank up by 10 MHz, because the long resistor's own capacitance loads the attenuator, and still left about 0.7 MHz of movement over 100° of sampling phase. That change belongs to the sspd's pulling (failure note "sspd: the samplers pull the tank with the sampling phase") and was not made here.

## With the resized samplers

The resized samplers (failure note "sspd: the samplers pull the tank with the sampling phase") cut the pulling to 0.20, 1.11 and 0.23 MHz/rad at tt, slow and fast. At slow the loop now holds (5.81° against 63.7°), with the lock vtune at 0.548 V instead of 0.45 V, and at fast the row is met (1.70°). At every corner the transistors still leave the start by 10 to 20° and come back more slowly than the model, which settles within a few degrees of its detector zero, so step_mismatch_pct stays between 108 and 172%. The likely cause, not yet tested in a run of its own, is the detector's memory. From the capacitances (25 fF of hold capacitor against about 27 fF of the pair's gate) the smaller hold capacitor passes only about half of each new sample to the Gm pair's gates, which keep the rest of the previous one. That memory would act as a pole of about 30 MHz in the detector, which the model does not hold, and would slant the lock-point estimates of the first leg while its phase still moves (22° of spread at tt and fast). A transfer that passes the whole sample (a larger hold capacitor against a smaller pair, or a reset of the gates before each transfer) is the next change. The figures come from `signoff sim signoff/sspll.toml loop --corner tt` (slow, fast) on the schematic at the commits named in the table.

## With a settling leg and a reference step

The restart now starts on the first leg's lock point with the Gm gates at the pair's zero, settles for four periods, and then takes a 10° step of the reference's phase, after which it runs 40 periods and the last 20 are judged (design review of the landings, LR-16 to LR-19).

| Run (tt) | Wander | Settled phase less the lock point | Start phase after the step |
|---|---|---|---|
| 3021f55 | 4.15° | −2.30° | 8.0° |
| 0b38239 | 2.32° (met) | −1.18° | 5.0° |

(`signoff sim signoff/sspll.toml loop --corner tt`, schematic.) At slow (commit 94f27f9) the restart ran away from the first leg's lock point and the wander was 16.1° (failure note "Loop bench: the restart at slow runs away from the first leg's lock point"). At fast (commit 67fbd24) the settling estimates held within 1.71° (met), but the settling periods ran 0.47 MHz slow against the restart vtune (start error 0.53 MHz against 0.3), and the phase after the step settled 6.5° below the lock point, still moving through the judged periods (3.36° of wander, start phase 4.7°, fitted gain 0.71 of the model's, mismatch 27.7 %). In the second run the phase after the step falls to 2.9° below the lock point and returns to within 0.5° of it, and the judged periods move from −127.5° to −125.2°. The start phase misses its lower limit (7°) because the restart sat 4.2° below the settling periods' lock point, which the step then carried (failure note "Loop bench: the settling periods' lock-point estimates drift").
