# Crossings

The sign-off corners move process, supply, temperature and passives together: slow is ss silicon with slow passives, low supplies and 125 °C, and fast is the opposite. A block can also fail where these pull against each other, so the block benches are run at four crossings as well. The crossings are defined in `crossings/crossings.toml`, which uses the same cells and bench commands as `signoff/sspll.toml`. They are run outside CI and outside sign-off, and no sign-off check covers them, so the results are judged here against the limits of the project's rows in `signoff/sspll.toml`.

| Crossing | Devices | vdd12 | vdd15 | Temperature | Resistors, capacitors | HBT |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | 1.425 V | −40 °C | wcs | wcs |
| fast_hot_low | ff | 1.14 V | 1.425 V | 125 °C | bcs | bcs |
| slow_passives_fast | ss | 1.14 V | 1.425 V | 27 °C | bcs | wcs |
| fast_passives_slow | ff | 1.26 V | 1.575 V | 27 °C | wcs | bcs |

`make crossings` runs every bench of that file at each of its crossings, one run at a time, as `signoff sim crossings/crossings.toml BENCH --corner NAME`, and writes one log per run to `build/crossings/BENCH-NAME.log`. The target fails if any run fails. A new block bench is added as a `[[bench]]` of the crossings file and its results as rows of the table below.

## Results

Each row names the commit of its run. Every run used one core and schematic netlists, and the figures are those it printed.

The pfd, slicer, divider, tuning and pulling rows come from `signoff sim -j 1 crossings/crossings.toml BENCH --corner NAME --out FOLDER` on commit a08ed47, with the pulling bench's cells as in sign-off (ref_slicer added to the crossings file in the commit after it). Their circuits are those of the final tree, with the follower sspd. Up to four of these ran at once, beside other work, so their CPU minutes are high. The sspd rows come from the same command on commit 6e9499e, whose sspd is the present one. The bias and amp rows were run on commit 2376d8e, whose ptat_bias and amp_detect are the present ones.

The model and noise rows come from the same command on commit 41f5744, whose circuits and benches are those of the final tree, with up to eight runs at once. The loop rows come from commit 37d94fd, before the follower sspd and the loop filter of R = 10.45 kΩ, unless they name another commit. The out_buffer and loop_filter rows come from their design decks, run at each crossing as described under "Design decks at the crossings".

