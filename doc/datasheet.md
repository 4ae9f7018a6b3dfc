# loiterless-sspll datasheet

loiterless-sspll makes an 8.000 GHz differential sampling clock from a 250 MHz reference with an integer-N subsampling PLL (N = 32) on IHP SG13G2. In lock the sspd samples the LC tank directly on the falling edge of the sliced reference, and a helper loop of dividers, a dead-zone PFD and a charge pump pulls the oscillator into capture and then stays silent. Every figure so far comes from schematics, or from the phase-domain model with parameters measured on those schematics in the same run, and says which. No block is drawn yet. Each table names the run that printed its figures.

## Operating conditions

| Quantity | Value |
|---|---|
| Reference | 250 MHz sine, 0.8 Vpp from 50 Ω, AC-coupled on chip |
| Output | 8.000 GHz differential into the converter's clock input (150 fF per side plus 30 fF of wire) |
| vdd12 | 1.2 V ±5%: slicer, sspd, loop filter switch, dividers, PFD, pump, amplitude comparator |
| vdd15 | 1.5 V ±5%: bias, oscillator, output buffer, amplitude detector followers |
| Temperature | −40 to 125 °C |
| Corners | tt (tt, 1.2 V and 1.5 V, 27 °C), slow (ss, 1.14 V and 1.425 V, 125 °C, res, cap and hbt wcs), fast (ff, 1.26 V and 1.575 V, −40 °C, res, cap and hbt bcs) |

## Pins of sspll_core

| Pin | Direction | Description |
|---|---|---|
| vdd12, vdd15, vss | supply | the two rails and ground |
| ref_in | in | reference input |
| clk_out_p, clk_out_n | out | 8 GHz output into the converter |
| band[4:0] | in | tank band, a high bit switches its capacitor in (code 0 is the top of the range) |
| tail[4:0] | in | oscillator tail current, 1.5 mA + 0.125 mA × code |
| duty_trim[3:0] | in | output duty trim, code 8 is the centre, a higher code lowers the duty |
| preset | in | holds vtune at v_preset (0.6 V) |
| fll_en | in | enables the helper pump |
| ss_en | in | connects the subsampling Gm to vtune |
| dz_wide | in | widens the helper PFD's dead zone |
| clk_logic | in | 62.5 MHz logic clock for the amplitude comparator |
| ref_clk, fdiv, q1, q0 | out | sliced reference, divided oscillator and the ÷4 Gray state, to the logic |
| up, dn | out | helper pump pulses, to the logic's pulse catchers |
| amp_high | out | tank swing above target |
| vtune, tank_p, tank_n | analog | tune voltage and tank, brought out for benches |

## Where the figures come from

Three kinds of run give the figures below, and every one is a schematic run or the model with parameters measured on schematics in the same run.

- The ref_slicer, sspd, loop_filter, vco, amp_detect, loop and pfd_dz tables come from the benches of `signoff run signoff/sspll.toml` in the .ci/run of commit e9a032b in a clean clone, the run that the README's results table names. These benches take their bias from ptat_bias and load each block with its real neighbours at every corner.
- The other tables come from the design decks in `benches/`, run at tt by `make decks` on commit 1694ad0. Each deck takes its bias from ptat_bias, loads the block with its next stages and stops when one of its measures did not run. The decks give typical figures only.

