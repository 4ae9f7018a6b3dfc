# Phase-domain model

The model in `model/` is the subsampling loop reduced to tank phase, tune voltage and the voltage on C1. It runs once per reference period. At each sampling edge the sampler takes A·sin θ, where θ is the tank phase from the lock point. The voltage that the Gm sees is not that sample alone: the detector keeps part of earlier samples, so the held voltage is Σ h_k·A·sin θ(n−k), where h is the detector's impulse response per period (it sums to one, and h = (1) is a detector without memory). The Gm turns the held voltage into a current through its measured large-signal curve, and the pulser lets that current into vtune for the share D of the period, from the window's measured opening t_w after the sampling edge. The helper pump adds a pulse as long as the divider's timing error whenever that error is outside the selected dead zone. Between edges the filter (R in series with C1, all across C2) and the oscillator (dφ/dt = 2π·Kvco·Δvtune) form one linear system, which is stepped exactly with a matrix exponential over each stretch of constant current.

The linear loop gain is taken exactly at the reference rate, with no delay approximation. Let Φ be the system's free step over one period T = 4 ns and x1 the state at the next sampling edge after one window of unit current, opened at t_w and closed at t_w + D·T. A window then moves the tank phase at the m-th following edge by c·Φ^(m−1)·x1 (c picks the phase), so

L(z) = A·Gm · H(z) · c (zI − Φ)^(−1) x1, with H(z) = Σ h_k z^(−k) and z = e^(j2πfT).

The loop bandwidth is the unity-gain frequency of |L|, searched below half the reference rate, and the phase margin is read there. The closed-loop −3 dB frequency of L/(1+L) is printed beside it. At low bandwidth and with h = (1) this is the continuous loop Kpd·Z(f)·2π·Kvco/s delayed to the window's centre, t_w + D·T/2. With the plan's figures and a window that opens at the edge it gives 4.94 MHz and 63.7°, about 2° more than a half-period delay would give. The time-domain part uses the same h and t_w, so both halves of the model see the same detector.

| File | Contents |
|---|---|
| `parameters.py` | the measured parameters, the Gm curve, the detector's response and the window's opening |
| `detector.py` | sampler, Gm window, PFD dead zones and pump, one period at a time, and the response from a measured step |
| `filter.py` | the filter and oscillator as a state-space system, exact steps |
| `loop.py` | `open_loop_gain(params, f)` in z, bandwidth, margin, `simulate(params, start, periods)` |
| `spread.py` | bandwidth with every loop-gain factor at one edge of its spread |
| `handover.py` | the helper-to-subsampler handover cases |
| `acquisition.py` | the time constants and lock-in range that the logic's plant takes |

`simulate` starts from a `loop.Start` (tank phase in degrees from the lock point, vtune and the C1 voltage in volts, and optionally the phase of the samples before the first edge, by default the start phase) and returns the tank phase in degrees at each sampling edge, the first being the start. The phase is not wrapped, so a cycle slip shows as 360°.

## The model bench

`python3 -m bench.run model` (bench `model` in `signoff/sspll.toml`) measures every parameter at the corner of its own run, through the corner's header and netlist, and then runs the model. The measurements are in `bench/blocks.py`, and the amplitude detector's threshold is taken with the amp bench's own deck.