| Block | Bench | Crossing | Commit | Figures | Rows and limits | Met | Action |
|---|---|---|---|---|---|---|---|
| pfd_dz, charge_pump | pfd | slow_cold | a08ed47 | narrow zone 236.25 ps (lag 240 ps), wide 686.25 ps, gap 450 ps, 0 pulses at zero error, narrowest pulse 207.3 ps, pump mismatch 18.4 % (charge 35.0 %), 3.6 CPU min | dz_narrow 100 to 250 ps, dz_gap ≥ 250 ps, no pulse at zero, pump_mismatch ≤ 10 % | pump_mismatch missed | pending pump_mismatch |
| pfd_dz, charge_pump | pfd | fast_hot_low | a08ed47 | narrow zone 150 ps (lag 161.25 ps), wide 420 ps, gap 262.5 ps, 0 pulses at zero error, narrowest pulse 232.9 ps, pump mismatch 28.2 % (charge 39.8 %), 3.6 CPU min | as above | pump_mismatch missed | as above |
| pfd_dz, charge_pump | pfd | slow_passives_fast | a08ed47 | narrow zone 225 ps (lag 228.75 ps), wide 521.25 ps, gap 296.25 ps, 0 pulses at zero error, narrowest pulse 280.2 ps, pump mismatch 21.0 % (charge 33.6 %), 3.7 CPU min | as above | pump_mismatch missed | as above |
| pfd_dz, charge_pump | pfd | fast_passives_slow | a08ed47 | narrow zone 131.25 ps (lag 138.75 ps), wide 521.25 ps, gap 382.5 ps, 0 pulses at zero error, narrowest pulse 209.4 ps, pump mismatch 19.4 % (charge 28.4 %), 3.7 CPU min | as above | pump_mismatch missed | as above |
| ref_slicer | slicer | slow_cold | a08ed47 | duty 49.67 %, settling 108.6 ns, delay 600.8 ps, fall 43.1 ps, 165.8 µW | slicer_duty 49 to 51 % | met | none |
| ref_slicer | slicer | fast_hot_low | a08ed47 | duty 50.35 %, settling 52.3 ns, delay 278.4 ps, fall 42.7 ps, 215.1 µW | as above | met | none |
| ref_slicer | slicer | slow_passives_fast | a08ed47 | duty 50.11 %, settling 96.5 ns, delay 535.7 ps, fall 46.3 ps, 172.3 µW | as above | met | none |
| ref_slicer | slicer | fast_passives_slow | a08ed47 | duty 50.23 %, settling 52.3 ns, delay 267.8 ps, fall 31.2 ps, 244.7 µW | as above | met | none |
| div_cml2, cml2cmos, div4 | divider | slow_cold | a08ed47 | 32 tank cycles in every fdiv period at 7.25, 8.0 and 8.75 GHz (divides_ok 1), 1.597 mA from vdd12, tank to fdiv 1045.3 ps at 8 GHz | div_divides ≥ 1 | met | none |
| div_cml2, cml2cmos, div4 | divider | fast_hot_low | a08ed47 | divides_ok 1, 2.923 mA, 568.8 ps | as above | met | none |
| div_cml2, cml2cmos, div4 | divider | slow_passives_fast | a08ed47 | divides_ok 1, 2.202 mA, 892.4 ps | as above | met | none |
| div_cml2, cml2cmos, div4 | divider | fast_passives_slow | a08ed47 | divides_ok 1, 2.391 mA, 583.9 ps | as above | met | none |
| out_buffer | out_buffer_tb.sp | slow_cold | a0a114f | 0.650 Vpp differential, duty 50.00 % at code 8, 4.86 mW, highest V_CE 1.12 V | plan: ≥ 0.6 Vpp, 50 ± 2 % after trim, 9 mW, V_CE < 1.6 V | met | none |
| out_buffer | out_buffer_tb.sp | fast_hot_low | a0a114f | 1.237 Vpp, 49.99 %, 10.67 mW, V_CE 0.91 V | as above | power missed | none here |
| out_buffer | out_buffer_tb.sp | slow_passives_fast | a0a114f | 0.881 Vpp, 49.99 %, 7.51 mW, V_CE 1.07 V | as above | met | none |
| out_buffer | out_buffer_tb.sp | fast_passives_slow | a0a114f | 0.967 Vpp, 50.00 %, 7.87 mW, V_CE 1.06 V | as above | met | none |
| loop_filter | loop_filter_tb.sp | slow_cold | 3473148 | R 9.80 kΩ, C1 17.60 pF, C2 0.921 pF; vtune 1 µs into the preset +143.6 mV from a 0.9 V start and −173.5 mV from 0.3 V | plan: vtune held at v_preset, 0.6 V | missed | none here |
| loop_filter | loop_filter_tb.sp | fast_hot_low | 3473148 | R 8.27 kΩ, C1 14.42 pF, C2 0.761 pF; +142.4 mV and −151.3 mV | as above | missed | none here |
| loop_filter | loop_filter_tb.sp | slow_passives_fast | 3473148 | R 8.12 kΩ, C1 14.41 pF, C2 0.762 pF; +111.3 mV and −147.1 mV | as above | missed | none here |
| loop_filter | loop_filter_tb.sp | fast_passives_slow | 3473148 | R 9.89 kΩ, C1 17.61 pF, C2 0.920 pF; +176.9 mV and −176.6 mV | as above | missed | none here |
| vco | tuning | slow_cold | a08ed47 | no figures: band 5 and tail 19 (0.910 V swing) were found, then the sweep's first operating point failed (transient operating point, timestep too small at ptat_bias's HBT xq1) | tank_low_edge ≤ 7.8 GHz, tank_high_edge ≥ 8.2 GHz, band_overlap ≥ 20 %, band_reach ≥ 10 MHz, vce_max ≤ 1.6 V | not judged | pending cross_operating_point |
| vco | tuning | slow_cold | aa8f09e to e53724b | no figures: band 5 and tail 19 (0.910 V) found, then 7 of 96 sweep points (0.3 V, each the first after a code change) found no operating point with the tank's start kick; reruns with ptat_bias held at each point's unkicked operating point ran 6 of them, and the seventh's own operating point failed (band 25, then band 21); commit 6b6c4b3, which tries both ways, was not run as a whole bench | as above | not judged | pending cross_operating_point |
| vco | tuning | fast_hot_low | a08ed47 | fmin 7.550 GHz, fmax 9.076 GHz, overlap 107.9 %, reach 8.20 MHz, local Kvco 179 MHz/V, tail 17 with 0.929 V swing, largest V_CE 1.464 V, 19.5 CPU min | as above | band_reach missed | pending cross_band_reach |
| vco | tuning | slow_passives_fast | a08ed47 | fmin 7.525 GHz, fmax 9.053 GHz, overlap 102.5 %, reach 6.29 MHz, local Kvco 197 MHz/V, tail 18 with 0.954 V, V_CE 1.516 V, 20.1 CPU min | as above | band_reach missed | as above |
| vco | tuning | fast_passives_slow | a08ed47 | fmin 6.929 GHz, fmax 8.415 GHz, overlap 107.3 %, reach 12.59 MHz, local Kvco 213 MHz/V, tail 17 with 0.954 V, V_CE 1.471 V, 21.4 CPU min | as above | met | none |
| ptat_bias | bias | slow_cold | 2376d8e | v_amp error at TRIM 4.3e-6 %, v_amp 0.4528 V, v_preset 0.6006 V, 0.420 mW, tail 1.32 / 4.43 mA at codes 0 / 31 | vamp_at_trim ≤ 1 % | met | none |
| ptat_bias | bias | fast_hot_low | 2376d8e | 6.2e-6 %, 0.4490 V, 0.6104 V, 0.758 mW, 1.70 / 5.78 mA | as above | met | none |
| ptat_bias | bias | slow_passives_fast | 2376d8e | 1.3e-6 %, 0.4533 V, 0.6027 V, 0.606 mW, 1.63 / 5.37 mA | as above | met | none |
| ptat_bias | bias | fast_passives_slow | 2376d8e | 4.1e-6 %, 0.4479 V, 0.6114 V, 0.558 mW, 1.45 / 4.98 mA | as above | met | none |
| amp_detect | amp | slow_cold | 2376d8e | trimmed swing −0.55 % from 0.9 V | trimmed_swing −3 to +3 % | met | none |
| amp_detect | amp | fast_hot_low | 2376d8e | +0.01 % | as above | met | none |
| amp_detect | amp | slow_passives_fast | 2376d8e | +2.23 % | as above | met | none |
| amp_detect | amp | fast_passives_slow | 2376d8e | −1.93 % | as above | met | none |
| sspd | sspd | slow_cold | 6e9499e | D 0.4193, Gm 22.32 µS, Kpd 2.234 µA/rad, A 0.233 V/rad, 1.469 mW, Kpd ratios 0.851 at 0.3 V and 1.054 at 0.9 V, lock shift 10.9°, first-period share 1.001, common-mode ratio 0.127, clock skew 5.5 ps | gm_window 0.4656 to 0.4944, kpd_low and kpd_high 0.9 to 1.1, lock_shift ≤ 10°, first_period_share ≥ 0.9, cm_gain_ratio ≤ 0.33 | gm_window_min, kpd_low_min and lock_shift missed | pending cross_sspd |
| sspd | sspd | fast_hot_low | 6e9499e | D 0.4220, Gm 26.44 µS, Kpd 2.874 µA/rad, A 0.257 V/rad, 1.748 mW, Kpd ratios 1.035 at 0.3 V and 0.838 at 0.9 V, lock shift 18.8°, first-period share 0.999, common-mode ratio 0.130, clock skew 4.5 ps | as above | gm_window_min, kpd_high_min and lock_shift missed | pending cross_sspd |
| sspd | sspd | slow_passives_fast | 6e9499e | D 0.4422, Gm 26.26 µS, Kpd 2.936 µA/rad, A 0.240 V/rad, 1.740 mW, Kpd ratios 0.815 at 0.3 V and 1.094 at 0.9 V, lock shift 11.4°, first-period share 1.001, common-mode ratio 0.239, clock skew 4.8 ps | as above | gm_window_min, kpd_low_min and lock_shift missed | pending cross_sspd |
| sspd | sspd | fast_passives_slow | 6e9499e | D 0.4976, Gm 19.11 µS, Kpd 2.950 µA/rad, A 0.307 V/rad, 1.636 mW, Kpd ratios 0.920 at 0.3 V and 1.017 at 0.9 V, lock shift 9.5°, first-period share 0.997, common-mode ratio 0.056, clock skew 3.4 ps | as above | gm_window_max missed | pending cross_sspd |
| vco, sspd, ref_slicer | pulling | slow_cold | a08ed47 | no figures: the run reached its second fine run (lock point moved to −127.0°) and was stopped by the crossings file's 30-minute limit, with eight runs on the eight cores | pulling_slope ≤ 0.5 MHz/rad | not judged | pending cross_pulling |
| vco, sspd, ref_slicer | pulling | fast_hot_low | a08ed47 | 0.140 MHz/rad at a lock point of 24.5°, tank 8.014 GHz on band 20, tail 17, 17.7 CPU min | as above | met | none |
| vco, sspd, ref_slicer | pulling | slow_passives_fast | a08ed47 | 0.029 MHz/rad at −139.1°, 7.983 GHz on band 20, tail 18, 17.3 CPU min | as above | met | none |
| vco, sspd, ref_slicer | pulling | fast_passives_slow | a08ed47 | 0.041 MHz/rad at 95.5°, 7.986 GHz on band 7, tail 17, 17.4 CPU min | as above | met | none |
| every block | model | slow_cold | 41f5744 | bandwidth 3.296 MHz, phase margin 65.6°, cold start 13.11 µs, NO_BAND flagged, stack 3.00 to 4.92 MHz, no handover exit, Kvco 154.7 MHz/V, held swing 0.201 V, D 0.438, Kpd 1.92 µA/rad, 11.9 CPU min | bandwidth 4 to 6 MHz, phase_margin ≥ 55°, cold_start ≤ 20 µs, no_band ≥ 1, bandwidth_stack_min ≥ 4 MHz, bandwidth_stack_max ≤ 6 MHz, handover_exits 0 | bandwidth_min and bandwidth_stack_min missed | pending cross_bandwidth |
| every block | model | fast_hot_low | 41f5744 | bandwidth 4.306 MHz, phase margin 64.9°, cold start 11.94 µs, NO_BAND flagged, stack 3.79 to 5.02 MHz, no handover exit, Kvco 181.1 MHz/V, held swing 0.242 V, D 0.419, Kpd 2.52 µA/rad, 13.6 CPU min | as above | bandwidth_stack_min missed | as above |
| every block | model | slow_passives_fast | 41f5744 | bandwidth 4.881 MHz, phase margin 64.9°, cold start 11.99 µs, NO_BAND flagged, stack 3.89 to 5.32 MHz, no handover exit, Kvco 194.0 MHz/V, held swing 0.216 V, D 0.455, Kpd 2.75 µA/rad, 12.5 CPU min | as above | bandwidth_stack_min missed | as above |
| every block | model | fast_passives_slow | 41f5744 | bandwidth 6.697 MHz, phase margin 62.2°, cold start 12.14 µs, NO_BAND flagged, stack 5.22 to 7.31 MHz, no handover exit, Kvco 209.5 MHz/V, held swing 0.310 V, D 0.488, Kpd 3.03 µA/rad, 13.2 CPU min | as above | bandwidth_max and bandwidth_stack_max missed | as above |
| every block | noise | slow_cold | 41f5744 | no figures: the impulse-sensitivity run's operating point failed (transient operating point, timestep too small at ptat_bias's HBT xq1) | jitter ≤ 1500 fs (stretch 1100) | not judged | pending cross_operating_point |
| every block | noise | slow_cold | 9c40a4f | jitter 248 fs (estimate), sspd 26 % of it (ref_slicer 33 %, vco 28 %), bandwidth 3.10 MHz, 11.1 CPU min | jitter ≤ 1500 fs (stretch 1100) | met | none |
| every block | noise | fast_hot_low | 41f5744 | jitter 412 fs (estimate), sspd 66 % of it, 14.5 CPU min | as above | met | none |
| every block | noise | slow_passives_fast | 41f5744 | jitter 284 fs (estimate), sspd 36 % of it, 12.5 CPU min | as above | met | none |
| every block | noise | fast_passives_slow | 41f5744 | jitter 454 fs (estimate), sspd 83 % of it, 13.0 CPU min | as above | met | none |
| sspll_core | loop | slow_cold | 3737734 | never locked: the first leg ran on band 5 and tail 19 from vtune 0.415 V, the converter dropped its second clock, so fdiv came 2 ns late in every period and the helper pumped up every period; 643 cycles, phase wander 335.3°, 20 helper pulses, 13.9 mW, step mismatch 1772.8 %, settling spread 102.3°, start error 2.29 MHz, start phase −61.0°, fitted gain 0.59, reference drift 0.217 ps, 212.4 ns, 48.2 CPU min | lock_count 640, lock_phase ≤ 3°, helper_quiet 0, step_agreement ≤ 20 %, loop_settle_spread ≤ 2°, loop_start_error ≤ 0.3 MHz, loop_start_phase 7 to 13°, loop_gain_ratio 0.8 to 1.2, loop_ref_drift ≤ 1 ps, loop_transistor_ns ≤ 220 | lock_count, lock_phase, helper_quiet, step_agreement, loop_settle_spread, loop_start_error, loop_start_phase_min and loop_gain_ratio_min missed | pending cross_loop_slow_cold |
| sspll_core | loop | slow_cold | 5511f94 | the converter's sense nodes start at their running offset, so no clock is dropped and the helper stays silent, but the first leg starts 11.2 MHz high on band 5 and the loop slips about 8.5° a period; 640 cycles, phase wander 182.7°, 13.9 mW, step mismatch 261.3 %, settling spread 28.5°, start error 7.25 MHz, start phase 57.1°, fitted gain 0.96, reference drift 0.217 ps, 212.2 ns, 50.4 CPU min | as above | lock_phase, step_agreement, loop_settle_spread, loop_start_error and loop_start_phase_max missed | pending cross_loop_slow_cold |
| sspll_core | loop | fast_hot_low | 41f5744 | 640 cycles, phase wander 6.74°, no helper pulse, 23.0 mW, step mismatch 47.5 %, settling spread 1.62°, start error 1.18 MHz, start phase 14.1°, fitted gain 0.72, reference drift 0.018 ps, 211.8 ns, 46.5 CPU min | lock_count 640, lock_phase ≤ 3°, helper_quiet 0, step_agreement ≤ 20 %, loop_settle_spread ≤ 2°, loop_start_error ≤ 0.3 MHz, loop_start_phase 7 to 13°, loop_gain_ratio 0.8 to 1.2, loop_ref_drift ≤ 1 ps, loop_transistor_ns ≤ 220 | lock_phase, step_agreement, loop_start_error, loop_start_phase_max and loop_gain_ratio_min missed | pending cross_loop_fast_hot_low |
| sspll_core | loop | fast_hot_low | 5511f94 | 640 cycles, phase wander 6.71°, no helper pulse, 23.0 mW, step mismatch 48.2 %, settling spread 1.63°, start error 1.17 MHz, start phase 14.04°, fitted gain 0.72, reference drift 0.018 ps, 211.7 ns, 42.1 CPU min | as above | lock_phase, step_agreement, loop_start_error, loop_start_phase_max and loop_gain_ratio_min missed | pending cross_loop_fast_hot_low |
| sspll_core | loop | slow_passives_fast | 3737734 | 640 cycles, phase wander 0.53°, no helper pulse, 18.7 mW, step mismatch 16.4 %, settling spread 0.58°, start error 0.119 MHz, start phase 6.89°, fitted gain 1.24, reference drift 0.177 ps, 212.1 ns, 38.4 CPU min | as above | loop_start_phase_min and loop_gain_ratio_max missed | pending cross_loop_slow_passives_fast |
| sspll_core | loop | fast_passives_slow | 41f5744 | 640 cycles, phase wander 0.65°, no helper pulse, 19.3 mW, step mismatch 15.6 %, settling spread 0.49°, start error 0.072 MHz, start phase 8.22°, fitted gain 0.83, reference drift 0.055 ps, 211.9 ns, 45.7 CPU min | as above | met | none |

