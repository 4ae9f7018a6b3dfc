# Operating point at slow_cold: tuning and noise benches

Every run of the loaded oscillator deck starts its tank from a differential .ic of the start kick (about ±45 mV about vdd_osc, which leaves about 18 mA in each half of the coil), and ngspice solves the transient's operating point with the two tank nodes held there. At the crossing slow_cold (ss devices, 1.14 V and 1.425 V, −40 °C, wcs passives and HBT) that operating point is not always found. The tuning bench of commit a08ed47 stopped at the sweep's first point, and the noise bench of commit 41f5744 at its impulse-sensitivity run. Both logs end in the transient operating point with "timestep too small" at ptat_bias's HBT xq1.

## Cause

We reran both benches on commit aa8f09e with `signoff sim crossings/crossings.toml tuning --corner slow_cold --out build/cross/tuning-slow_cold` and the same command for noise, beside each other on one core each (schematic).

The tuning bench found band 5 and tail 19 (0.910 V), as before. Its sweep then ran all 96 points in one process, and 7 of them found no operating point: bands 3, 11, 19, 21, 22, 24 and 25, each at 0.3 V, each the first point after the codes change. The 0.6 and 0.9 V points of the same bands converged, and the bench stopped on the missing raw files. The noise bench measured the loop parameters and stopped at its impulse-sensitivity run (band 5, tail 19, vtune 0.4814 V, ref_clk high), which has no nodesets.

In each failing log ngspice goes through dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, and every one fails. The last iterates are NaN at every node of ptat_bias (its thermal nodes included), of the vco and of the tank. Only the supplies and the sources' own nodes are finite, so no node can be singled out as moving most. The log also reports that the temperature limiting function received NaN. That message appears in runs that converge as well, such as the kept slow runs of the bias and divider benches.

Holding the tank is what makes these decks fail. Both decks solve as plain operating points (op), which ignore the .ic, the sweep point by Newton and the impulse-sensitivity deck by dynamic gmin stepping. From the nodesets of that plain operating point, the sweep point solves by Newton with the tank held at the plain operating point's own tank voltage, but fails with the tank held at vdd_osc, 5 mV away, as it does with the kick. The sweep point solves as well without the two dividers or without the amplitude detector, and with ptat_bias and its outputs held at the plain operating point. At the slow corner, where the bench skips the first Newton attempt after a band search that fell into gmin stepping, no point failed in the kept run or in ours.

## Attempts

We copied the failing decks to a scratch folder beside the kit's .spiceinit and ran them with `ngspice -b` and PDK=ihp-sg13g2, stopped after a few steps. The copies are not committed. The sweep point is band 3, tail 19 at 0.3 V, with the bench's nodesets (band 0, tail 0 at 0.6 V) and a gmin factor of 100.

| Deck | Variant | Operating point | CPU |
|---|---|---|---|
| sweep point | as in the bench | every aid fails | 16.9 s |
| sweep point | gmin factor 10 | every aid fails | 18.6 s |
| sweep point | op analysis (no kick) | Newton | 1.7 s |
| sweep point | nodesets from that operating point | every aid fails | 13.6 s |
| sweep point | tank held at vdd_osc, no kick | every aid fails | 14.7 s |
| sweep point | tank held at the plain operating point (1.42093 V) | Newton | 2.4 s |
| sweep point | without xdiv1 and xdiv2 | dynamic gmin | 3.7 s |
| sweep point | without xamp | dynamic gmin | 3.1 s |
| sweep point | every named node held by .ic | Newton | 2.1 s |
| sweep point | first Newton attempt skipped (noopiter) | dynamic gmin | 3.5 s |
| band 19 at 0.3 V | first Newton attempt skipped | every aid fails | 20.8 s |
| band 19 at 0.3 V | ptat_bias nodes and outputs held by .ic | dynamic gmin | 4.5 s |
| band 19 at 0.3 V | ptat_bias's own nodes held, outputs free | every aid fails | 29.7 s |
| impulse sensitivity | as in the bench | every aid fails | 12.6 s |
| impulse sensitivity | op analysis, or tank .ic removed | dynamic gmin | 4.1 s |
| impulse sensitivity | nodesets from the plain operating point | Newton | 2.6 s |
| impulse sensitivity | first Newton attempt skipped | dynamic gmin | 2.9 s |

