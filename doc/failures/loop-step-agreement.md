# Loop bench: the model's step response against the transistors at tt

The loop bench compares the model with its restarted leg and prints step_mismatch_pct, which the specification limits to 20 % of the 10° step. The first run of the comparison at tt gave 365.7 % (`signoff sim signoff/sspll.toml loop --corner tt` of commit 539b141, schematic).

The restart is placed 9.0° after the lock point of the first leg (−158.4°). The model starts there with the restart's vtune and C1, and because C1 sits 6.8 mV above the restart vtune, its phase rises to 11.5° and decays slowly. The transistors' phase falls to −26.6° at the 22nd edge and is still at −22.8° after 32 periods, so the two are 36.6° apart at the worst edge.

The cause is mainly the lock point. The first leg ended while its period frequency still fell by about 0.5 MHz a period (7.9994 to 7.9989 GHz over its last two periods), so the mean of its last four phases is not where the loop settles. With the same block values and the model's zero moved 29° below that lock point, the model follows the transistors within 4.1° (41 %). That figure comes from a scratch run of the model on those block values, not from a bench run. What is left after that is the oscillator's slow drift over the leg (see the failure note "Loop bench: phase wander after the restart at tt"), which the model's fixed tuning curve does not have. The sspd's zero in the detector deck lies 9.8° below the first leg's lock point, so the detector alone does not explain where the loop settles.

The fix belongs to the loop bench's first leg (a settled lock point) and to the oscillator's settling. The comparison itself was not changed to fit the traces. The row stays unmet at 365.7 % after this one attempt.

## Second attempt: the lock point from the detector's current

With the lock point now taken from the detector's current in each period of the first leg (failure note "Loop bench: phase wander after the restart at tt"), the comparison gave 142.1 % at tt, 442.2 % at slow and 70.5 % at fast (.ci/run in a clean clone of commit c42fd6c, schematic). At tt the model ends 4.9° above the lock point and the transistors 4.8° below it, so the two still part by about 14° at the worst edge. The model has no sampler pulling, which the pulling bench puts at 1.16, 2.50 and 0.41 MHz/rad at tt, slow and fast, and it sets the lock point at the first leg's estimate rather than where the transistors settle. At slow the transistor loop runs away from its start (29° of wander) while the model settles, so the figure there measures the transistor loop's failure to lock rather than the model.

The third attempt would add the pulling bench's slope to the model's oscillator, which first needs the samplers to be understood at slow. The row stays unmet, with 70.5 % as its best figure.

## Third attempt: the step inside the restart

The restart now settles for four periods with no step, takes the lock point from them, and then moves the reference's edges by 10° of tank phase (3.47 ps) at the source's peak, in the same run. The model starts at the first edge after the step from the transistors' phase, vtune and C1, with its oscillator referenced to the vtune at which the settling periods give 8 GHz, so that it starts at the transistors' frequency. Both trajectories are taken against the settling periods' lock point over the 40 periods after the step.

| Run (tt) | Start phase | Transistors, lowest and last | Model, lowest and last | Mismatch | Fitted gain over the model's |
|---|---|---|---|---|---|
| 3021f55 | 8.0° | −5.9°, −1.1° | −2.3°, −1.3° | 37.5 % | 1.03 |
| 0b38239 | 5.0° | −2.9°, −0.5° | −1.8°, −1.0° | 25.2 % | 0.89 |

(`signoff sim signoff/sspll.toml loop --corner tt`, schematic.) The first run's restart moved the Gm gates off their voltage within the first nanosecond (failure note "Loop bench: the Gm gates left the lock point's voltage after the restart"), which left vtune 3.5 mV below the settled value at the step. In the second run the transistors' phase still rises by 0.6° over the first period after the step while the model's falls by 0.7°, and the largest difference (2.5°) comes four periods after the step. The first period's rise is the slicer's: its delay settles over a few edges after the reference moves, so part of the step reaches the sampling edge one period late, which the model cannot see. After that the transistors fall at about the model's rate but swing 1.1° further below the lock point before they return, the shape of a detector that passes only part of each sample in its first period, which the model does not yet take (design review of the landings, LR-20). The row stays unmet at tt with 25.2 % as its best figure, and it waits for the model to take the detector's measured response and for the sspd whose samplers hold on the gates.

At slow (commit 94f27f9) the comparison gave 223 % with a fitted gain of 1.54, because the restart there ran away before the step (failure note "Loop bench: the restart at slow runs away from the first leg's lock point"). At fast (commit 67fbd24) it gave 27.7 % with a fitted gain of 0.71: the settling periods ran 0.47 MHz slow, and the transistors settled 6.5° below the settling periods' lock point while the model, started from their vtune, settled 3.3° below it.