The pfd bench now loads up and dn with the pulse latch that the logic's catcher maps to, in place of the earlier catch flops. The dead zones and the absence of pulses at zero error hold at every crossing. The pump's up and down currents differ by 18.4 to 28.2 % across the tune window at the crossings, as they do at the corners (17.0 to 27.3 %), against the 10 % of pump_mismatch.

The slicer's fall time lies between 31.2 and 46.3 ps at the crossings, below the 53.5 ps of the slow corner that the list of open items carries as the case slicer_fall_slow. No row holds the fall time.

In the first crossing run the slicer bench stopped at all four crossings because the transient operating point did not converge. No figure was lost to a design fault. The bench now tries the typical bias guesses, no guesses, and the guesses with a 1 TΩ shunt on every node, in that order, and only when ngspice reports a failed operating point. The results above come from that bench, and the failure note "ref_slicer: no operating point at the crossings" gives the details.

The divider bench drives the chain as sspll_core wires it, from a differential sine of 0.45 V on each side about vdd_osc through about 25 Ω of rppd per side. Its bias comes from ptat_bias at the crossing, and pfd_dz and the logic's inputs load fdiv, q1 and q0. It counts the tank cycles in each of six or seven fdiv periods after two settling periods. At slow_cold the converter's self-bias needs almost those two periods to settle from the typical start state, and the first version of the bench, with half a period less at the end, saw only five whole periods at 8 GHz and stopped. The run length was raised by one fdiv period, and the rows above come from that bench. The chain's current is lowest at slow_cold (1.597 mA) because its bias is PTAT.

