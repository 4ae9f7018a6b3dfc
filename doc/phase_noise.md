# Phase noise and jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The output phase noise and the integrated jitter of loiterless-sspll are therefore an estimate, built from simulated sensitivities and device noise. bench/noise.py measures the inputs on the schematic decks at one corner, and model/noise.py shapes them by the loop and integrates them. They run as a bench of their own, `python3 -m bench.run noise` (bench `noise` in `signoff/sspll.toml`), which prints `jitter_fs` and each block's share, so that a .noise that fails stops only this bench and never the model's rows.

The loop that shapes the noise is measured in the same run, with the model bench's functions: band search, tail trim and Kvco at the lock vtune, the sspd at twelve sampling phases for A, the Gm curve and the window's opening, the detector's response to a 10° step of the sampling phase and the window share D about the lock point from the same step, the pump currents and the loop filter. As in the model bench, each phase is held for one period unless the step shows that the detector keeps part of a sample. The loop gain takes no dead zone, so the zones are not measured and each is set to a whole reference period. The loop gain is the model's exact one in z, with the detector's response.

## Oscillator sensitivity

We take the oscillator's impulse sensitivity function (ISF) from the loaded oscillator deck, the same deck that the tuning bench uses, with every tank load in place. One transient at 200 steps a cycle carries 20 small charge kicks, one every 4 tank cycles, each at a different phase of the cycle. The first kick comes 1 ns after the start, when the tank's period has been steady to 0.01 ps for several cycles at every corner. A kick is a 4 ps triangular current pulse from tank_n into tank_p that carries 2% of q_max. The crossing times of the differential tank voltage around each kick are fitted with one period and a step, from three crossings before the kick and three after it, leaving out the first crossing after the kick while the amplitude recovers. The three crossings fitted after one kick are the three before the next, and a kick that falls among another kick's fitted crossings stops the bench. The step gives the phase shift, and the kick's phase is read from the last rising zero crossing before it. ref_clk is held high during this run, so no sampling edge moves the phase between kicks. The fit was shortened from five crossings before, six after and three skipped, which took one kick every 9 cycles. Refitted with the shorter plan on the kicked transients of the CI run of 6e9499e, the rms of the ISF moves by +0.1% at tt, −0.2% at slow and −2.1% at fast (script outside the tree), which moves the jitter by less than 0.3% because the oscillator holds 10 to 13% of its square. Skipping one crossing instead of two then brought the kicks from 5 to 4 cycles apart. Run that way on the circuits of commit bef9899, the rms reads 0.39, 0.65 and 0.09% lower at tt, slow and fast than with the kicks 5 cycles apart. That is inside what 20 samples resolve, because joining the same samples by a Fourier series of three harmonics instead of straight lines moves the rms by 0.9%. The jitter moved by 0.08% at most (failure note "Model and noise benches: CPU time").

The ISF is Γ(φ) = Δφ · q_max / Δq, with q_max = C · A. C is the tank capacitance that resonates with the 1.0 nH coil at the measured frequency, and A is the peak differential swing. C only scales q_max and the kick together, so the phase noise does not depend on it. The function returns the samples, their rms and their mean.

## Device noise

A .noise run that used KLU is refused, because KLU breaks .noise. The tank deck carries a 1 TΩ shunt on every node, which helps its operating point converge. In the hold-phase deck, with the Gm on, the sampled nodes sit behind off switches with under 1 pS to any rail. Every node of the sspd therefore gets a noiseless 100 MΩ resistor (noisy=0) to a source at its own voltage in the tracking deck's operating point, which at the lock point is where the sampler leaves it. The deck reads those nodes from the operating point and names none of them, and it runs with ngspice's transient operating point switched off, so a point that fails ends the run. At slow, where the deck also converges without them, the anchors lower the vtune noise current's jitter term by 1.2% (failure note "Model bench: no hold-noise operating point at tt with the resized samplers"). The sampled noise is read on the nodes that the samplers hold on: the hold capacitors where the sspd has them, else the Gm gates. Each run lists the noise of every device, and the bench sums them by the block that holds the device. Bench devices, such as the diode loads on the slicer deck's unused bias outputs, are left out and their share is logged.

