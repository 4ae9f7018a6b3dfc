# Phase noise and jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The output phase noise and the integrated jitter of loiterless-sspll are therefore an estimate, built from simulated sensitivities and device noise. bench/noise.py measures the inputs on the schematic decks at one corner, and model/noise.py shapes them by the loop and integrates them. They run as a bench of their own, `python3 -m bench.run noise` (bench `noise` in `signoff/sspll.toml`), which prints `jitter_fs` and each block's share, so that a .noise that fails stops only this bench and never the model's rows.

The loop that shapes the noise is measured in the same run, with the model bench's functions, so that its Kpd and Kvco are the model bench's. Band search and tail trim find the codes, two plain points 25 mV either side of 0.6 V give the lock vtune, and Kvco is taken there with the sspd enabled and sampling, because the sspd's load moves the tank. The detector's response to a 10° step of the sampling phase about the lock point gives A, Gm and the window share D, and so Kpd = A·Gm·D is the step's own Kpd. The detector over a turn of six sampling phases only places that step and gives the window's opening, and its Gm curve keeps its shape with its slope at the zero scaled to the step's Gm. The pump currents and the loop filter are measured as in the model bench. Each phase is held for one period unless the step shows that the detector keeps part of a sample. The loop gain takes no dead zone, so the zones are not measured and each is set to a whole reference period. The loop gain is the model's exact one in z, with the detector's response.

## Oscillator sensitivity

We take the oscillator's impulse sensitivity function (ISF) from the loaded oscillator deck, the same deck that the tuning bench uses, with every tank load in place. One transient at 200 steps a cycle carries 20 small charge kicks, one every 4 tank cycles, each at a different phase of the cycle. The first kick comes 1 ns after the start, when the tank's period has been steady to 0.01 ps for several cycles at every corner. A kick is a 4 ps triangular current pulse from tank_n into tank_p that carries 2% of q_max. The crossing times of the differential tank voltage around each kick are fitted with one period and a step, from three crossings before the kick and three after it, leaving out the first crossing after the kick while the amplitude recovers. The three crossings fitted after one kick are the three before the next, and a kick that falls among another kick's fitted crossings stops the bench. The step gives the phase shift, and the kick's phase is read from the last rising zero crossing before it. ref_clk is held high during this run, so no sampling edge moves the phase between kicks. ss_en stays low here, as in the tuning bench, so the followers are off while the tank is kicked. The fit was shortened from five crossings before, six after and three skipped, which took one kick every 9 cycles. Refitted with the shorter plan on the kicked transients of the CI run of 6e9499e, the rms of the ISF moves by +0.1% at tt, −0.2% at slow and −2.1% at fast (script outside the tree), which moves the jitter by less than 0.3% because the oscillator holds 10 to 13% of its square. Skipping one crossing instead of two then brought the kicks from 5 to 4 cycles apart. Run that way on the circuits of commit bef9899, the rms reads 0.39, 0.65 and 0.09% lower at tt, slow and fast than with the kicks 5 cycles apart. That is inside what 20 samples resolve, because joining the same samples by a Fourier series of three harmonics instead of straight lines moves the rms by 0.9%. The jitter moved by 0.08% at most (failure note "Model and noise benches: CPU time"). Since the sampled noise was mended the oscillator holds 22 to 34% of the jitter's square, so that 0.9% of the rms now leaves the jitter open by up to 0.3%.

The ISF is Γ(φ) = Δφ · q_max / Δq, with q_max = C · A. C is the tank capacitance that resonates with the 1.0 nH coil at the measured frequency, and A is the peak differential swing. C only scales q_max and the kick together, so the phase noise does not depend on it. Neither does A, which is read over the first nanosecond while the tank still settles from its start (0.958 V at tt, against 0.912 V in lock), so no other source takes its swing from this run. The function returns the samples, their rms and their mean.

## Device noise