| Parameter | How it is measured |
|---|---|
| lock vtune, Kvco | band search on the circuit's frequencies and TRIM replayed on the running, loaded tank (`bench/trim.py`), whose code is the tail code of every deck below, then a grid of 0.05 V steps from 0.425 to 0.775 V on the chosen band with ss_en low, which gives a first estimate of the lock. The six inner points run first, and 0.425 and 0.775 V only when the lock or a slope inside the lock window (below) needs them. The lock vtune and the loop's Kvco are then taken with the sspd sampling, on frequencies free of the integration step's error (see "Kvco with the sspd sampling" below), and the slope over ±25 mV about that lock without sampling is printed beside it (`kvco_plain_mhz_per_v`) |
| tank swing | the mean of the two sampling points' swings, each over the reference period that they are read on. It sets the tank of the detector decks below |
| Kvco spread, lock window | the slopes between the grid points that lie within the lock window. FINE keeps the band whose frequency at 0.6 V with ss_en low lies nearest 8 GHz, so the lock can fall anywhere within half a band step (in vtune) of the lock of a band that runs at exactly 8 GHz there. That centre is 0.6 V less the sampling's shift of the tank at the lock over the slope without sampling |
| lock point, Gm curve | the sspd against an 8 GHz tank of that swing, sixteen sampling phases a turn, each held for one period (two if the step below shows memory). The lock point is where the sine fitted to the mean current falls through zero, and the curve is the static output current against the held voltage within 85° of it |
| A, Gm | from the step about the lock point (below): A is the change of the held voltage over the step's change of tank phase, and Gm the change of the static current over the change of the held voltage. The turn's curve keeps its shape and is scaled so that its slope at the zero is the step's Gm |
| window opening t_w | in the same run, the time after the sampling edge at which the output current has moved half way to its static value, the median of the four phases with the largest current. The same run gives the lag of ref_clk's edges behind their placing in tank degrees, which the step below corrects for |
| detector response h, D | the same deck with 5 periods at 5° before the lock point and 5 at 5° after it, after two more periods that let the deck leave its operating point (`detector_step`). The reference's edges move and the tank stays, and the tank phase at each edge is measured. Each period's mean current after the step, as a share of the final change, gives the step response, and h is its difference from period to period. The final value is the mean of the last three periods, and the value before the step the mean of the last three before it. D is the change of the mean current over the change of the static current (see "The window share D" below) |
| amp_detect threshold | the amp bench's deck (ptat_bias, the loop filter and amp_detect against a tank of set swing), one swing a run, halving the range 0.85 to 0.95 V three times to a bracket of 12.5 mV. Only if every decision falls to one side is the end of the range run, and then the amp bench's whole range is halved in the same way |
| pump currents | three operating points of charge_pump at the lock vtune (up, down, idle) |
| dead zones | pfd_dz with the pump, filter and logic loads, the smallest phase error that fires the pump in each zone and sign, to within 5 ps (see "The dead zones" below) |
| R, C1, C2 | an AC run of loop_filter with preset low, fitted to Y = sC2 + sC1 / (1 + sRC1) |

A detector whose step is complete in its first period needs only one period at each phase. The step deck runs after the turn, so when any share of its step is more than 1% away from one, both decks are run again with two periods a phase and eight periods a side (`detector_held`, `detector_step_held`).

### The window share D

D is the share of the static current that reaches vtune as charge in one period. The loop works within a few degrees of the lock point, so the model takes D there, from the 10° step: the change of the period's mean current over the change of the static current, which is read 1.0 to 1.8 ns after the sampling edge like the Gm's. A·Gm·D is then the charge per period of a small phase error, with the window opening at t_w.

Two other measures of the same ratio are in use, and they differ because of where they are taken. The sspd bench fits the mean current against the static current over its four fine points, 24° either side of the lock point, at vtune = 0.6 V and a tank swing of 0.9 V. That is also a measure at the lock point, and it agrees with the step. The model bench prints `d_turn_ratio`, the same fit over all sixteen phases of a turn, which the model used before. The share is not the same at every current. At the outer points of the turn, where the static current is 4 to 7 µA, it is 0.43 to 0.46 at tt, 0.36 to 0.49 at slow (the lower values on the sourcing side) and 0.41 to 0.48 at fast, while about the lock it is 0.42 to 0.52. A straight line over the whole turn is set mostly by the outer points, so it reads 1 to 16% below the share at the lock.