1. Every named node held by .ic from the plain operating point, so that only device-internal nodes are solved. This converges, but the nodes tied to the tank then start at their values without the kick. Run to its full stop, band 3 read 8130.08 MHz at 0.6 V and 8196.18 MHz at 0.9 V, against 8129.18 and 8194.59 MHz in the sweep. Moves of 0.9 and 1.6 MHz are larger than the figures can take, so this was not used.
2. Runs whose only errors are failed operating points run their failed points again with the first Newton attempt skipped (commit c3d2088), and the impulse-sensitivity run the same way (commit 9c40a4f). The noise bench ran through at slow_cold with it (figures below). In the tuning bench 4 of the 7 points then converged, and bands 19, 21 and 25 at 0.3 V still failed, so the bench stopped again.
3. A failed point runs an operating point of its own deck without the kick, and then runs again alone with ptat_bias's nodes and its outputs (v_amp, v_preset, v_varbias and the current outputs) held there by .ic (commit 550ee7a). The tank and its loads are solved with the kick, and the bias, which barely sees the kick, starts where it would be. Run alone to its full stop this way, band 3 at 0.6 V read 8129.25916 MHz against 8129.25910 MHz for the same point run alone as the bench runs it, and both swings were 0.963527 V. The sweep's own value for that point, run after the 0.3 V point in the same process, was 8129.18313 MHz, so the 0.076 MHz between them comes from the path of the operating point and not from the hold. In the bench six of the seven points then ran, and the plain operating point of the seventh (band 25 at 0.3 V) failed from the bench's nodesets after 104 CPU s. Without nodesets, or with the first Newton attempt skipped, it solved by dynamic gmin stepping in 3.2 and 2.1 s.
4. The plain operating point of a failed point skipped the first Newton attempt (commit e53724b). In the bench the points of bands 3, 11 and 19 then ran, and the plain operating point of band 21 at 0.3 V failed, which had solved by Newton in attempt 3. The bench stopped again and printed no figures.
5. The plain operating point now runs as in attempt 3 and, only where that fails, once more with the first Newton attempt skipped (commit 6b6c4b3). By attempts 3 and 4 every one of the seven plain operating points solves one way or the other, and a scratch run of band 25 at 0.3 V, held at the operating point that skipped the first attempt, converged by dynamic gmin stepping. This version has not been run as a whole bench, so the tuning bench still has no figures at slow_cold.

The impulse-sensitivity run keeps the change of attempt 2, which was enough there.

None of these changes alters a run whose operating points are all found. At the slow corner nothing failed, so the decks there are those of main.

## Figures

Every figure below is schematic and was printed by `signoff sim crossings/crossings.toml BENCH --corner slow_cold --out build/cross/FOLDER` or `signoff sim signoff/sspll.toml BENCH --corner slow --out build/FOLDER` on this branch. The slow runs were made on commit 550ee7a, whose decks at slow are those of 6b6c4b3 because no point failed there. Runs of both benches at slow on commits c3d2088 and 9c40a4f printed the same figures. The kept slow run of the tuning bench is that of the sign-off of bef9899, whose tuning bench is the present one.

| Tuning bench | slow, kept run | slow, this branch |
|---|---|---|
| fmin_ghz | 6.85794 | 6.85794 |
| fmax_ghz | 8.32425 | 8.32425 |
| overlap_min_pct | 78.7436 | 78.7436 |
| reach_margin_mhz | 6.35253 | 6.35253 |
| kvco_mhz_per_v | 189.074 | 189.074 |
| kvco_local_mhz_per_v | 194.662 | 194.662 |
| lock_vtune_v | 0.67035 | 0.67035 |
| vce_max_v | 1.43441 | 1.43441 |
| band_step_max_mhz | 57.6439 | 57.6439 |
| tail_code, swing_vpk | 21, 0.933247 | 21, 0.933247 |
| sweep, simulated ns | 71.14 | 71.14 |
| sweep, CPU s | 895.5 | 733.1 |
| cpu_min | 18.85 | 15.49 |

At slow_cold the tuning bench gave no figures in any of its four runs (aa8f09e and attempts 2 to 4). Each found band 5 and tail 19 with 0.910 V of swing and stopped in the sweep or in its reruns.

The noise bench's kept slow run (bef9899) spaced its kicks five cycles apart. The run with four cycles, as now, is in the failure note "Model and noise benches: CPU time" (jitter 322.489 fs, vco share 11.744 %, bandwidth, Kpd and Kvco as in the kept run), and our slow run prints the same.

| Noise bench (estimate) | slow_cold, 9c40a4f | slow, this branch |
|---|---|---|
| jitter_fs | 248.14 | 322.489 |
| bw_mhz | 3.10178 | 4.65373 |
| kpd_ua_per_rad | 1.74832 | 2.18861 |
| kvco_mhz_per_v | 159.257 | 192.141 |
| ISF rms, mean | 0.787, −0.001 | 0.765, 0.000 |
| noise_share_sspd_pct | 25.5456 | 53.3293 |
| noise_share_ref_slicer_pct | 32.7493 | 23.1806 |
| noise_share_vco_pct | 27.6489 | 11.744 |
| noise_share_out_buffer_pct | 7.00509 | 6.07271 |
| noise_share_ptat_bias_pct | 5.82598 | 4.46666 |
| noise_share_loop_filter_pct | 1.22136 | 1.20425 |
| noise_share_tank_loads_pct | 0.00379641 | 0.00242498 |
| cpu_min | 11.09 | 10.92 |

The noise run at slow_cold used commit 9c40a4f. None of its band search, trim, Kvco or pushing runs failed, so commit 6b6c4b3 runs the same decks. It spent 14.8 CPU s on the impulse-sensitivity run that failed and 253.2 s on the one that ran (11.37 ns at 200 steps a cycle). The jitter is an estimate from the oscillator's simulated impulse sensitivity and the blocks' device noise from .noise, and meets the row's 1500 fs and the stretch of 1100 fs.

## Left open

The tuning bench at slow_cold is to be run once more with attempt 5, with `signoff sim crossings/crossings.toml tuning --corner slow_cold`. The kicked operating point of the loaded tank stays fragile at slow_cold. It solves without the dividers or without the amplitude detector, and ptat_bias's NaN only shows where the rest of the deck drives it. No spice change was made or tried for it. Other benches that start a kicked tank outside the oscillator's runs (the pulling bench's fine runs and the loop bench's legs) were not run at slow_cold here.