| Source | Deck and bias point | Density | Transfer to output phase |
|---|---|---|---|
| vco, tank loads, bias into the tank | loaded oscillator, tank held at its balanced operating point, ref_clk high | differential current into the tank at the carrier, A²/Hz | Γ_rms² S_i / (q_max² ω²), then 1/(1+G) |
| tail from i_vco | same deck, current in the i_vco line | A²/Hz | pushing gain per ampere of i_vco from one tail code step, then 1/(1+G) |
| sspd sampled noise | same deck, samplers tracking | held voltage variance over the sampled amplitude, spread over half the reference rate, rad²/Hz | G/(1+G) |
| sspd Gm, its bias, loop filter R | loaded oscillator in the hold phase with ss_en high, vtune held and the filter attached | current into vtune, A²/Hz (Gm and bias scaled by the hold share D) | divided by Kpd², then G/(1+G) |
| ref_slicer | slicer with its bias and the input cells of its loads, first stage at its trip point | timing density of the reference edges, s²/Hz | (2π f_out)², then G/(1+G) |
| out_buffer | loaded oscillator, tank held | timing density of the output edges, s²/Hz | (2π f_out)², no shaping |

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
- The anchors of the hold deck shunt the held nodes' noise below about 30 kHz, which makes the estimate about 1% optimistic.

## Results

Each column is one run of `signoff sim signoff/sspll.toml noise --corner NAME --out FOLDER` (an estimate from the model with simulated sensitivities and the schematic blocks' device noise, not a noise transient), on the follower sspd and the filter of R = 10.45 kΩ, with D from the step about the lock point. The tt run is of commit fcc5e1f, the slow and fast runs of commit 882be95, with the same bench code. Shares are of the jitter's square.

| Figure | tt | slow | fast |
|---|---|---|---|
| folder | build/noise_tt_final | build/noise_slow_final | build/noise_fast_final |
| unity-gain frequency of the bench's own loop (MHz) | 6.237 | 4.654 | 7.282 |
| Kpd of the bench's loop (µA/rad) | 3.06 | 2.19 | 4.11 |
| rms of the ISF | 0.747 | 0.770 | 0.742 |
| jitter_fs, 10 kHz to 100 MHz | 319.2 | 322.7 | 323.4 |
| share of sspd (%) | 61.5 | 53.2 | 74.2 |
| share of ref_slicer (%) | 16.9 | 23.1 | 12.9 |
| share of vco (%) | 9.1 | 11.9 | 8.3 |
| share of ptat_bias (%) | 6.8 | 4.5 | 0.7 |
| share of out_buffer (%) | 4.9 | 6.1 | 3.4 |
| share of loop_filter (%) | 0.7 | 1.2 | 0.4 |
| CPU minutes | 12.2 | 13.9 | 12.5 |

The estimate stays below the 1100 fs stretch row at every corner. The bench's own loop reads its Gm from twelve phases, so its bandwidth lies above the model bench's (5.905, 4.112 and 6.941 MHz).

Two runs at tt on the same circuits show what the shorter bench costs in accuracy. Before the change (commit 2eb3ed6) the bench took 17.5 CPU minutes and 226 simulated ns, and gave 312.2 fs with an ISF rms of 0.751. After it, with the window share still taken over the whole turn (commit 6278366), it took 12.2 CPU minutes and 144 ns, and gave 311.9 fs with 0.747. The jitter moved by 0.1% and the loop's bandwidth by 0.2%. Most of the saving is the kicked transient (13.9 ns instead of 23.9, 313 s of CPU instead of 499) and the detector's two decks (105 ns instead of 177). Against the CI run of commit 6e9499e with the longer plan, the ISF rms at slow and fast moved from 0.774 to 0.770 and from 0.730 to 0.742. Taking D at the lock point then raised the jitter at tt to 319.2 fs, because the Gm's noise reaches vtune for the larger hold share and the loop's bandwidth rises to 6.24 MHz.