| D (schematic, CI run of 6e9499e) | tt | slow | fast |
|---|---|---|---|
| whole turn, model bench (`d_turn_ratio`) | 0.442 | 0.415 | 0.437 |
| step about the lock, the model bench's own decks read again | 0.489 | 0.419 | 0.519 |
| fine points, sspd bench | 0.487 | 0.430 | 0.506 |

### The detector gain at the lock point

A and Gm come from the same step as D, so that Kpd = A·Gm·D is the step's own Kpd (`kpd_step_ua_per_rad`), the charge per period of a small phase error where the loop works. The held voltage is not a clean sine. About the lock point it rises faster than its fundamental, by 11% at tt, 9% at slow and 7% at fast in the runs under Results, so the A of a sine fitted over the turn (`held_swing_turn_v`) reads low. The model used that A until now, and its Kpd was 12% and 15% below the step's at tt and slow. The turn's A, its Gm at the curve's zero (`gm_turn_us`), its D and its Kpd from the mean current (`kpd_mean_ua_per_rad`) are still printed beside the step's figures.

The Gm curve gives the large-signal current, which the time-domain model needs far from the lock point (lock-in range, handover, cold start). It is the turn's static current against its held voltage, multiplied by one factor so that its slope at the zero equals the step's Gm. The factor was 1.017, 1.078 and 0.942 at tt, slow and fast in the runs under Results. The model's held voltage is A·sin θ with the step's A, so away from the lock point it reads higher than the flat-topped held curve, by up to the 7 to 11% above.

### Kvco with the sspd sampling

The sampler's load moves the tank, so the loop's Kvco is taken on the oscillator deck with ss_en high and the sspd sampling the tank on the deck's 250 MHz reference (a pulse source through 100 Ω with 30 ps edges, as in the tuning deck). The deck's reference starts high and falls first 0.3 ns after the start, so every point sees its first sample once the tank has settled. Each of the two points, 25 mV either side of the lock vtune, is read over one whole reference period after one period of settling, from one falling edge of ref_clk to the next. Its frequency is the tank's whole phase advance between the two edges, with the cycles interpolated between rising zero crossings, so that both ends of the window sit on a sampling edge in both points.

Every frequency of the lock search is read at the decks' 2.5 ps trapezoidal step, which runs an 8 GHz tank about 10.5 MHz slow. The rule maps a tank at f to one read at arctan(πfh)/(πh), so each reading is taken back with tan(πfh)/(πh), and band search looks for the frequency that 8 GHz reads at the step. The first sampling point is run again at 1.25 ps. What the correction leaves between the two falls as h², so its value at zero step, four thirds of their difference beyond the 2.5 ps reading, moves every sampling reading. It was −0.90, −1.48 and −0.66 MHz at tt, slow and fast in the runs under Results, and the bench stops if it passes 3 MHz. The two points then give the straight line to 8 GHz. They start about the grid's lock and are run again about the lock they find until it lies within 5 mV of their centre.

The vtune node is held through 1 kΩ with the loop filter on it and its preset open, as sspll_core holds it, and the sspd's current moves it. That current follows the sampling phase, which the two points do not share once their frequencies part, so Kvco is the frequency change over the change of v(vtune) averaged over the same period, not over the 50 mV applied. In the last pair of each run under Results the two points sat about 0.5 mV above and 0.4 mV below their sources at tt, 0.8 mV below at slow and 2.6 mV above at fast.

In the runs under Results Kvco with the sspd sampling is 193.0, 131.1 and 152.2 MHz/V at tt, slow and fast, within 1.5% of the slope without sampling at the same vtune. The sampling moves the tank by only +0.8, +1.7 and −0.5 MHz at the lock, so the lock with sampling lies within 9 mV of the grid's. With vtune on 1 kΩ alone the bench read 200.3, 175.7 and 188.4 MHz/V (runs of commit 1bd89e5), and before the step's error was taken out 206.8, 186.9 and 198.2 MHz/V at 0.714, 0.640 and 0.562 V (.ci/run of commit e9a032b). The design review read 222, 172 and 180 MHz/V from a fit of the loop deck's period frequency, over only 4 to 5 mV of vtune, which was too little to set the loop by. The reading is taken over the second reference period after the tank's start, while its swing still settles from the kick, so it moves a little with the period that it is taken on. Runs that compared the first and second periods were scratch runs outside the tree, and their figures are not kept here.