## Fourth attempt: a restart at the lock point with the varactor's bias settled

With the first leg placed on the detector deck's zero, the preset taken with the sspd enabled and the varactor's bias string settled at the restart (failure notes "Loop bench: the restart at slow runs away from the first leg's lock point" and "Loop bench: the tank drifts with the varactor's bias after the start"), commit 1566129 gave:

| Corner | Start phase | Transistors, lowest and last | Model, lowest and last | Mismatch | Fitted gain over the model's |
|---|---|---|---|---|---|
| tt | 9.69° | −1.92°, −1.60° | −0.66°, −0.66° | 23.7 % | 1.42 |
| slow | 7.32° | −4.42°, −3.59° | −3.84°, −3.43° | 19.3 % | 0.816 |

(`signoff sim signoff/sspll.toml loop --corner tt` and `--corner slow`, schematic, loop filter of R 8.0 kΩ.) A straight line through the detector's charge per period against the mid phase, over the 39 periods after the step, gives the loop's own Kpd: 3.10 µA/rad at tt and 2.23 µA/rad at slow, against 2.58 and 1.90 µA/rad in the model. The held slope agrees (272.5 against 274.0 mV/rad at tt, 192.8 against 202.1 mV/rad at slow), so the difference lies in the current per held volt, 11.4 and 11.6 µS in the loop against 9.4 µS from the detector deck at both corners. The detector deck drives ref_clk from a source through 100 Ω and vtune from a source, while the loop has the slicer's edges and the filter, and which of these sets the 20 % was not found in this work. At tt the transistors therefore fall faster than the model and swing 1.3° further below the lock point. At slow the same 20 % is offset by the drift that remains there (C1 climbing at 9 µV/ns over the last 20 periods), and the row is met only narrowly.

A least-squares fit of the period frequency over the 44 restarted periods of the same runs, against mean vtune and the mid phase, gives 229.5 MHz/V and 0.36 MHz/rad of pulling at tt (22 kHz rms left over), and 177.4 MHz/V and 0.15 MHz/rad at slow (8 kHz rms). The model's Kvco is the oscillator deck's local slope, 204.4 MHz/V at tt and 183.9 MHz/V at slow. The pulling is now too small to matter. At tt a Kvco 12 % above the model's together with the 20 % in Kpd accounts for the fitted gain of 1.42. At slow the vtune span of the fit is only 4 mV and the remaining drift moves vtune without moving the frequency, so its slope there is not a clean measure. The two block figures that the comparison shows low at tt are the detector deck's current per held volt and the oscillator deck's local Kvco.

## Fifth attempt: the sspd restarted from its snapshot, with the re-centred filter

Commit 4e1a1fc restarts every node of the sspd from the snapshot and runs with the loop filter of R 10.45 kΩ. At slow (`signoff sim signoff/sspll.toml loop --corner slow`, schematic) the mismatch was 24.7 % with a fitted gain of 0.993. The model fell from 7.80° to 2.64° in the first four periods while the transistors fell only to 5.12°, and the two then ran within 1° of each other from the twelfth period on (both ended near −1.5° to −2.5° below the lock point, with the drift that remains at slow). The fitted gain is right, and the difference lies in the first periods after the step, where the transistors respond later than the model. The row stays unmet at slow with 19.3 % (attempt four, old filter) as its best figure and at tt with 23.7 %.

At fast with the same commit (`signoff sim signoff/sspll.toml loop --corner fast`) the mismatch was 9.2 % and the fitted gain 1.202, just above the 1.2 limit of loop.gain_ratio, in the direction of the detector deck's low current per held volt found at tt and slow.

## Sixth attempt: the model's window share from the step about the lock point

Commit 52de51b gives the step comparison's model the window share D and the response per period of the detector's step about the lock point, and the window's measured start, as the model bench takes them. The whole turn's D read low (0.44 against 0.49 at tt), which is the shortfall of current per held volt that the fifth attempt pointed at. In the .ci/run of commit bef9899 (loop bench, schematic) the mismatch is 10.1 %, 24.5 % and 5.5 % at tt, slow and fast, with fitted gains of 1.131, 0.972 and 0.997, and the settling spread is 0.02°, 1.24° and 0.18°. So tt and fast now meet step_agreement and every loop row. At slow the model still falls from 7.66° to its final value faster than the transistors, whose frequency at the step is 1.04 MHz below the lock. The model takes that frequency as its start, so the difference lies in the first periods of the step and not in the loop gain, which fits to 0.97 of the model's. Slow is left open with these six attempts.

## Seventh attempt: the model started from vtune's mean over a tank period