A .noise run that used KLU is refused, because KLU breaks .noise. The tank deck ties ss_en high and holds ref_clk high, so the followers run and the samplers track, as in lock between two samples. It carries a 1 TΩ shunt on every node, which helps its operating point converge. In the hold-phase deck, with the Gm on, the sampled nodes sit behind off switches with under 1 pS to any rail. Every node of the sspd therefore gets a noiseless 100 MΩ resistor (noisy=0) to a source at its own voltage in the tank deck's operating point, which at the lock point is where the sampler leaves it. The hold deck also takes its nodesets from that operating point, so the bench solves it once. The deck reads those nodes from the operating point and names none of them, and it runs with ngspice's transient operating point switched off, so a point that fails ends the run. At slow, where the deck also converges without them, the anchors lower the vtune noise current's jitter term by 1.2% (failure note "Model bench: no hold-noise operating point at tt with the resized samplers"). The sampled noise is read on the nodes that the samplers hold on: the hold capacitors where the sspd has them, else the Gm gates. It is integrated while the samplers track and referred to tank phase by A from the detector step, the held voltage per radian at the lock point. The tracking gain from tank to held nodes at the carrier is logged beside it (0.335 at tt, so the tank swing times that gain would give 0.321 V against the step's 0.2995 V/rad). Until commit 92cd0d3 this deck ran with ss_en low, and the followers' being off made the sampled noise the largest share of the estimate (failure note "Noise bench: sampled noise taken with the followers off"). Each run lists the noise of every device, and the bench sums them by the block that holds the device. Bench devices, such as the diode loads on the slicer deck's unused bias outputs, are left out and their share is logged.

| Source | Deck and bias point | Density | Transfer to output phase |
|---|---|---|---|
| vco, tank loads, bias into the tank | loaded oscillator, tank held at its balanced operating point, ss_en and ref_clk high | differential current into the tank at the carrier, A²/Hz | Γ_rms² S_i / (q_max² ω²), then 1/(1+G) |
| tail from i_vco | same deck, current in the i_vco line | A²/Hz | pushing gain per ampere of i_vco from one tail code step, then 1/(1+G) |
| sspd sampled noise | same deck, samplers tracking | held voltage variance over the square of the step's held slope, spread over half the reference rate, rad²/Hz | G/(1+G) |
| sspd Gm, its bias, loop filter R | loaded oscillator in the hold phase with ss_en high, vtune held and the filter attached | current into vtune, A²/Hz (Gm and bias scaled by the hold share D) | divided by Kpd², then G/(1+G) |
| ref_slicer | slicer with its bias and the input cells of its loads, first stage at its trip point | timing density of the reference edges, s²/Hz | (2π f_out)², then G/(1+G) |
| out_buffer | loaded oscillator, tank held, edge slope from the tank swing in lock | timing density of the output edges, s²/Hz | (2π f_out)², no shaping |

Input sources are referred to the detector in tank radians, because the subsampler compares the tank itself with the reference edge. There is no divider in this path, so the detector and reference noise is not multiplied by N² (A 9.2–12.7 GHz Wideband Fractional-N Subsampling PLL in 28 nm CMOS With 280 fs RMS Jitter, section I).

Edge jitter is taken from the output noise of the node and its slope at the crossing. Noise below half the edge rate moves the edges at its own frequency. Noise above it folds into the band, where it is spread evenly.

## Loop shaping and integration

model/noise.py takes the sources and a callable open_loop_gain(f) that returns the complex open-loop gain G. Sources inside the loop are shaped by G/(1+G), the oscillator's by 1/(1+G), and the output buffer's not at all. L(f) is half the single-sided phase density S_φ, and the rms jitter is the square root of the integral of S_φ from 10 kHz to 100 MHz over 2π f_out. jitter() also gives each block's share of the jitter's square in %. A set of sources with no noise in it is refused, so a noiseless run never yields a jitter figure.

The noise bench writes phase_noise.csv in its run folder: a column frequency_hz, then one column per block and a column total, all in dBc/Hz. `make plots` draws it to doc/plots/phase_noise_tt.png, and the plot names the run.