The sampling points also give the tank swing that the detector decks use (the table under Results). It lies 3 to 4% below the swing of the grid's points without sampling, which are read 0.3 to 0.9 ns after the start while the tank still settles from its kick.

### The stacked bandwidth

The stacked bandwidth puts A, Gm, D and Kvco at the same edge of their spreads at once. Each spread comes from this run or from the kit's own data, never from a tolerance written into the bench.

| Factor | Spread | Source |
|---|---|---|
| A | ± (one tail code step + the detector's offset + half its bracket) | The trim stops at the first code whose swing reaches amp_detect's threshold, so the swing lies up to one code above the threshold. The code step is the slope of the swings that the trim measured at this corner, at the trimmed code. The offset is the measured threshold less the 0.9 V target |
| D | the shortest and longest window over their mean, among the four phases with the largest static current. Each window runs from the current's half-way point after the sampling edge to its half-way point back | detector run of this corner. The reference here has an exact 50% duty, so the slicer's duty error is not in it |
| Gm·R | ± √2 times the kit's relative mismatch of one rppd resistor (smm_rsh, read from the kit's rppd mismatch model) | The corner's own sheet resistance (260 Ω/□ at res_typ, 286 at res_wcs, 234 at res_bcs) moves the degeneration and the filter resistor together and is already in the run |
| Kvco | the slopes inside the lock window, as above | tuning grid of this run |

The filter stays at the values measured at that corner, because the corner's own rppd and cap_cmim are already in them.

The window rows take Kvco alone to the lowest and the highest of those slopes and keep every other factor as measured (`bw_window_min_mhz`, `bw_window_max_mhz` and the lesser margin of the two, `pm_window_min_deg`). They give the bandwidth wherever FINE can leave the lock on the chosen band at this corner.

### The dead zones

Each zone run starts from the bias and pump's own operating point, gives one zero-error cycle and then one phase error a reference period. The errors that a run can end on form a fixed lattice: the grid of 40 to 400 ps in 30 ps steps for the narrow zone (250 to 890 ps in 40 ps steps for the wide one), each step cut into fifths and the fifths again into fifths, which gives 1.2 and 1.6 ps. The four searches (two widths, two signs) bisect that lattice side by side, one error each a run, so a run holds up to four probes. dz_wide comes from a source through 100 Ω and switches 2.5 ns after the sampling edge of the last narrow probe, when that probe's pulses and reset are over and the RC nodes sit discharged. Nine runs close every bracket when the zones lie inside the grids. A zone below the grid's first point is searched on the fifths below it.

Near its edge a zone fires or not within a few picoseconds depending on the run, so neighbouring probes are not always ordered. In the CI run of commit bef9899 at tt the wide zone fired at 501.2 ps, stayed silent at 502.8 ps and fired again at 504.4 ps. The zones printed are therefore good to about 3 ps, inside the 5 ps to which they are searched.

### Run time

The bench's cost is mostly the oscillator's band search, trim and tuning grid, the detector's two decks, the amplitude detector's threshold and the dead zones. Each detector phase is held for one period, the step runs five periods a side, and the threshold takes one swing a run and halves the range, which lands on the same 12.5 mV cell as the two rounds of three swings did. The table compares two runs of `signoff sim signoff/sspll.toml model --corner tt` on the same circuits, before (commit 2eb3ed6) and after (commit 6278366) that change.