vtune carries about 10 mV peak-to-peak of the tank's ripple (9.0 to 9.9 mV over the tank period about the first edge after the step), and the comparison read it at that edge. At slow that reading lay 4.1 mV below the mean over the tank period about the edge, so the model started about 0.8 MHz slower than the tank. Commit 16bf99b starts the model from vtune and C1 averaged over one tank period centred on that edge, as the settling periods' lock-point estimates already do for vtune. Nothing else changed, and every other loop figure repeated the run of 945abbf to the digits printed.

| Corner | vtune at the edge, point and mean | Model's start frequency | Mismatch before | Mismatch | Fitted gain |
|---|---|---|---|---|---|
| tt | 0.68223 and 0.68129 V | −0.016 MHz | 10.1 % (gain 1.130) | 9.34 % | 1.091 |
| slow | 0.63470 and 0.63881 V | −0.282 MHz | 24.6 % (gain 0.967) | 9.04 % | 1.064 |

(`signoff sim signoff/sspll.toml loop --corner tt` and `--corner slow` on commit 16bf99b, schematic, loop filter of R 10.45 kΩ. The figures before are those of the .ci/run of 945abbf.) At slow the model now starts at the tank's own frequency and step_agreement is met. The fitted gains of 1.09 and 1.06 are what remains, and they come from the model's Kpd, which still took A and Gm from the whole turn (2.880 µA/rad at tt against 3.225 from the step in the same run).

## Eighth attempt: A and Gm from the step, Kvco with the sspd sampling

Commit 22db8b7 gives the comparison's model A and the Gm curve from the detector's step about the lock point (the whole turn's curve scaled to the step's Gm), so that its Kpd is the step's, and Kvco from the oscillator deck with the sspd enabled and sampling. The bench also prints the Kpd and Kvco that the transistors' own periods after the step imply (step_loop_kpd_ua_per_rad and step_loop_kvco_mhz_per_v): each period's detector current against the tank phase at its opening edge, and each period's frequency against its mean vtune. At tt with the old filter the mismatch fell to 9.15 % and the fitted gain to 0.993.

Commit 4755979 runs the same comparison with the re-centred loop filter (R 8.74 kΩ, C1 of five units).

| Corner | Mismatch | Fitted gain | Model's Kpd | Transistors' Kpd | Model's Kvco (sampling) | Transistors' Kvco | Kvco without sampling |
|---|---|---|---|---|---|---|---|
| tt (22db8b7, old filter) | 9.15 % | 0.993 | 3.151 µA/rad | 2.978 µA/rad | 208.4 MHz/V | 211.2 MHz/V | 204.3 MHz/V |
| tt | 8.45 % | 1.032 | 3.151 µA/rad | 3.007 µA/rad | 208.4 MHz/V | 210.7 MHz/V | 204.3 MHz/V |
| slow | 8.80 % | 0.965 | 2.131 µA/rad | 2.175 µA/rad | 187.1 MHz/V | 171.6 MHz/V | 183.9 MHz/V |
| fast | 11.24 % | 0.920 | 3.812 µA/rad | 3.739 µA/rad | 205.7 MHz/V | 178.1 MHz/V | 201.2 MHz/V |

(`signoff sim signoff/sspll.toml loop --corner CORNER` on each commit, schematic.) step_agreement and every loop row are met at all three corners on 4755979. The Kpd of the step agrees with the transistors' within 5 % at every corner. The Kvco with the sspd sampling agrees at tt and reads 9 % and 15 % above the transistors' at slow and fast. The transistors' fit is clean there (3.5 and 5.0 mV of vtune, 6.5 and 14.1 kHz rms left over, and the same slope against the varactor gates' mean), so the difference lies between the Kvco deck and the loop deck. One difference found is the tank's swing. The loop deck's tank runs at 0.839 to 0.841 V peak differential at all three corners, while the sampling Kvco deck and the detector decks, which take their swing from it, run at 0.900 to 0.911 V with the same band and tail codes. A rerun of the Kvco deck by hand at the loop's 3 ps step pointed away from the time step (failure note "Loop bench: the tank swings lower in the loop deck than in the oscillator decks"). The bias nodes i_vco, i_gm, i_div0 and v_varbias agree between the two decks' operating points within 1 mV, and what else sets the loop's lower swing was not found in this work.

Taken together, the transistors' Kpd and Kvco give 0.965, 0.936 and 0.849 of the model's loop gain at tt, slow and fast, while the trajectory fits read 1.032, 0.965 and 0.920. The two readings differ by 3 to 7 % in the same direction at every corner, and what sets that was not worked out. At the stepped edge the slicer also passes about 1° less than the step to ref_clk, which the model does not copy (see the model document).

