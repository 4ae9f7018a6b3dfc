# Loop bandwidth over the corners: varactor centre and detector gain

With vtune held by the loop filter (failure note "Oscillator decks: vtune on a bare 1 kΩ"), the model bench gives 2.48, 4.93 and 4.30 MHz at slow, tt and fast. Two factors spread the loop gain. The varactor's curve is steepest near 0.75 V, so Kvco at the lock depends on where in the band the lock falls (131.1 MHz/V at 0.543 V at slow, 193.0 at 0.662 V at tt). The sspd's Kpd follows the corner (2.05, 3.22 and 3.88 µA/rad), because the followers and samplers lose swing at slow and gain it at fast.

## Attempts

Attempts 1 to 5 are in the failure note "Model bench: the bandwidth at the circuit's lock point". The ones below ran on scratch copies of commit 233937a, one bench at one corner a run (`signoff sim signoff/sspll.toml BENCH --corner NAME`, schematic, and model with schematic blocks for the model bench).

| Attempt | Change | Result |
|---|---|---|
| 6 | v_varbias from a replica string of its own, about 0.118 V lower than before (the attempt 10 patch with xr5 at 188.6 µm) | tuning bench: band_reach 7.97, 3.68 and 13.21 MHz at tt, slow and fast against −4.06, −7.68 and 1.93 before |
| 7 | the same string about 0.150 V lower (xr5 at 177.4 µm) | tuning bench: band_reach 10.94, 5.37 and 16.27 MHz, and every tuning and bias row that held still holds. The model bench's finer grid still peaks near 0.65 V (slopes 147 to 191 MHz/V over slow's lock window), and the bandwidth is 3.89, 4.71 and 6.40 MHz at slow, tt and fast |
| 8 | the sspd's samplers and dummies bootstrapped, a restore kick onto the hold nodes after the samplers open, window resistor 2.6 kΩ (the attempt 9 patch without the input nand, the best of four variants, whose netlists are not kept) | sspd bench: A 0.298, 0.315 and 0.303 V/rad, D 0.441, 0.479 and 0.505, Kpd 2.53, 2.93 and 3.16 µA/rad at slow, tt and fast. The tuning bench's vce_max reads 1.668 V at tt, because the bootstraps, clocked with ss_en low, pull the followers' emitters to −0.17 V |
| 9 | attempt 8 with ref_clk gated by ss_en in a nand at the input, and v_varbias about 0.19 V lower (xr5 162 µm) | vce_max 1.415 V at tt. Model bench: 4.26, 5.06 and 5.46 MHz with 67.2 to 68.1° of margin, over the lock windows 3.80 to 4.52, 4.96 to 5.53 and 5.42 to 5.66 MHz, stack 3.20 to 4.97, 4.29 to 6.02 and 5.06 to 6.05 MHz. Loop bench at tt and slow: the transistors' loop gain is 1.42 and 1.39 of the model's against at most 1.2, and step_agreement at slow is 22.0% against 20 |
| 10 | v_varbias about 0.19 V lower alone, with the sspd unchanged | the grid's slopes peak at 0.6 V at every corner (160 to 193 MHz/V over slow's lock window, 188 to 212 at tt, 199 to 220 at fast), and Kvco at the lock is 192.0, 207.6 and 228.8 MHz/V at slow, tt and fast. Model bench: 3.81, 5.38 and 6.35 MHz, over the lock windows 3.40 to 4.05, 5.29 to 5.90 and 6.29 to 6.57 MHz. Loop bench: loop gain 1.26 and 1.52 of the model's at slow and fast, step_agreement 20.5% and 31.9% at slow and fast, loop_start_error 0.38 and 0.52 MHz at tt and fast, where all of these held before. The tuning bench's rows that held still hold |

In attempt 9 the transistors' own periods after the step give Kpd 3.31 and 2.70 µA/rad and Kvco 199.6 and 168.6 MHz/V at tt and slow, within 12% of the model's factors, yet the fitted loop gain is 40% above the model's. The bootstrapped cell therefore moves vtune by a path that the detector decks do not see, and the model's bandwidth cannot be taken for the chip's until that path is found. Its netlist is kept as doc/failures/attempts/sspd-bootstrapped-samplers.patch.

The model bench's detector step also read the step's size across the ±180° wrap as 350°, so a lock near 180° gave a Kpd near zero. That stopped the model bench at tt on attempt 8's cell with attempt 7's bias, where the lock fell at 180.6°. The step now takes the circular means of its two sides.

## What is left

Attempts 9 and 10 were not taken into the cells, because each breaks loop bench rows that hold now. Attempt 10 shows that centring the varactor evens Kvco over each lock window to within 21%, but Kvco then follows the corner (192 MHz/V at slow against 229 at fast) on top of Kpd, which still spans 2.23 to 3.92 µA/rad. Attempt 9 shows that bootstrapped samplers even out A and leave the model's printed Kpd within 1.33 to one. With both, the nominal bandwidth holds 4 to 6 MHz at every corner, slow's lock window reaches down to 3.80 MHz, and the stacked rows still miss.

In attempts 9 and 10 the loop bench's transistors settle faster than the model after the step by more than their Kpd and Kvco explain, at every corner where it ran. Both attempts lower the varactors' gate bias, so its string's dynamics are the first suspect, which has not been checked. The cause must be found before either change is taken, and then the loop filter is re-centred on the measured figures.
