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
| Kvco | band search and tail trim as in the tuning bench, a grid of 0.05 V steps from 0.425 to 0.775 V on the chosen band, the lock vtune by interpolation, then the slope over ±25 mV about it. The six inner points run first, and 0.425 and 0.775 V only when the lock or a slope inside the spread's window (below) needs them |
| Kvco spread | the slopes between the grid points that lie within half a band step (in vtune) of 0.6 V, where band search can leave the lock |
| A, Gm curve | the sspd against an 8 GHz tank of the trimmed swing, sixteen sampling phases a turn, each held for one period (two if the step below shows memory). A is the slope of the held voltage per radian at the lock point, of the sine fitted over the turn, and the curve is the static output current against the held voltage within 85° of the lock point |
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

The held swing A is still the fundamental of the held voltage over the turn. The held voltage is not a clean sine, and about the lock point it rises faster, so the step's own A (`held_swing_step_v`) reads higher and A·Gm·D stays below the step's Kpd (`kpd_step_ua_per_rad`). Both are printed in every run.

The stacked bandwidth puts A, Gm, D and Kvco at the same edge of their spreads at once. Each spread comes from this run or from the kit's own data, never from a tolerance written into the bench.

| Factor | Spread | Source |
|---|---|---|
| A | ± (one tail code step + the detector's offset + half its bracket) | The trim stops at the first code whose swing reaches amp_detect's threshold, so the swing lies up to one code above the threshold. The code step is the slope of the swings that the trim measured at this corner, at the trimmed code. The offset is the measured threshold less the 0.9 V target |
| D | the shortest and longest window over their mean, among the four phases with the largest static current. Each window runs from the current's half-way point after the sampling edge to its half-way point back | detector run of this corner. The reference here has an exact 50% duty, so the slicer's duty error is not in it |
| Gm·R | ± √2 times the kit's relative mismatch of one rppd resistor (smm_rsh, read from the kit's rppd mismatch model) | The corner's own sheet resistance (260 Ω/□ at res_typ, 286 at res_wcs, 234 at res_bcs) moves the degeneration and the filter resistor together and is already in the run |
| Kvco | the slopes near the lock, as above | tuning grid of this run |

The filter stays at the values measured at that corner, because the corner's own rppd and cap_cmim are already in them.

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

The handover case starts the model at both edges of the narrow dead zone, each with a frequency error of +4 and −4 MHz (vtune and C1 moved together, as the helper leaves them), with the wide zone selected, and runs 500 reference periods. `handover_exits` counts the cases in which the timing error leaves the wide zone or the pump fires, and `handover_margin_ps` is the least distance left to the wide zone's edge.

The cold start runs the logic in Icarus through cocotb around `model/plant.py`, with the plant's bands, gains and dead zones taken from the same measurements. Its amplitude detector asserts at the measured threshold, and the swing at each tail code comes from a straight line through the swings that the transistor trim measured at this corner.

The bench prints the bandwidth, margin and stack before the cold start, and it runs no noise analysis. The jitter estimate is a bench of its own (`noise`, described in the document "Phase noise and jitter estimate"), so a failed .noise can never blank a model row.

## Step agreement with the transistor loop

The loop bench now settles its restart for 4 periods and applies the 10° step to the reference inside the same run, and the model starts from the transistors' phase, vtune and C1 at the first edge after the step (the README's section on the loop bench). The paragraphs below describe the earlier comparison, which started the model at the restart, and its figures are those of the runs they name.

The loop bench ends by running the model against its own restarted leg (`bench/step.py`). That leg starts 10° after the lock point that the first leg measured, and the tank phase at each of its sampling edges is the transistors' step response. The blocks are measured again at the same corner, at the loop's band and tail and at its restart vtune, with the same functions that the model bench uses: Kvco and the swing from the tuning deck at ±25 mV about that vtune, the sspd at that swing, the pump currents and the filter. The dead zones are not measured. A wrapped tank phase is at most 62.5 ps of timing error at the PFD, far inside the wide zone that the loop deck selects, so every zone is set to a whole reference period and the helper never fires.