Later commits changed several blocks after the runs of commit 1694ad0: ptat_bias has a buffered v_preset, v_amp on its own string, a matched ΔVBE core and a flat tail unit of 200 µA for the vco (i_vco, twenty units of the core's 10 µA), the charge pump is again the first landing's, and the loop filter is re-centred. Where a block section names that commit, its figures describe the block as it was then. The figures of the present blocks at every corner are those of the results table in the README.

## Blocks

### ptat_bias

A ΔVBE/R core of npn13G2 (area ratio 8, 16.7 kΩ rppd) is held by an NMOS-input error amplifier. A VBE/R2 current across each leg makes the core current flat over temperature, and a separate copy of Q1's density gives the PTAT unit of 10 µA that long PMOS mirrors hand out. Half a copy of the flat current runs through a threshold replica (sg13_lv_nmos 1 µm / 0.5 µm) into an rppd string, which gives v_preset, v_amp and v_varbias. A start-up circuit pulls the mirror gate low until a copy of the PTAT leg carries current.

| Figure at tt | Value |
|---|---|
| i_vco, i_div0 to i_div2, i_buf | 50.0 µA |
| i_gm | 10.0 µA |
| i_cp, i_slc, i_amp | 20.0 µA |
| v_preset | 0.5997 V |
| v_amp | 0.4499 V |
| v_varbias | 1.071 V |
| power | 0.547 mW |
| i_vco and i_gm change from 0.3 to 1.0 V at the port | 1.28% |
| v_preset after a −5% supply step | −0.27% |
| start-up, 2 µs supply ramp to 99% of v_preset | 2.08 µs |
| 8 GHz at 0.45 V through 2 fF on each voltage output | 1.9 mVpp |

Run: `benches/ptat_bias_tb.sp` by `make decks` on commit 1694ad0 (design deck, schematic).

### ref_slicer

The reference is AC-coupled (294 fF cap_cmim) into a self-biased inverter with a 50 kΩ rppd feedback resistor, then six restoring inversions. A duty loop compares the average of ref_clk with half the supply, integrates the error on 600 fF and steers ±4 µA into the first stage's input.

| Figure | tt | slow | fast |
|---|---|---|---|
| duty | 50.07% | 50.13% | 50.24% |
| duty loop settling | 88.4 ns | 56.5 ns | 92.2 ns |
| delay, ref_in to ref_clk falling | 366 ps | 510 ps | 242 ps |
| fall time, 10 to 90% | 39.7 ps | 54.3 ps | 33.5 ps |
| power (vdd12) | 200 µW | 176 µW | 237 µW |

Run: the slicer bench in the .ci/run of commit e9a032b (schematic), with the follower sspd, pfd_dz and a logic input as loads. The fall time of 54.3 ps at slow is the open case slicer_fall_slow in `signoff/pending`.

### sspd

The sspd follows the subsampling path of the 28 nm fractional-N reference design (its section on the circuits of the subsampling path). Each tank node drives a cap_cmim attenuator of 36 fF over 44 fF (about 0.41) into an npn13G2 emitter follower on vdd15, whose base is biased through 10 kΩ from a replica of the follower, so that every period starts settled. The follower drives an NMOS sampler that holds directly on the gate of the Gm pair (about 8 fF of gate beside a 5 fF cap_cmim), with no transfer switch, so each sample replaces the last. A dummy sampler in the opposite phase keeps the follower's load the same in both halves of the period, and sampler and dummy are clocked from one complementary driver (a pass gate against an inverter, pulled into step by a weak keeper pair). The pair is PMOS with long 10 µA tail sources that stay saturated at slow, degenerated by a 42 kΩ rppd, so that Gm·R of the loop filter is a ratio of like resistors. A long PMOS source feeds vtune all the time. During the pulser window, which opens through an rppd and cap_cmim delay after the samplers hold and closes before they track again, the n side's mirrored current sinks it, and outside the window a fixed copy of the tail current does. Each branch sits under a pair of cascodes, so no switch ever connects vtune to another node. ss_en low turns off every current but the i_gm diode's.

| Figure | tt | slow | fast |
|---|---|---|---|
| D, share of the period on vtune | 0.4869 | 0.4305 | 0.5063 |
| Gm | 21.4 µS | 22.8 µS | 22.2 µS |
| held swing A | 0.292 V/rad | 0.216 V/rad | 0.333 V/rad |
| Kpd at vtune 0.6 V | 3.08 µA/rad | 2.26 µA/rad | 3.77 µA/rad |
| Kpd at 0.3 V and 0.9 V against 0.6 V | 0.897 and 1.026 | 0.711 and 1.047 | 0.938 and 1.041 |
| lock point move over vtune 0.3 to 0.9 V | 9.70° | 23.2° | 6.82° |
| share of a phase step in the first period | 1.002 | 1.003 | 0.997 |
| common-mode over differential transconductance | 0.086 | 0.223 | 0.061 |
| sampler to dummy clock skew | 3.9 ps | 5.5 ps | 3.4 ps |
| power, both rails | 1.72 mW | 1.49 mW | 1.91 mW |
| pulling at the lock point (pulling bench) | 0.038 MHz/rad | 0.125 MHz/rad | 0.013 MHz/rad |

Run: the sspd and pulling benches in the .ci/run of commit e9a032b (schematic), with a tank stand-in of 0.9 V peak differential through 10 Ω for the sspd bench and the loaded oscillator with ref_clk from ref_slicer for the pulling bench. The share of the step is `blocks.detector_step`, 8 periods on each side of a 10° step of the sampling phase. Rows gm_window, kpd_low and lock_shift miss at some corners and stand in `signoff/pending`.

### loop_filter

R = 8.08 kΩ rppd (0.5 µm by 15.76 µm, as wide as the Gm degeneration) in series with C1 = 20 pF (five 4 pF units), C2 = 0.6 pF, both cap_cmim, and a transmission gate that holds vtune at v_preset while preset is high. The node between R and C1 is `c1top`. R came down from 8.74 kΩ once the model bench took its tail code from TRIM on the running tank, which raises the trimmed swing and Kpd (the model document, section "Loop filter"). The model bench reads the filter at each corner as 8.12 kΩ, 19.8 pF and 0.64 pF at tt, 9.08 kΩ, 21.7 pF and 0.70 pF at slow and 7.27 kΩ, 18.0 pF and 0.58 pF at fast, with the wiring on vtune.

### Loop dynamics

The model takes every block figure at the corner from the model bench's own runs, with the detector's response to a 10° step of the sampling phase as its transfer in z and the loop gain computed exactly at the reference rate with the pulser window. The jitter is an estimate from the tank's impulse sensitivity (charge kicks in one transient) and .noise of every block at its bias points, integrated from 10 kHz to 100 MHz.

| Figure (model) | tt | slow | fast |
|---|---|---|---|
| band and tail code that TRIM picks on the running tank | 12, 19 | 4, 23 | 21, 16 |
| lock vtune with the sspd sampling | 0.662 V | 0.543 V | 0.514 V |
| lock window that band search can leave | 0.478 to 0.713 V | 0.390 to 0.784 V | 0.465 to 0.742 V |
| held slope A from the step about the lock point | 0.303 V/rad | 0.212 V/rad | 0.341 V/rad |
| Gm from the step | 21.6 µS | 22.6 µS | 21.9 µS |
| window share D from the step | 0.493 | 0.429 | 0.521 |
| Kpd, A·Gm·D | 3.22 µA/rad | 2.05 µA/rad | 3.88 µA/rad |
| share of a step in the first period | 1.002 | 1.002 | 0.997 |
| Kvco at lock with the sspd sampling (±25 mV) | 193 MHz/V | 131 MHz/V | 152 MHz/V |
| unity-gain frequency | 4.93 MHz | 2.48 MHz | 4.30 MHz |
| unity-gain frequency over the lock window | 3.38 to 5.15 MHz | 1.89 to 3.54 MHz | 4.19 to 5.93 MHz |
| closed-loop −3 dB frequency | 7.15 MHz | 3.49 MHz | 6.14 MHz |
| phase margin | 67.5° | 65.3° | 65.9° |
| unity gain, every factor at its low and high edge | 3.16 to 5.59 MHz | 1.78 to 3.77 MHz | 3.89 to 6.45 MHz |
| cold start to lock, with the logic and TRIM's decisions on the tank | 11.3 µs | 10.9 µs | 12.8 µs |

Run: `signoff sim signoff/sspll.toml model --corner NAME` on commit 233937a, one run a corner (model, with parameters measured on the schematics in the same run). The tail code is the one that TRIM picks when the model bench replays it on the running, loaded tank, and the cold start takes TRIM's decisions from that replay. Band search, the lock vtune and Kvco take the circuit's frequencies: every reading at the 2.5 ps trapezoidal step is corrected for the rule's own error and checked against one point at 1.25 ps, and vtune carries the loop filter as in sspll_core. bandwidth_min misses at slow with 2.48 MHz, and the bandwidth over the lock window misses at slow and tt. The varactor's slope peaks near 0.75 V, so slow's lock at 0.543 V sits low on its curve, and slow's Kpd is 0.53 of fast's. The stacked rows miss at every corner (`signoff/pending`, failure notes "Oscillator decks: vtune on a bare 1 kΩ" and "Loop bandwidth over the corners: varactor centre and detector gain").

| Figure (estimate) | tt | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 100 MHz | 199 fs | 230 fs | 293 fs |

Run: the noise bench in the .ci/run of commit d2e2452, an estimate from simulated sensitivities and device noise. At fast ptat_bias is 67% of the estimate, against 10% at tt and 6% at slow, and its path to the tank is not yet traced (`signoff/pending`, noise_fast_ptat_bias). That bench still takes its lock vtune and Kvco from the simulated tank at the 2.5 ps step and the tail code from the swing shortly after a kicked start (`signoff/pending`).

| Figure (schematic, whole loop) | tt | slow | fast |
|---|---|---|---|
| oscillator cycles in the last 20 reference periods | 640 | 640 | 640 |
| phase wander in the last 20 periods | 0.31° | 1.15° | 0.64° |
| helper pump pulses in the last 20 periods | 0 | 0 | 0 |
| lock vtune in the loop deck | 0.661 V | 0.583 V | 0.545 V |
| spread of the settling periods' lock point | 0.32° | 1.93° | 0.62° |
| power, both rails | 19.4 mW | 18.9 mW | 20.1 mW |
| model against transistors after the 10° step | 8.6% | 6.9% | 10.4% |
| loop gain fitted to the transistors over the model's | 0.99 | 1.02 | 0.92 |
| simulated ns on the whole-loop deck | 211.7 | 211.9 | 211.7 |

Run: the loop bench in the .ci/run of commit d2e2452 (schematic). The loop deck runs at the 3 ps step, so its lock vtune is that of the simulated tank. The model that it is held against takes Kvco on the oscillator deck with vtune held by the loop filter, as the loop deck holds it, and the transistors' loop gain now lies within 8% of the model's at every corner.

### vco

A cross-coupled npn13G2 pair (Nx = 4) with capacitively coupled bases and a 1.7 kΩ rppd across the tank, which lowers the swing per milliampere so that the trim lands near mid code. The tank has a 5-bit binary cap_cmim bank in which bit n is 2^n copies of one cell (capacitors, NMOS switch and pull-down), and an inversion-mode sg13_lv_nmos varactor (rfmode = 1) AC-coupled to the tank with its gate at v_varbias and its source and drain at vtune. The tail is an NMOS mirror DAC from the flat i_vco, 1.5 mA + 0.125 mA × code. The logic clamps the tail code at 26 (TAIL_MAX of sspll_ctrl), and the tuning bench reads that code from the RTL for its V_CE row. The fixed tank capacitor (cap_cmim, 12.225 µm square, about 224 fF) sets where 8 GHz falls on each corner's chosen band.

| Figure | tt | slow | fast |
|---|---|---|---|
| lowest frequency (band 31, 0.3 V) | 7.180 GHz | 6.825 GHz | 7.583 GHz |
| highest frequency (band 0, 0.9 V) | 8.679 GHz | 8.283 GHz | 9.115 GHz |
| largest band step | 59.7 MHz | 58.9 MHz | 59.8 MHz |
| least band overlap | 60.9% | 42.6% | 79.4% |
| reach margin about 8 GHz | −4.06 MHz | −7.68 MHz | 1.93 MHz |
| Kvco, chord towards 8 GHz | 202 MHz/V | 181 MHz/V | 133 MHz/V |
| lock vtune of the chosen band, ss_en low | 0.717 V | 0.611 V | 0.535 V |
| largest bank step from the mean code step (bank bench) | 0.067 | 0.079 | 0.063 |
| tail code whose swing 2 ns after a kicked start reaches 0.9 V | 18 | 22 | 15 |
| largest V_CE, band 0 at tail code 26 | 1.415 V | 1.419 V | 1.535 V |

Run: the tuning and bank benches in the .ci/run of commit d2e2452 (schematic), with every tank load and the loop filter on vtune and the sspd's followers off (ss_en low), as in band search. With the filter holding vtune's ripple down, the chosen band reaches less far below 0.6 V than with vtune on 1 kΩ alone, and band_reach misses at every corner (`signoff/pending`). The tail code row is the tuning bench's own choice from the swing shortly after a kicked start, before the tail current has settled and without amp_detect. It is not the code that TRIM picks, which the amp_detect section gives. The lock vtune and Kvco are those of the simulated tank at a 2.5 ps step, which runs several megahertz slow, so the real tank locks lower on the band's curve. The band overlap is read against the mean of the band steps at 0.3 and 0.9 V. The varactor's curve is steepest near 0.75 V rather than at 0.6 V, so Kvco below and above 0.6 V differ and the local slope at lock depends on where the chosen band locks (the model bench gives it with the sspd sampling and free of the step's error, in the loop dynamics section). The crossings of this bench, run with vtune on 1 kΩ alone, are in the document "Crossings".