| Decks at tt | CPU s before | CPU s after | simulated ns before | simulated ns after |
|---|---|---|---|---|
| band search, trim, tuning grid, local Kvco | 200 | 189 | 26.9 | 26.9 |
| detector over the turn | 220 | 128 | 134.3 | 70.3 |
| detector step | 142 | 95 | 74.3 | 50.3 |
| amp_detect threshold | 130 | 67 | 84.0 | 42.0 |
| dead zones | 197 | 198 | 428.0 | 428.0 |
| pump and filter | 3 | 3 | 0 | 0 |
| whole bench | 893 (14.9 min) | 681 (11.4 min) | 747.5 | 617.5 |

The figures that the change touches moved by at most 0.6%: A 274.6 mV/rad in both, Gm 21.67 and 21.55 µS, the whole-turn D 0.4415 and 0.4409, the window's opening 358 ps in both, the step's Kpd 3.272 and 3.277 µA/rad and its first share 1.002 in both, and the threshold's bracket 0.8988 to 0.9113 V in both. On the whole-turn D the model gives 5.404 and 5.368 MHz with 65.3° in both runs, so the tolerance of the shorter bench is 1% on the bandwidth and 0.1° on the margin. The dead zones and the oscillator's runs were as before, and they were then over half of the bench. The bisection of the dead zones and the shorter tuning grid that followed are recorded in the failure note "Model and noise benches: CPU time".

The Kvco with the sspd sampling adds two points of 8.55 ns (17.1 ns, 42 to 45 CPU s at tt), so the bench now simulates 392.3 ns a corner against 375.2 ns before (the tt run of 014c39f and the runs under Results). With A and Gm taken from the step, the turn still places the step on the lock point and gives the large-signal curve, the window's opening and D's spread. Turns of 8 and 12 phases were tried in scratch runs outside the tree, whose figures are not kept. The window's opening differs from one strong phase to another, so with eight phases the median of the four strongest moves, and D's spread with it, and twelve phases lose the curve's outer points for a small saving. The turn keeps its 16 phases. The memory fallback still needs both decks: with one period a phase, a detector that keeps part of a sample reads each phase partly at its neighbour, which shifts the zero of the mean current by up to that share of the 22.5° step, and the step, which now gives A, Gm and D, is placed on that zero. The fallback did not run at any corner here (first shares 1.002, 1.001 and 0.998).

The handover case starts the model at both edges of the narrow dead zone, each with a frequency error of +4 and −4 MHz (vtune and C1 moved together, as the helper leaves them), with the wide zone selected, and runs 500 reference periods. `handover_exits` counts the cases in which the timing error leaves the wide zone or the pump fires, and `handover_margin_ps` is the least distance left to the wide zone's edge.

The cold start runs the logic in Icarus through cocotb around `model/plant.py`, with the plant's bands, gains and dead zones taken from the same measurements. Its amp_high at each tail code is the level that TRIM's replay read on transistors at this corner, so the logic's TRIM retraces the replay, and the bench stops if the logic's search does not end where the replay ended. The plant's swing at each code comes from a straight line through the replay's settled swings.

The bench prints the bandwidth, margin and stack before the cold start, and it runs no noise analysis. The jitter estimate is a bench of its own (`noise`, described in the document "Phase noise and jitter estimate"), so a failed .noise can never blank a model row.

## Step agreement with the transistor loop

The loop bench settles its restarted leg for 4 periods and then moves the reference's edges by 10° of tank phase inside the same run (the README's section on the loop bench). The model starts at the first sampling edge after the step, from the transistors' tank phase against the settling periods' lock point, and from vtune and the C1 voltage averaged over the tank period centred on that edge. vtune carries 12 to 13 mV of tank ripple, so a single sample of it put the model's start up to 0.7 MHz away from the tank's own frequency at slow. The model's oscillator is referenced to the settling periods' tuning line, which puts 8 GHz at the restart vtune.

