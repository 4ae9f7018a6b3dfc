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

Two kinds of run give the figures below, and every one is a schematic run.

- Sign-off benches, run one bench at one corner with `signoff sim signoff/sspll.toml BENCH --corner CORNER` on commit 1694ad0. These benches take their bias from ptat_bias and load each block with its real neighbours at every corner.
- Design decks in `benches/`, run at tt by `make decks` on commit 1694ad0. Each deck takes its bias from ptat_bias, loads the block with its next stages and stops when one of its measures did not run. A deck runs at another corner only after its .lib sections, supplies and .temp are edited by hand, which no committed script does, so the decks give typical figures only.

The oscillator's range comes from the tuning bench of the clean-clone CI run of commit 68bf134.

Later commits changed several blocks after those runs: ptat_bias has a buffered v_preset, v_amp on its own string and a flat tail unit for the vco; the vco's bank bits are built from copies of one cell; the charge pump is again the first landing's; the sspd's samplers, dummies and attenuator were resized against pulling. Where a block section below names an earlier commit, its figures describe the block as it was then. The figures of the present blocks at every corner are those of the sign-off run that the README's results table names.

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
| duty | 50.10% | 50.12% | 50.26% |
| duty loop settling | 88.4 ns | 60.5 ns | 88.2 ns |
| delay, ref_in to ref_clk falling | 367 ps | 511 ps | 244 ps |
| fall time, 10 to 90% | 39.5 ps | 53.5 ps | 30.3 ps |
| power (vdd12) | 200 µW | 177 µW | 240 µW |

Run: `signoff sim signoff/sspll.toml slicer --corner CORNER` on commit 1694ad0 (schematic), with the sspd, pfd_dz and a logic input as loads. The fall time of 53.5 ps at slow is the open case slicer_fall_slow in `signoff/pending`.

### sspd

Each tank node drives a 35 fF cap_cmim attenuator (about 0.4) into an NMOS sampler with a 25 fF hold capacitor. The samplers track while ref_clk is high and hold from its falling edge, and a dummy pair clocked in the opposite phase keeps the tank load constant. The capacitors and switches are small and their clock drivers fast, because every swap of sampler and dummy puts charge on the tank that depends on the sampling phase (the failure note "sspd: the samplers pull the tank with the sampling phase"). A PMOS pair degenerated by rppd turns the held difference into a current of about 18 µS, so that Gm·R of the loop filter is a ratio of like resistors. The pulser steers the Gm output into vtune during the hold phase and into a dummy node held near vtune while tracking.

| Figure | tt | slow | fast |
|---|---|---|---|
| D, share of the period on vtune | 0.4849 | 0.4668 | 0.4911 |
| Gm | 21.3 µS | 25.8 µS | 21.3 µS |
| Kpd | 3.11 µA/rad | 3.55 µA/rad | 2.98 µA/rad |
| lock point, tank phase at the ref_clk fall | −124.5° | −159.1° | −100.3° |
| power | 244 µW | 247 µW | 249 µW |

Run: `signoff sim signoff/sspll.toml sspd --corner CORNER` on the sspd of commit 7ff8ed3 (schematic), with a tank stand-in of 0.9 V peak differential. The lock point lags the ref_clk edge because of the sampler's clock path. The loop bench therefore measures the lock point itself, from the detector's current in each period of its first leg, before it sets the start phase.

### loop_filter

R = 9.0 kΩ rppd (0.5 µm wide, like the Gm degeneration) in series with C1 = 16 pF, C2 = 0.8 pF, both cap_cmim, and a transmission gate that holds vtune at v_preset while preset is high. The node between R and C1 is `c1top`.

### vco

A cross-coupled npn13G2 pair (Nx = 4) with capacitively coupled bases and a 1.7 kΩ rppd across the tank, which lowers the swing per milliampere so that the trim lands near mid code. The tank has a 5-bit binary cap_cmim bank in which bit n is 2^n copies of one cell (capacitors, NMOS switch and pull-down), and an inversion-mode sg13_lv_nmos varactor (rfmode = 1) AC-coupled to the tank with its gate at v_varbias and its source and drain at vtune. The tail is an NMOS mirror DAC from i_vco, 1.5 mA + 0.125 mA × code. The logic clamps the tail code at 25. On band 0 at fast the pair's largest V_CE rises 0.167 V per mA of tail current (1.246 V at code 20 and 1.475 V at code 31 with the PTAT i_vco of 43.6 µA, design runs of the tuning deck, schematic). Once i_vco is the flat current, about 56 µA at fast, code 25 is expected to give 1.57 V and code 26 1.60 V, so 25 is the highest code that stays below vce_max = 1.6 V with some margin. At slow the flat current is about 44.5 µA, and the trim that lands on code 15 with the PTAT current of 59 µA needs about code 24.