The open case div_cross_ss_rbcs (ss devices, low-resistance rppd and 125 °C) lies at none of the four crossings. The slow corner has the same devices and temperature with high-resistance rppd, and the chain divides there at every frequency (`signoff sim signoff/sspll.toml divider --corner slow`, commit a0a114f: divides_ok 1, 2.151 mA, 895.3 ps). The case itself was tried once with a copy of the crossings file that adds a corner of ss devices, 1.14 V and 1.425 V, 125 °C, res_bcs, cap_wcs and hbt_wcs (kept under `build/`, not committed). That run stopped at the operating point with every aid of the bench, with NaN at the tank source's rppd and the bias nodes. The cause was the pfd_dz load, whose flip-flops the solver did not settle together with the chain (see "Divider bench: no operating point at slow"). With the bench that solves its first time point once, from ptat_bias and pfd_dz each solved alone, the same copy of the crossings file gave a figure on commit 8f2da29 (`signoff sim build/cross/crossings.toml divider --corner ss_rbcs`, schematic, one core). The first point was found with the second aid, and the chain divided at every frequency (divides_ok 1, 2.496 mA, 814.5 ps). The four crossings above were not rerun with this bench.

With the follower sspd, the amplitude trim settles at tail codes 17 to 19 with 0.91 to 0.95 V of swing at every crossing, and the largest V_CE is 1.46 to 1.52 V, so vce_max is met wherever the tuning bench ran. band_reach is missed at fast_hot_low (8.20 MHz) and slow_passives_fast (6.29 MHz), the two crossings with bcs capacitors, where the bands sit highest. At slow_passives_fast the reach fell from 8.97 MHz with the earlier sspd, as it fell at the slow corner. At slow_cold the tuning bench found its band and tail and then stopped at the sweep's first operating point, which the earlier sspd passed at that crossing (10.33 MHz of reach). The log points at ptat_bias's HBT, as in the runs listed under "Runs that stopped".