The blocks are measured again at the loop's band, tail and restart vtune with the model bench's own functions (`bench/step.py`): A, Gm, D and the response per period from the detector's step about the lock point, Kvco with the sspd sampling, the pump and the filter. The dead zones are not measured. A wrapped tank phase is at most 62.5 ps of timing error at the PFD, far inside the wide zone that the loop deck selects, so every zone is set to a whole reference period and the helper never fires in the model.

`step_mismatch_pct` is the largest difference of the two phases over the 40 periods after the step, in percent of the step, so a model that runs 2° from the transistors at its worst edge gives 20 %. `gain_ratio` is the factor on the model's detector gain that fits the transistors' trajectory best in least squares. Beside them the bench prints the Kpd and Kvco that the transistors' own periods after the step imply (`step_loop_kpd_ua_per_rad`, `step_loop_kvco_mhz_per_v`), so that a gain ratio away from one can be traced to a block.

| Figure (schematic, loop bench in the .ci/run of commit d2e2452) | tt | slow | fast |
|---|---|---|---|
| step_mismatch_pct | 8.56 | 6.93 | 10.36 |
| gain_ratio | 0.991 | 1.017 | 0.923 |
| Kpd of the model, from the step (µA/rad) | 3.118 | 2.040 | 3.795 |
| Kpd that the transistors imply (µA/rad) | 3.063 | 2.198 | 3.782 |
| Kvco of the model, with the sspd sampling (MHz/V) | 194.9 | 141.4 | 160.2 |
| Kvco that the transistors imply (MHz/V) | 197.9 | 137.0 | 163.9 |

The model's Kpd agrees with the transistors' within 8% and its Kvco within 3% at every corner, since the oscillator deck now holds vtune with the loop filter on it, as the loop deck does. With vtune on 1 kΩ alone the sampling deck's Kvco read 9 and 15% above the transistors' at slow and fast (loop bench at commit 4755979), and the gain ratio was 0.965 and 0.920 there. The loop deck's tank still swings about 0.84 V peak differential against about 0.91 V in the oscillator decks at the same codes (failure note "Loop bench: the tank swings lower in the loop deck than in the oscillator decks").

The slicer does not follow the reference's step at once. At the stepped edge ref_clk moves 0.36, 0.29 and 0.42 ps less than the reference at tt, slow and fast, which is 1.0, 0.84 and 1.2° of tank phase, and the shortfall falls to 0.19, 0.16 and 0.19 ps one period later and under 0.08 ps from the third period on. That is the circuit's own behaviour, and the model does not copy it, so its first edges after the step carry up to about a degree of the difference.

## Loop filter

The filter is R = 8.08 kΩ, C1 = 20 pF and C2 = 0.6 pF (spice/loop_filter.sp). R is one rppd of 0.5 µm by 15.76 µm, as wide as the Gm's degeneration, so that Gm·R stays a ratio. C1 is five cap_cmim units of 4.0 pF and C2 one of 0.6 pF. The zero sits near 0.9 MHz, about a sixth of the bandwidth, and with the vtune wiring the ripple pole sits near 30 MHz, about five times the bandwidth.

R came down from 8.74 kΩ once the model bench took its tail code from TRIM's replay on the running tank, which picks higher codes than the early-swing trim (19, 23 and 16 at tt, slow and fast against the tuning bench's 18, 22 and 14 in the same run) and so raises Kpd. With the lock vtune and Kvco free of the step's error and vtune held by the filter, the runs under Results give 4.93, 2.48 and 4.30 MHz at tt, slow and fast with 65 to 68° of margin. Slow misses 4 MHz, and the row stands in `signoff/pending`. C1, C2 and the zero come from the earlier choice of R = 8.74 kΩ below.