## What the estimate leaves out

- The oscillator's noise is taken at one bias point, the balanced tank at its zero crossing, where the ISF peaks and both devices of the pair conduct. It is not a cyclostationary figure. Using it for the whole cycle overstates the pair's noise near the peaks.
- Tail noise near twice the carrier, which the switching pair mixes into the tank, is common mode at the balanced point and is not counted.
- The core devices' own flicker noise is counted only through the tail. Their low-frequency noise into the held tank is not used, because the coil shorts it.
- In the slicer only the first stage is counted. The later stages and the duty loop are held at their operating point, and the duty loop's own noise is left out.
- The pfd and pump are held silent in lock by the wide dead zone, and their noise is not counted. The dividers count only as loads on the tank.
- The ISF is taken with ss_en low and the followers off, which changes the tank's load a little. The sources of the tank deck are taken with them running.
- The anchors of the hold deck shunt the held nodes' noise below about 30 kHz, which lowers the estimate. The vtune noise current's term fell by 1.2% at slow when they came in, and that term is now about a tenth of the jitter's square.

## Results

Each column is one run of `signoff sim signoff/sspll.toml noise --corner NAME --out FOLDER` on commit 662f9e2, with the follower sspd and the loop filter of R = 8.74 kΩ and five C1 units. Every jitter figure here is an estimate from the model with simulated sensitivities and the schematic blocks' device noise, not a noise transient. Shares are of the jitter's square.

| Figure | tt | slow | fast |
|---|---|---|---|
| folder | build/sim/noise_tt_final | build/sim/noise_slow_final | build/sim/noise_fast_final |
| Kvco with the sspd sampling (MHz/V) | 214.5 | 195.6 | 203.7 |
| A from the step (mV/rad) | 299.5 | 216.4 | 333.6 |
| Gm from the step (µS) | 21.79 | 24.25 | 22.01 |
| D from the step | 0.4898 | 0.4191 | 0.5183 |
| Kpd of the bench's loop (µA/rad) | 3.196 | 2.199 | 3.805 |
| unity-gain frequency of the bench's loop (MHz) | 5.782 | 4.091 | 5.913 |
| rms of the ISF | 0.744 | 0.765 | 0.741 |
| jitter_fs, 10 kHz to 100 MHz | 207.8 | 233.7 | 170.6 |
| share of ref_slicer (%) | 36.5 | 38.7 | 37.6 |
| share of vco (%) | 22.1 | 24.2 | 34.4 |
| share of ptat_bias (%) | 18.4 | 10.8 | 3.7 |
| share of out_buffer (%) | 12.8 | 13.1 | 13.4 |
| share of sspd (%) | 8.5 | 10.8 | 9.4 |
| share of loop_filter (%) | 1.7 | 2.3 | 1.6 |
| simulated ns | 130.4 | 130.3 | 130.3 |
| CPU minutes | 4.92 | 6.50 | 5.04 |

The bench prints every figure of this table but the folder and the simulated nanoseconds, which are counted from the run's decks. The runs of commit 92cd0d3, whose bench prints only the loop's Kpd, Kvco and bandwidth beside the jitter, gave the same figures to the digits printed in 4.77, 5.40 and 4.75 CPU minutes. The estimate stays below the 1100 fs stretch row at every corner, by a factor of 4.7 at slow. Of the sspd's share, the Gm's current into vtune is nearly all (8.0, 10.1 and 8.9% of the square), and the sampled noise is 0.49, 0.68 and 0.48%. The ptat_bias share is the tail current's noise through the pushing gain. doc/plots/phase_noise_tt.png shows the noise bench at tt in the .ci/run of commit c42839d by source, which printed the same figures as the tt run of 662f9e2.

## How the estimate moved