| Figure | tt | slow | fast |
|---|---|---|---|
| lowest frequency (band 31, 0.3 V) | 7.207 GHz | 6.871 GHz | 7.592 GHz |
| highest frequency (band 0, 0.9 V) | 8.727 GHz | 8.356 GHz | 9.149 GHz |
| largest band step | 57.9 MHz | 57.7 MHz | 58.1 MHz |
| least band overlap | 111% | 80% | 138% |
| reach margin about 8 GHz | 11.9 MHz | 7.5 MHz | 16.0 MHz |
| Kvco, chord towards 8 GHz | 202 MHz/V | 149 MHz/V | 214 MHz/V |
| lock vtune of the chosen band | 0.694 V | 0.489 V | 0.638 V |
| Kvco, local slope at lock (±25 mV) | 208 MHz/V | 162 MHz/V | 223 MHz/V |
| trimmed tail code for 0.9 V | 18 | 15 | 21 |
| largest V_CE, band 0 at tail code 25 | 1.406 V | 1.545 V | 1.343 V |

Run: `signoff sim signoff/sspll.toml tuning --corner tt` (and slow, fast), schematic, with every tank load and i_vco from the PTAT output of ptat_bias as it stands. The varactor's curve is steepest near 0.75 V at tt rather than at 0.6 V, so Kvco below and above 0.6 V differ and the local slope at lock depends on where the chosen band locks. Lowering v_varbias by about 0.12 V centres the curve, and that change is made in ptat_bias.

The same bench at the crossings, run outside CI with `signoff sim crossings/crossings.toml tuning --corner NAME` (schematic, PTAT i_vco):

| Figure | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| lowest frequency | 6.899 GHz | 7.553 GHz | 7.536 GHz | 6.923 GHz |
| highest frequency | 8.425 GHz | 9.076 GHz | 9.085 GHz | 8.426 GHz |
| least band overlap | 117% | 114% | 114% | 111% |
| reach margin | 14.2 MHz | 9.2 MHz | 8.6 MHz | 14.7 MHz |
| Kvco, local slope at lock | 199 MHz/V | 177 MHz/V | 190 MHz/V | 215 MHz/V |
| trimmed tail code | 25 (swing 0.83 V) | 10 | 19 | 17 |
| largest V_CE at tail code 25 | 1.250 V | 1.728 V | 1.475 V | 1.360 V |

With the PTAT i_vco the trim runs into the clamp slow and cold and the top code overstresses the pair fast and hot. Both come from the 2.1 times spread of the PTAT current between these two crossings, which the flat current removes.

### coil

A differential pi model of 1.0 nH with Q = 10 at 8 GHz and its centre tap at vdd15. It is a model of plain L, R and C because the kit has no inductor model, and it is never drawn.

### amp_detect

npn13G2 emitter followers, AC-coupled to the tank, charge a hold capacitor to the peak. A replica follower at 1.65 times their current cancels VBE and its drift with temperature. A clocked comparator compares the difference with a threshold made from v_amp by an rppd ratio.

| Figure at tt | Value |
|---|---|
| trip, peak per side | 0.4508 V (bisection to 0.3 mV) |
| decision 2% above and below the trip | high and low, held over three clock edges |
| power, both rails, bias excluded | 0.115 mW |
| input capacitance per tank node | 4.4 fF |
| highest V_CE | 1.00 V |

Run: `benches/amp_detect_tb.sp` by `make decks` on commit 1694ad0 (design deck, schematic).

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
| narrowest pump pulse | 295.1 ps | 306.8 ps | 222.4 ps |

Run: `signoff sim signoff/sspll.toml pfd --corner CORNER` on commit 1694ad0 (schematic), with the charge pump and the logic's catch flops as loads.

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