With the follower sspd and ref_clk from ref_slicer, the samplers pull the tank by 0.029 to 0.140 MHz/rad at the three crossings where the pulling bench finished, against 5.58 and 0.522 MHz/rad with the earlier sspd at slow_cold and fast_passives_slow. At slow_cold the run was stopped by the crossings file's 30-minute limit during its fine runs, while eight runs shared the eight cores. It had placed the lock point at −127.0°, and its fine runs took about 10 CPU minutes each.

With the follower sspd and R = 10.45 kΩ, the model bench finds its operating points at every crossing. The unity gain spreads from 3.30 MHz at slow_cold, where Kvco is lowest (155 MHz/V) and the held swing is 0.201 V, to 6.70 MHz at fast_passives_slow, so bandwidth_min misses at slow_cold and bandwidth_max at fast_passives_slow, as the two rows miss at the slow and fast corners. The stacked rows miss at every crossing. Phase margin, cold start, NO_BAND and the handover hold everywhere. The jitter estimates (284 to 454 fs where the noise bench ran, from .noise and simulated sensitivities) meet both jitter rows. At slow_cold the noise bench of 41f5744 stopped at the impulse-sensitivity run's operating point. That deck starts the tank from the differential kick, and at slow_cold its operating point sometimes fails with every aid, with NaN at every node of ptat_bias, the vco and the tank. Since commit 9c40a4f the run is repeated with the first Newton attempt skipped when that happens, and the noise bench runs through there with 248 fs. The tuning bench's sweep meets the same failure at 7 of its 96 points, and the reruns that hold ptat_bias at each point's unkicked operating point (failure note "Operating point at slow_cold: tuning and noise benches") have not yet carried a whole run through.

