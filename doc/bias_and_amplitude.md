# Bias references and amplitude trim

ptat_bias makes two kinds of current from one ΔVbe/R core. The PTAT leg (np) feeds the dividers, the Gm, the pump, the slicer, the buffer and the amplitude detector. The core's own branch current, Vbe/R2 plus ΔVbe/R1, is flat over temperature, and vg mirrors it into the vco's tail unit (i_vco, 200 µA at tt, twenty units of the core's 10 µA) and into three strings. The first string puts the flat current through the threshold replica and xr3, which gives preset_ref at 0.6 V and v_varbias one NMOS threshold above it. The second puts the same current through xr4 alone and gives v_amp at 0.45 V. The third feeds the sink of the preset follower.

v_preset is a follower made of two copies of the replica, with its gate on v_varbias. When the sequencer raises preset at BAND, the loop filter's switch charges C1 from vdd15 through the follower, and neither string sees it. v_preset sits 5 to 12 mV above preset_ref, because the follower's drain is at vdd15 while the replica's sits at its own V_GS.

The core is built for matching, because the kit gives every npn13G2 instance its own area error of 10% whatever its size. Q1 is ten Nx = 1 devices and Q2 twenty Nx = 4 devices, so the ratio of 8 carries 3.9% of error instead of 14%, and Q3, which sets the PTAT unit from Q1's density, is ten Nx = 3 devices. The larger Q1 lowers its Vbe by V_T·ln 10, and a shorter xr1 puts that PTAT step back, so the flat current keeps its value and its temperature behaviour. The error amplifier's pair is 32/8 µm, about 0.35 mV of offset sigma, on a 10 µA tail that pulls vg back quickly after start-up despite the twenty units of xo1 on it. The vco's mirror diode is eight units to match i_vco, so the tail DAC's currents are unchanged, and the DAC's gate line settles about four times faster than it did at 50 µA.

amp_detect compares a peak-held copy of the tank, taken through a cmim divider of about 0.28, against a replica follower whose base sits I·R_t above the detector's bias, with I = v_amp / R_v. The trip therefore depends on v_amp, a resistor ratio and a capacitor ratio. The divider is large enough (18 and 37 fF) that the followers' own base capacitance is about a tenth of it. The running tank's common mode carries a second harmonic of about 0.3 V peak to peak that dips near each crest, so a follower that holds against ground reads each node's crest below half the differential peak. The hold capacitor therefore sits on a tap with about the bases' common-mode ratio (9 fF from each tank node, 37 fF to ground), and the held voltage rides the common mode. The tap's 10.5 kΩ goes to ground, because the hold capacitor's charge at every crest must not reach the threshold string.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| bias | ptat_bias with the loop filter, pump, vco (tank held at vdd15 so it does not start) and amp_detect attached. A cold start ramps the supplies with C1 empty, and two relocks close the switch onto C1 at 0.9 and 0.3 V. Preset rises through a kit buffer, 1.024 µs into a cold start, and stays high for BAND (3.5 µs) and TRIM (1.5 µs) | vamp_error_pct (largest distance of v_amp from its operating point over the TRIM state, worst case), v_amp, v_preset, power of ptat_bias, collector current of the vco pair at tail codes 0 and 31 |
| amp | amp_detect biased from ptat_bias, the tank driven by an 8 GHz sine about vdd15 through 25 Ω a side, clk_logic from a kit buffer. Three rounds of five tank swings narrow down the smallest swing that sets amp_high at the first clock edge | trimmed_swing_error_pct against 0.9 V peak differential, the resolution of the search, v_amp, power of amp_detect |
| model (TRIM replay) | the sequencer's TRIM on the running oscillator with every tank load, amp_detect on the tank, clk_logic at 62.5 MHz through a kit buffer, the tail code from kit buffers and vtune held by the loop filter's preset. One transient pauses at every step, sets the next code from amp_high as sync2 hands it over, and goes on | TRIM's codes and outcome, the settled swing at every code it visited, the swing left at TAIL_MAX |

The tank swing in the amp bench is read at the tank nodes over the 4 ns before the clock edge, so the source impedance does not enter the figure.

## Results

Every figure below comes from the schematic, run with `signoff sim signoff/sspll.toml BENCH --corner NAME` at tt, slow and fast, and with `signoff sim crossings/crossings.toml BENCH --corner NAME` at the crossings. ptat_bias's power includes the 200 µA that it sources into i_vco.

| Corner | vamp_error_pct | v_amp (V) | v_preset (V) | ptat_bias (mW) | tail, code 0 (mA) | tail, code 31 (mA) |
|---|---|---|---|---|---|---|
| tt | 3.2e-6 | 0.4502 | 0.6087 | 0.827 | 1.53 | 5.19 |
| slow | 8.6e-6 | 0.4498 | 0.6061 | 0.816 | 1.35 | 4.41 |
| fast | 3.9e-6 | 0.4509 | 0.6110 | 0.864 | 1.75 | 5.99 |
| slow_cold | 3.3e-6 | 0.4526 | 0.6004 | 0.636 | 1.32 | 4.43 |
| fast_hot_low | 3.9e-6 | 0.4481 | 0.6093 | 1.009 | 1.70 | 5.77 |
| slow_passives_fast | 2.4e-6 | 0.4535 | 0.6029 | 0.869 | 1.63 | 5.37 |
| fast_passives_slow | 8.9e-6 | 0.4479 | 0.6115 | 0.792 | 1.45 | 4.98 |

With v_amp on the preset string, the same bench gave 18.9% after a cold start and 9.7% after a relock at tt.

The amp bench's trimmed swing below is amp_detect's trip on a clean differential sine, from the .ci/run of commit e9a032b (schematic).

| Corner | −40 °C | 27 °C | 125 °C | amp_detect (mW) |
|---|---|---|---|---|
| tt | −0.32% | −0.01% | −0.32% | 0.13 to 0.19 |
| slow | +0.29% | +0.29% | −0.65% | 0.10 to 0.15 |
| fast | −0.31% | +0.31% | −0.62% | 0.14 to 0.22 |

On the running tank the trip is what TRIM sees, and the model bench's replay in the same run gives it as a bracket. TRIM picks codes 19, 23 and 16 at tt, slow and fast, whose settled swings are 0.918, 0.905 and 0.933 V, and the codes just below them, which it read low, settle at 0.888, 0.880 and 0.902 V. So the trip on the tank lies within −2.2 to +3.7% of 0.9 V at every corner, and TRIM never ends in AMP_FAIL. The swing at TAIL_MAX (26) is 20.6, 8.3 and 36.6% above the trimmed swing, so slow has the least room for the detector's spread. The search resolves 0.31% of the target on the clean sine, while on the tank the tail's step of about 3% of the swing sets the resolution.

## Limits of these runs

The bias bench has no sspd on vtune, because that deck found no operating point at slow_cold. The amp bench's temperature rows carry no mismatch samples, and the amp_mismatch row runs 20 fixed seeds of amp_detect and ptat_bias at tt and 27 °C. In the run of commit e9a032b the clean-sine trip spreads by 3.27% sigma over them, from −5.94 to +6.54%, against the 2.5% of that row, and v_amp by 0.95% (4.28 mV). Most of the spread is amp_detect's own, because the kit gives every npn13G2 instance its own area error (failure note "ptat_bias: v_amp spread under mismatch"). The mismatch was not run on the tank, and the amp bench has not been run at the crossings since the common-mode tap went in.