### coil

A differential pi model of 1.0 nH with Q = 10 at 8 GHz and its centre tap at vdd15. It is a model of plain L, R and C because the kit has no inductor model, and it is never drawn.

### amp_detect

Two npn13G2 emitter followers a side, AC-coupled to the tank through a cmim divider of about 0.28, charge a hold capacitor to the peak. The running tank's common mode carries a second harmonic that dips near each crest, so the hold capacitor sits on a common-mode tap (9 fF from each tank node, 37 fF and 10.5 kΩ to ground) rather than on ground, and the held voltage keeps the differential peak. A replica of four followers at 3.3 times their total current cancels VBE and its drift with temperature. A preamplifier and a clocked comparator on clk_logic compare the held difference with a threshold made from v_amp by an rppd ratio.

| Figure at tt | Value |
|---|---|
| trip, peak per side, clean sine | 0.4508 V (bisection to 0.31 mV) |
| decision 2% above and below the trip | high and low, held over three clock edges |
| power, both rails, bias excluded | 0.143 mW |
| input capacitance per tank node | 23.5 fF |
| highest V_CE | 1.00 V |

Run: `benches/amp_detect_tb.sp` at tt, run as `make decks` runs it, on commit 3e07f12 (design deck, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| clean-sine trip against 0.9 V, −40 / 27 / 125 °C | −0.32 / −0.01 / −0.32% | +0.29 / +0.29 / −0.65% | −0.31 / +0.31 / −0.62% |
| code that TRIM picks on the running tank | 19 | 23 | 16 |
| settled swing at the picked code and at the code below it | 0.918 and 0.888 V | 0.905 and 0.880 V | 0.933 and 0.902 V |
| settled swing at TAIL_MAX over the swing at the picked code | +20.6% | +8.3% | +36.6% |

Run: the amp and model benches in the .ci/run of commit e9a032b (schematic). The amp bench drives amp_detect from a clean differential sine and finds the smallest swing that sets amp_high. The model bench replays TRIM on the running, loaded tank, and the trip lies between the two swings of the second row. Over 20 fixed-seed mismatch samples at tt the clean-sine trip spreads by 3.27% sigma (−5.94 to +6.54%), against 2.5% for the amp_mismatch row, which stands in `signoff/pending`.

### div_cml2, cml2cmos and div4

Three MOS CML master-slave ÷2 stages (scale 8, 3 and 2) with AC-coupled inputs and no common tail, a self-biased inverter pair that turns the 1 GHz CML into CMOS, and a Johnson ÷4 of two sg13g2_dfrbp_1 flip-flops.

| Figure at tt, 8 GHz tank of 0.45 V per side | Value |
|---|---|
| stage currents | 1.33, 0.51 and 0.30 mA |
| cml2cmos and div4 currents | 92 and 81 µA |
| fdiv period | 3.9994 ns |
| fdiv duty | 49.0% |
| tank rising crossing to fdiv rising | 762 ps |

Run: `benches/divider_tb.sp` by `make decks` on commit 1694ad0 (design deck, schematic), with pfd_dz and the logic's inputs on fdiv, q1 and q0.

### pfd_dz

Two sg13g2_dfrbp_1 phase flip-flops, clocked by the falling edge of ref_clk and the rising edge of fdiv, are reset through a NAND and a delay cell. The differences (up and not dn, dn and not up) charge RC filters of rppd and cap_cmim that are discharged at once when the other flip-flop fires, so a pulse appears only when the difference outlasts the filter. A NAND latch makes every pulse that appears a whole one. dz_wide switches the narrow filter off.

| Figure | tt | slow | fast |
|---|---|---|---|
| narrow dead zone, lead / lag | 168.8 / 176.3 ps | 236.3 / 247.5 ps | 116.3 / 123.8 ps |
| wide dead zone, lead / lag | 502.5 / 511.9 ps | 645.0 / 654.4 ps | 391.9 / 399.4 ps |
| pulses at zero error | 0 | 0 | 0 |
| narrowest pump pulse | 294.6 ps | 306.7 ps | 235.3 ps |

Run: the pfd bench in the .ci/run of commit e9a032b (schematic), with the charge pump and the catcher's NAND latch as loads.

### charge_pump

80 µA sources mirrored from i_cp are switched at their sources and are off while fll_en is low.

| Figure at tt, vtune held at 0.6 V | Value |
|---|---|
| charge of a 1 ns up pulse | 70.8 fC |
| charge of a 1 ns down pulse | 81.0 fC |
| charge while idle, 4.5 ns | 1.4 aC |
| charge of an up pulse with fll_en low, over 10 ns | 1.6 aC |

Run: `benches/charge_pump_tb.sp` by `make decks` on commit 1694ad0 (design deck, schematic).

### out_buffer

Two npn13G2 CML stages with rppd loads drive the converter's clock input, with a 4-bit offset current on the first stage for duty trim.

| Figure at tt, trim code 8 | Value |
|---|---|
| differential swing | 0.93 Vpp |
| duty | 50.00% |
| power, bias excluded | 7.68 mW |
| input capacitance per tank node, large signal | 3.9 fF |
| highest V_CE | 1.06 V |

Run: `benches/out_buffer_tb.sp` by `make decks` on commit 1694ad0 (design deck, schematic), into the converter's clock input.

## Sign-off figures

The README's results table holds every row of the specification with the figures of one named sign-off run at each corner, its verdict, and the status that sign-off printed for each row.