The loop gain was set from the step's Kpd and the Kvco with the sspd sampling. On the old filter (R 10.45 kΩ, C1 16 pF) the model runs of commit d49663e gave 6.69, 4.74 and 6.86 MHz at tt, slow and fast, so bandwidth_max failed at tt and fast (failure note "Model bench: the bandwidth on the step's Kpd"). The fast bandwidth was 1.446 times the slow one, just inside the 1.5 that the two bandwidth rows leave, so the filter's gain had to put slow and fast equally far inside 4 and 6 MHz. We rebuilt each corner's loop from that run's printed block figures with the model's own code and scaled R, C1 and C2 (`tools/filter_scan.py` on the command logs of those runs, which first checks that the unscaled loop gives each corner's printed bandwidth, margin and stack back). R at 0.84 of the old length puts slow and fast about 2% inside the limits. C1 scaled by 1/0.84 keeps the zero where it was, and five whole units (1.25 times) give 67° of margin against 65° for four. Scaling C2 with it to bring the pole to four times the bandwidth cost 2° of margin and 1% of the slow bandwidth, so C2 was kept.

| R, C1, C2 (at tt, scaled from the old filter) | tt | slow | fast |
|---|---|---|---|
| 0.84, 1, 1 | 5.77 MHz, 65.0° | 4.08 MHz, 65.5° | 5.91 MHz, 64.6° |
| 0.84, 1.25, 1 (chosen) | 5.77 MHz, 67.1° | 4.08 MHz, 68.0° | 5.89 MHz, 67.2° |
| 0.84, 1.25, 1.19 | 5.70 MHz, 65.2° | 4.03 MHz, 66.3° | 5.83 MHz, 65.5° |
| 0.80, 1.25, 1 | 5.53 MHz, 67.4° | 3.91 MHz, 67.9° | 5.64 MHz, 67.1° |
| 0.87, 1.25, 1 | 5.95 MHz, 66.9° | 4.21 MHz, 67.9° | 6.08 MHz, 67.1° |

The filter is also the load in the amp, sspd and bias benches. At tt (`signoff sim signoff/sspll.toml BENCH --corner tt`, schematic) at commit 868a3c3 and at commit 014c39f with the old filter, every figure of the amp and sspd benches came out the same. In the bias bench the preset's error moved from 8.8e-5% to 4.5e-4% and the amplitude reference's errors from 2.0e-6 to 2.1e-6% to 3.8e-6 to 4.4e-6% (against 1% for vamp_at_trim), and every other figure stayed the same. The filter-swap fault's patch follows the present values, and the fault now reruns the noise bench and fails its jitter row (failure note "Model bench: the filter-swap fault stops in the noise estimate"). Before that, applied to a copy of the tree at commit e2b94e4, the model bench at tt (`signoff sim signoff/sspll.toml model --corner tt --out build/sim/fault_tt`) read the exchanged filter as R 6.20 kΩ, C1 0.577 pF and C2 20.05 pF and printed a margin of −1.0° against 55, with the bandwidth at 2.30 MHz, so phase_margin fails as the fault expects. The cold start did not lock and handover_exits read 3. Slow and fast were not run with the fault. On the rebuilt loops of the filter scan the exchanged filter gives −0.7 and −1.1° there (arithmetic, not a run).

## Results