On commit 41f5744 the loop bench ran at the two crossings where it had run before. At fast_passives_slow every loop row is met (0.65° of wander, 15.6 % of step mismatch). At fast_hot_low the loop counts 640 cycles with the helper silent, but its settling periods end 1.18 MHz off the lock and the phase wanders 6.74° in the last 20 periods, and the model parts from the transistors by 47.5 % with a fitted gain of 0.72. On commit 3737734 the loop bench ran at slow_cold and slow_passives_fast for the first time with the follower sspd and R = 10.45 kΩ. At slow_passives_fast the loop locks (0.53° of wander, 16.4 % of step mismatch), but the settling periods' tank phase sits 2.2° below their lock-point estimate, so the first edge after the step carries only 6.89° of the 10° step, and the fitted gain is 1.24. At slow_cold the loop never locked. The divider's fixed start state left the converter's coupling capacitors near 0 V where they run at about −110 mV, so the converter dropped its second clock and fdiv came 2 ns late in every period (failure note "Loop bench: the converter dropped a clock at the start of the first leg at slow_cold"). With the sense nodes started at their running offset (commit 5511f94) no clock is dropped and the helper stays silent, but the first leg starts 11.2 MHz high and slips about 8.5° a period. Band 5 was chosen by the band search at 0.6 V with ss_en low, and with the sspd enabled the loop deck tunes at only about 116 MHz/V between 0.41 and 0.6 V and about 46 MHz/V below, so the lock sits near the flat bottom of band 5's range. A band search that sees the tank with ss_en high, or a first leg that moves to the neighbouring band, was not tried. The rerun at fast_hot_low on 5511f94 repeats the earlier figures there, and its first leg tuned at about 92 MHz/V against the 168.4 MHz/V of the fit, which looks like the same gap between the tuning deck and the loop deck.