The model starts at the leg's first sampling edge with the transistors' phase from the lock point, the vtune at that edge and the C1 voltage of the restart, and runs as many periods as the leg has edges. Its oscillator is referenced to the first leg's tuning fit. The fit puts 8 GHz exactly at the restart vtune, so that vtune becomes the model's lock vtune, and Kvco about it is the tuning deck's. `step_mismatch_pct` is the largest difference of the two phases over the edges (wrapped into ±180°), in percent of the 10° step. For example, a model trace that runs 2° from the transistors' at its worst edge gives 20 %. `step_trace.csv` holds both traces in the transistors' frame (phase_deg and model_phase_deg, 0° at a rising tank crossing).

| Figure | Meaning |
|---|---|
| step_mismatch_pct | largest phase difference of model and transistors, % of the step |
| step_model_start_deg | the model's start phase from the lock point |
| step_model_final_deg | the model's phase at the last edge, from the lock point |
| step_final_deg | the transistors' phase at the last edge, from the lock point |
| step_detector_lock_deg | the zero of the sspd's mean current in the detector deck, from the lock point |
| step_kvco_mhz_per_v, step_kpd_ua_per_rad | Kvco and Kpd that the model ran with |
| step_cpu_min | CPU minutes of the block runs, which the loop bench's own cpu_min includes |

At tt the comparison gives 365.7 % (run `signoff sim signoff/sspll.toml loop --corner tt` of commit 539b141, schematic, with the model's blocks measured in the same run).

| Figure at tt | Value |
|---|---|
| step_mismatch_pct | 365.7 |
| step_model_start_deg | 8.99 |
| step_model_final_deg | 7.09 |
| step_final_deg | −22.84 |
| step_detector_lock_deg | −9.82 |
| step_kvco_mhz_per_v | 205.9 |
| step_kpd_ua_per_rad | 3.14 |
| step_cpu_min | 2.98 |

The two traces move apart from the first edges. The restart leaves C1 6.8 mV above the restart vtune, so the model's phase rises to 11.5° at the 13th edge and then decays slowly. The transistors' phase falls instead, to −26.6° at the 22nd edge, and is still near −23° at the end. The worst edge is the 21st (80.95 ns), where the two differ by 36.6°. The transistor loop thus settles about 25° below the lock point that the first leg measured, and the sspd's own zero in the detector deck lies 9.8° below it. A scratch run of the model on the same block values, with the model's zero moved instead to 29° below the first leg's lock point, follows the transistors within 4.1° (41 %). Most of the miss is therefore the lock point that the restart is placed against, since the first leg's frequency was still falling by about 0.5 MHz a period when it ended. The rest is the oscillator's own drift, which the model's fixed tuning curve cannot follow. The failure note "Loop bench: the model's step response against the transistors at tt" records this.

The block runs add 2.5 to 3.0 CPU minutes to the loop bench at tt (2.51 in a scratch run of the same functions, 2.98 in the run above), of which the detector deck is 137 to 161 s.

## Loop filter

The filter is R = 10.45 kΩ, C1 = 16 pF and C2 = 0.6 pF (spice/loop_filter.sp). R is one rppd of 0.5 µm by 20.31 µm, as wide as the Gm's degeneration, so that Gm·R stays a ratio. C1 is four cap_cmim units of 4.0 pF and C2 one of 0.6 pF. The zero sits near 0.95 MHz and, with the vtune wiring, the ripple pole near 25 MHz.

R was re-centred on the follower sspd with the model's own code, from the block figures of the CI run of commit 6e9499e (schematic, whole-turn D). With R = 8.0 kΩ that run gave 4.31, 3.25 and 4.75 MHz at tt, slow and fast, so fast sat 1.46 times above slow, just inside the 1.5 that the two bandwidth rows leave. A filter moves every corner nearly alike, so R was raised until slow and fast lay equally far inside 4 and 6 MHz, which takes 1.304 times the old R (the kit's rppd at each corner, with its end resistance, sets the length). Slow and fast then sit about 0.07 MHz inside the limits. A scan of C1 from 3 to 6 units and C2 from 0.3 to 0.8 pF moved that distance by under 0.01 MHz, and the margin is 65° with the present capacitors, so both were kept (script outside the tree). The runs of `signoff sim signoff/sspll.toml model --corner NAME` at commit 2eb3ed6 confirmed the choice on that definition of D: 5.405, 4.067 and 5.928 MHz with 65.3, 65.8 and 65.3° of margin (model, schematic blocks).