Each column is `signoff sim signoff/sspll.toml model --corner NAME` on commit 233937a, one run a corner in its own folder (model, with parameters from the schematic block decks of that run), on the follower sspd and the filter of R = 8.08 kΩ and C1 = 20 pF, with vtune held by the loop filter in every oscillator deck. The tail code is the one that TRIM picks when the bench replays it on the running, loaded tank, and the cold start takes TRIM's decisions from that replay.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, tail code from TRIM | 12, 19 | 4, 23 | 21, 16 |
| lock vtune with the sspd sampling (V) | 0.662 | 0.543 | 0.514 |
| lock vtune of the grid with ss_en low (V) | 0.660 | 0.542 | 0.505 |
| step error left after the correction (MHz) | −1.11 | −1.82 | −0.79 |
| lock window (V) | 0.478 to 0.713 | 0.390 to 0.784 | 0.465 to 0.742 |
| Kvco with the sspd sampling (MHz/V) | 193.0 | 131.1 | 152.2 |
| Kvco without sampling (MHz/V) | 190.1 | 131.3 | 150.1 |
| Kvco spread over the lock window | 0.668 to 1.047 | 0.737 to 1.474 | 0.971 to 1.413 |
| tank swing with and without sampling (V) | 0.935, 0.968 | 0.921, 0.958 | 0.946, 0.985 |
| A of the step (V/rad) | 0.303 | 0.212 | 0.341 |
| A of the turn's sine (V/rad) | 0.273 | 0.199 | 0.320 |
| Gm of the step (µS) | 21.60 | 22.55 | 21.85 |
| Gm of the turn's curve at its zero (µS) | 21.53 | 22.41 | 23.52 |
| D at the lock point | 0.493 | 0.429 | 0.521 |
| D over the turn (`d_turn_ratio`) | 0.440 | 0.413 | 0.437 |
| Kpd = A·Gm·D, the step's (µA/rad) | 3.223 | 2.051 | 3.884 |
| Kpd of the turn's mean current (µA/rad) | 2.505 | 1.743 | 3.157 |
| share of the step in the first period | 1.002 | 1.002 | 0.997 |
| window opening (ps) | 358 | 479 | 265 |
| amp_detect trip on a clean sine (V) | 0.905 | 0.892 | 0.892 |
| spreads of A, D, Gm·R (%) | ±4.21, −1.06/+2.51, ±2.12 | ±4.34, −0.35/+0.29, ±2.12 | ±5.18, −0.64/+1.76, ±2.12 |
| R (kΩ), C1 (pF), C2 (pF) | 8.12, 19.85, 0.641 | 9.08, 21.66, 0.701 | 7.27, 17.95, 0.581 |
| narrow and wide dead zone (ps) | 166, 504 | 236, 647 | 116, 389 |
| bw_mhz | 4.928 | 2.475 | 4.299 |
| bw_3db_mhz | 7.15 | 3.49 | 6.14 |
| pm_deg | 67.5 | 65.3 | 65.9 |
| bw_window_min_mhz, bw_window_max_mhz | 3.385, 5.148 | 1.890, 3.540 | 4.186, 5.931 |
| pm_window_min_deg | 66.0 | 61.7 | 65.7 |
| bw_stack_min_mhz, bw_stack_max_mhz | 3.160, 5.588 | 1.781, 3.767 | 3.888, 6.449 |
| handover_exits, handover_margin_ps | 0, 243.7 | 0, 243.6 | 0, 249.9 |
| cold_start_us, with TRIM's decisions | 11.30 | 10.87 | 12.78 |
| noband_flagged | 1 | 1 | 1 |
| CPU minutes | 33.6 | 33.4 | 39.8 |
| of which TRIM's replay | 26.7 | 24.2 | 31.7 |

The runs shared the machine with other work, so their CPU minutes are higher than in a quiet .ci/run. bandwidth_max, phase_margin, bandwidth_window_max and phase_margin_window hold at every corner. bandwidth_min misses at slow with 2.48 MHz, and bandwidth_window_min misses at slow and tt with 1.89 and 3.38 MHz. The varactor's slope peaks near 0.75 V and falls to 97 MHz/V at the bottom of slow's lock window, and slow's Kpd is 0.53 of fast's. The stacked rows miss at every corner (failure notes "Oscillator decks: vtune on a bare 1 kΩ" and "Loop bandwidth over the corners: varactor centre and detector gain"). TRIM's replay is most of the bench's CPU time. It simulates 512.5 ns of the loaded oscillator at every corner, five search steps and the verify of five logic cycles each after two cycles at TAIL_MID. The lock search with the sspd sampling and its 1.25 ps check adds 2 to 4 CPU minutes a corner. The follower sspd has no memory that the step can see, and the share of the step in the first period lies within 0.3% of one.