With the earlier sspd (commit 37d94fd), at fast_passives_slow the sspd's Gm window share D was 0.4994, above the 0.4944 of gm_window_max, and its lock point moved by 14.7° across the tune window (17.1° at tt). Its Kpd ratios are met.

### Runs that stopped

In the runs of commit 37d94fd, with the earlier sspd, nine of the twenty runs printed no figures. Seven of them stopped at an operating point, all at the two crossings with ss devices and a 1.14 V rail (slow_cold and slow_passives_fast). They are the sspd bench's first deck at both, the pulling deck at slow_passives_fast, the model bench's Kvco deck at slow_cold and its detector deck at slow_passives_fast, and the detector deck of the loop bench's step comparison at both. Each of these decks holds ptat_bias together with the sspd. In every log ngspice reports, before its first stepping aid, that the temperature limiting function received NaN. Dynamic gmin stepping, true gmin stepping, source stepping and, where it is allowed, the transient operating point then fail, and the last node voltages are NaN at every node of ptat_bias, including the thermal node of its HBT xq1. The pulling deck's second and third aids (node sets from the tuning deck, then with ptat_bias solved alone and source stepping in 100 steps) stopped as well. Their last iterates are finite and move most at the sspd's dummy hold nodes, by about 0.1 mV between the last two iterations. The band searches and trims at these crossings found their points, and so did the loop bench's first leg (its open deck with the fourth aid at slow_cold).

To see which part stops the solver, the model's detector deck of slow_passives_fast was copied and run by hand as an operating point. The copies are not committed. The copy stopped the same way as it was and with `.option rshunt=1e12`, and solved with dynamic gmin stepping once the sspd and its ss_en tie were removed. So at ss with a 1.14 V rail, ptat_bias has no operating point that ngspice finds while the sspd loads it. The open case ptat_bias_operating_point records the same for a deck with the sspd at slow_cold. The sspd bench and the detector deck start without node sets, and the Kvco deck with node sets, and all of them stopped. No bench or circuit was changed for these runs.

At fast_hot_low the sspd bench measured Kpd 2.608 µA/rad with a lock point at −164.8° at vtune 0.3 V, and 3.191 µA/rad at −202.5° at 0.6 V. At 0.9 V the mean current into vtune stayed negative at every phase of three placements of the fine points (−3.2 to −12.0 µA), so the sspd has no lock point there. The slow corner shows the same and prints a Kpd ratio of 0. At one tank phase (174°, held voltage −46 mV) the mean current falls from +1.04 µA at vtune 0.3 V to −0.99 µA at 0.6 V and −5.73 µA at 0.9 V. The bench then stopped in the Gm measurement at 0.6 V, because the lock point lies about 30° before the held voltage's zero crossing, so both outer fine points held voltages of one sign (−243.8 and −45.9 mV). This is the output stage's compliance on the 1.14 V rail, which the open case of kpd_high_min records at slow.