The first column is the bench of commit 014c39f, whose loop took A and Gm from a sine over twelve phases and Kvco with ss_en low. Commit dd42853 takes Kpd and Kvco as the model bench does, and commit 92cd0d3 takes the sampled noise with the followers running and brings the re-centred loop filter. Every column is a run of `signoff sim signoff/sspll.toml noise --corner NAME` alone at its corner, in folders build/sim/noise_CORNER_step and noise_CORNER_held, and build/sim/noise_tt_base for 014c39f at tt. The runs of 014c39f at slow and fast ran from an export of that commit outside the worktree. They repeat the jitter of the CI run of 945abbf to the six digits printed. The other work on this machine changed its load from run to run, so the counts compare better than the CPU minutes.

| Figure | tt 014c39f | tt dd42853 | tt 92cd0d3 | slow 014c39f | slow dd42853 | slow 92cd0d3 | fast 014c39f | fast dd42853 | fast 92cd0d3 |
|---|---|---|---|---|---|---|---|---|---|
| jitter_fs | 319.1 | 325.4 | 207.8 | 322.5 | 324.2 | 233.7 | 323.4 | 317.0 | 170.6 |
| unity-gain frequency (MHz) | 6.237 | 6.693 | 5.782 | 4.654 | 4.752 | 4.091 | 7.282 | 6.869 | 5.913 |
| Kpd (µA/rad) | 3.065 | 3.196 | 3.196 | 2.189 | 2.199 | 2.199 | 4.111 | 3.805 | 3.805 |
| Kvco (MHz/V) | 207.2 | 214.5 | 214.5 | 192.1 | 195.6 | 195.6 | 200.8 | 203.7 | 203.7 |
| share of sspd (%) | 61.5 | 63.1 | 8.5 | 53.3 | 53.7 | 10.8 | 74.2 | 73.4 | 9.4 |
| share of ref_slicer (%) | 16.9 | 17.4 | 36.5 | 23.2 | 23.4 | 38.7 | 12.9 | 12.7 | 37.6 |
| share of vco (%) | 9.1 | 8.2 | 22.1 | 11.7 | 11.4 | 24.2 | 8.3 | 9.1 | 34.4 |
| share of ptat_bias (%) | 6.8 | 5.8 | 18.4 | 4.5 | 4.3 | 10.8 | 0.7 | 0.8 | 3.7 |
| share of out_buffer (%) | 4.9 | 4.7 | 12.8 | 6.1 | 6.0 | 13.1 | 3.4 | 3.6 | 13.4 |
| share of loop_filter (%) | 0.7 | 0.7 | 1.7 | 1.2 | 1.2 | 2.3 | 0.4 | 0.5 | 1.6 |
| simulated ns | 139.1 | 130.4 | 130.4 | 139.0 | 130.3 | 130.3 | 139.0 | 130.3 | 130.3 |
| CPU minutes | 4.99 | 5.51 | 4.77 | 4.90 | 5.96 | 5.40 | 4.27 | 5.72 | 4.75 |

Taking Kpd from the step and Kvco with the sampling raised the loop's bandwidth by 7% at tt and the estimate by 2%. The sampled noise then fell from 59% of the square to under 1%, and the estimate fell by about a third (failure note "Noise bench: sampled noise taken with the followers off"). A replay of kept files with the old filter, in a script outside the tree whose figure is not kept here, put the filter's own part of the change under 1%. The bench's Kpd and bandwidth now lie within 0.3% of the model bench's runs of commit 868a3c3 (3.204, 2.199 and 3.801 µA/rad and 5.779, 4.083 and 5.904 MHz at tt, slow and fast, as the document "Phase-domain model" gives them in its section "Results", not run here). Its Kvco lies 0.1 to 0.3% above theirs, because its lock vtune comes from two points about 0.6 V rather than the tuning grid. The bench simulates 130.4 ns a corner in place of 139.1 and runs one ngspice process fewer, but the Kvco with the sspd sampling costs more than the six-phase turn saves, and the three corners took 14.9 and 16.5 CPU minutes in the runs of 92cd0d3 and 662f9e2 against the 12 that the CI budget gives the bench (failure note "Noise bench: CPU time with the sampling Kvco").