With D taken at the lock point, as the model now does, the bandwidth at fast rises above 6 MHz with this filter (see Results and the failure note "Model bench: the bandwidth at fast with the window share at the lock point"). The filter-swap fault's patch follows the present values.

## Results

Each column is one run of `signoff sim signoff/sspll.toml model --corner NAME --out FOLDER` (model, with parameters from the schematic block decks of that run), on the follower sspd, the filter of R = 10.45 kΩ and D from the step about the lock point. The tt column ran at commit 6278366 (build/model_tt_lean), the slow and fast columns at commit 2859738 (build/model_slow_final and build/model_fast_final), with the same bench code.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, tail code | 13, 17 | 5, 21 | 22, 14 |
| Kvco at the lock vtune (MHz/V) | 207.0 | 191.9 | 200.8 |
| Kvco spread | 0.835 to 1.000 | 0.828 to 1.021 | 0.999 to 1.085 |
| lock vtune (V) | 0.710 | 0.665 | 0.554 |
| tank swing (V) | 0.938 | 0.937 | 0.941 |
| A, held swing over the turn (V/rad) | 0.275 | 0.204 | 0.320 |
| Gm (µS) | 21.5 | 22.5 | 23.5 |
| D at the lock point | 0.489 | 0.419 | 0.519 |
| D over the turn (`d_turn_ratio`) | 0.441 | 0.414 | 0.438 |
| A and Gm of the step (V/rad, µS) | 0.307, 21.9 | 0.221, 24.2 | 0.342, 22.0 |
| window opening (ps) | 358 | 479 | 265 |
| Kpd = A·Gm·D (µA/rad) | 2.89 | 1.92 | 3.90 |
| Kpd of the 10° step (µA/rad) | 3.28 | 2.25 | 3.90 |
| share of the step in periods 1 to 5 | 1.002, 1.000, 1.000, 1.000, 1.000 | 1.001, 0.999, 1.000, 1.000, 1.000 | 0.998, 1.000, 1.000, 1.000, 1.000 |
| amp_detect threshold (V) | 0.905 | 0.893 | 0.905 |
| spreads of A, D, Gm·R (%) | ±4.35, -1.06/+2.51, ±2.12 | ±4.56, -0.36/+0.31, ±2.12 | ±5.38, -0.64/+1.76, ±2.12 |
| R (kΩ), C1 (pF), C2 (pF) | 10.42, 15.86, 0.641 | 11.65, 17.28, 0.702 | 9.32, 14.35, 0.581 |
| narrow and wide dead zone (ps) | 166, 501 | 234, 647 | 116, 392 |
| bw_mhz | 5.905 | 4.112 | 6.941 |
| bw_3db_mhz | 9.21 | 6.17 | 10.87 |
| pm_deg | 64.6 | 65.7 | 64.3 |
| bw_stack_min_mhz, bw_stack_max_mhz | 4.651, 6.407 | 3.229, 4.468 | 6.417, 8.136 |
| handover_exits, handover_margin_ps | 0, 244.8 | 0, 381.4 | 0, 257.5 |
| cold_start_us | 12.70 | 11.70 | 10.14 |
| noband_flagged | 1 | 1 | 1 |
| CPU minutes | 11.4 | 14.3 | 12.7 |

The follower sspd has no memory that the step can see: every share after the first lies within 0.2% of one. bandwidth_max fails at fast (failure note "Model bench: the bandwidth at fast with the window share at the lock point"), and the stacked rows fail at tt, slow and fast (failure note "Model bench: the stacked bandwidth falls below 4 MHz at slow"). About the lock point the held voltage rises faster than its fundamental, by 12% at tt, 9% at slow and 7% at fast, and the step's Gm differs from the curve's by +1.5%, +7.8% and −6.4%, so A·Gm·D reads 12% and 15% below the step's Kpd at tt and slow and matches it at fast.