At fast_passives_slow the loop bench's first leg ran from vtune 0.622 V on band 6, and the detector deck of its step comparison ran. Within 85° of the detector's lock point the held voltages did not rise strictly with the tank phase, so the measurement stopped. The restart takes Kpd from that measurement, so in this run and in the two that stopped at the detector's operating point the restarted leg was never simulated and no lock row has a figure.

## Design decks at the crossings

The output buffer and the loop filter have no command bench, so their design decks were run once at each crossing. For each crossing, copies of `benches/out_buffer_tb.sp` and `benches/loop_filter_tb.sp` were placed in `build/crossing_decks/NAME/` beside the kit's `.spiceinit`. A copy differs from its deck only in the four `.lib` sections (mos_ss or mos_ff and the crossing's hbt, res and cap sections, for example hbt_wcs, res_wcs and cap_wcs at slow_cold), in `.temp`, in the supply parameters (vdd_osc and vdd_logic in the buffer deck, vdd and vdd_osc in the filter deck) and in the include paths. Each copy was run as `PDK=ihp-sg13g2 ngspice -b DECK` in its folder. The buffer deck is that of commit a0a114f, and the filter deck is the one committed together with these rows. The copies are not committed. Both decks take their bias from ptat_bias at the crossing. The buffer deck drives the buffer from the tank through 25 Ω per side into the converter's clock input, and was run at trim code 8 only, so its duty is the untrimmed one.

The loop filter deck measures R, C1 and C2 from the filter's own admittance at 1 MHz, through a meter in series with the filter. It then closes the preset switch for 1 µs, once on a vtune that starts at 0.9 V and once at 0.3 V, with the idle charge pump, the sspd with ss_en low and the vco's varactor pair on vtune. vtune is compared with v_preset as it was just before the switch closed. At tt, run the same way from a copy with only its include paths changed, the deck gives R = 9.00 kΩ, C1 = 16.01 pF and C2 = 0.841 pF (C2 includes the 30 fF of wire on vtune), and vtune stays +159.6 mV and −164.6 mV away from v_preset 1 µs into the preset.

The preset does not hold vtune at 0.6 V, at tt or at any crossing. v_preset is a tap of the rppd string in ptat_bias, with 0.9 pF and no buffer behind it, so the 16.8 pF of the filter pulls it most of the way to vtune when the switch closes, and the string recharges it only slowly. At tt v_preset moved by +195 mV from a 0.9 V start and by −201 mV from 0.3 V within 0.5 µs, and v_amp, which hangs from the same string, moved by +148 mV and −152 mV. A band search that counts for 0.5 µs at a vtune 0.15 to 0.2 V away from 0.6 V is off by 30 to 40 MHz at about 190 MHz/V. The plan expects v_preset to be buffered, so that closing the switch moves neither v_preset nor v_amp. The remedy belongs in ptat_bias (a buffer on v_preset) and was not made here. The filter's R, C1 and C2 follow the rppd and cap_cmim corners and have no limit of their own.

The output buffer draws 10.67 mW at fast_hot_low, above the plan's 9 mW. Its swing, duty at code 8 and V_CE are within the plan at every crossing, and 0.650 Vpp at slow_cold is the smallest swing.

The loop filter rows were run with the ptat_bias of commit a0a114f, whose v_preset was a bare tap of an rppd string. The buffered v_preset that is now in the tree was not run at the crossings. At tt, the filter deck with the present ptat_bias finds no operating point, and a copy with `.option rshunt=1e12` added ran: vtune was 4.8 mV from v_preset 1 µs into the preset, and v_amp moved by 0.4 mV. That copy is not committed.

## Not run yet

The loop bench has run at all four crossings, each on the commit that its rows name, and none of those runs has the loop filter that was re-centred after them. The tuning bench and the pulling bench at slow_cold gave no figures (see above), and the version of the tuning bench that tries both operating points there (commit 6b6c4b3) has not been run as a whole bench. The design decks of ptat_bias, ref_slicer, sspd, vco, amp_detect, pfd_dz, charge_pump and the divider have not been run at the crossings. The divider bench covers the chain with its own bias and loads, so its design deck was not repeated. The buffer's duty trim was not swept at the crossings.
