# Model bench: the bandwidth at the circuit's lock point

The model bench used to take the lock vtune and Kvco from tank frequencies read at the decks' 2.5 ps trapezoidal step, which runs an 8 GHz tank about 10.5 MHz slow, and it took the lock vtune with ss_en low. Every bench agreed with every other one, but not with the circuit. The real tank reaches 8 GHz 50 to 60 mV lower on its band, where the varactor's slope is smaller, and slow had only 2% of margin above 4 MHz at the simulated lock.

## Cause

The trapezoidal rule maps a tank at f to one read at arctan(πfh)/(πh), so a reading is taken back with tan(πfh)/(πh). A second point at 1.25 ps shows what that correction leaves. The model bench now uses both (document "Phase-domain model", section "Kvco with the sspd sampling"). Run at the three corners on commit 1bd89e5 (`signoff sim signoff/sspll.toml model --corner NAME`, one run a corner, model with schematic blocks), it gives these figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock vtune before, simulated tank, ss_en low (.ci/run of e9a032b) | 0.714 V | 0.640 V | 0.562 V |
| lock vtune now, circuit's frequencies, sspd sampling | 0.658 V | 0.580 V | 0.512 V |
| Kvco before and now (MHz/V) | 206.8, 200.3 | 186.9, 175.7 | 198.2, 188.4 |
| step error left after the correction | −0.90 MHz | −1.48 MHz | −0.66 MHz |
| Kpd of the step (µA/rad) | 3.26 | 2.12 | 3.91 |
| bandwidth before and now | 5.40, 5.15 MHz | 3.68, 3.34 MHz | 5.61, 5.28 MHz |
| lock window that band search can leave | 0.480 to 0.707 V | 0.443 to 0.738 V | 0.490 to 0.715 V |
| bandwidth over the lock window | 4.45 to 5.25 MHz | 2.82 to 3.66 MHz | 5.21 to 5.83 MHz |

bandwidth_min and the new bandwidth_window_min miss at slow. The sampling itself moves the tank by only −0.5 to +1.6 MHz at the lock.

## Attempts

Attempts 1 to 3 rebuild each corner's loop from the printed block figures of the model bench in the .ci/run of commit a51417c, which repeats the runs above, with `tools/filter_scan.py` (options --r, --d and --held-swing). The tool first checks that the unscaled loops give back the printed bandwidth, margin, window and stack. These are arithmetic, not runs.

| Attempt | Change | Bandwidth at the three corners | Finding |
|---|---|---|---|
| 1 | filter R scaled alone | R × 1.19: 3.90 to 6.15 MHz, R × 1.225: 4.00 to 6.31 MHz | slow and fast stay about 2.5% outside 4 and 6 MHz at best. Over the lock windows R × 1.225 gives 3.36 to 6.97 MHz |
| 2 | D at 0.48 at every corner, R scaled | R × 1.145: 4.21 to 5.67 MHz nominal | the nominal rows hold with 5% to spare. Over the lock windows R × 1.215 gives 3.73 to 6.40 MHz, so the window rows still miss |
| 3 | A and D at tt's values at every corner | 4.33 to 5.67 MHz over every window before R is scaled | the windows span 1.31 to one, inside the 1.5 that the rows allow |

Moving the varactor's steep region by v_varbias does not help. Fast locks lower on its band than slow (0.512 against 0.580 V), and its curve is flatter, so on the grids' slopes of those runs a shift of 0.1 V that lifts slow's Kvco by about 7% lifts fast's by about 9%. Kvco over the lock window spans 1.32 to one at slow, while Kpd spans 1.84 to one between slow and fast, and that is most of the shortfall.

## Scratch attempts on the detector gain

Two changes of the sspd were tried on copies of commit 1bd89e5, with the sspd bench at the three corners (`signoff sim signoff/sspll.toml sspd --corner NAME`, schematic). Their changes are kept as doc/failures/attempts/sspd-attenuator-leg.patch and sspd-window-on-track.patch, which apply to that commit. Neither was taken into the cell, and no oscillator, model or loop bench ran on them.

| Attempt | Change | A at slow, tt, fast (V/rad) | D at slow, tt, fast | Kpd at slow, tt, fast (µA/rad) |
|---|---|---|---|---|
| unchanged cell | none | 0.216, 0.292, 0.333 | 0.431, 0.487, 0.506 | 2.26, 3.08, 3.77 |
| 4 | each attenuator's shunt cap_cmim (80 fF) returned to vss through one nmos (6 µm, gate on vdd12) joining the two bottom plates, held at the follower level by 10 kΩ, series cap 40 fF, hold cap 2 fF and dummy caps 10 fF | 0.266, 0.305, 0.286 | 0.425, 0.489, 0.507 | 2.84, 3.24, 3.21 |
| 5 | the pulser's RC opening delay and its two inverters removed, so the window opens on track_b through the nand, and the Gm pair twice as wide (8 µm) | 0.211, 0.287, 0.334 | 0.475, 0.499, 0.496 | 2.22, 3.20, 3.90 |

In attempt 4 the nmos's resistance rises at slow and falls at fast, so the attenuator passes 0.555, 0.417 and 0.343 of the tank and works against the followers and samplers. Kpd then spans 1.14 to one over the corners against 1.67. The nmos also puts a resistive load on the tank, which the sspd bench's 10 Ω tank source cannot show, so the oscillator and trim must be run with it before it is taken. In attempt 5 D falls within 0.4656 to 0.4944 at slow and lies 0.005 and 0.002 above it at tt and fast, but Gm rises at fast and falls at slow, so Kpd spreads as before.

## What is left

The rows wait for a detector gain that holds over the corners: A within ±5% and D within ±3%, as the plan asks of the sspd (bootstrapped samplers, trim where the samplers see the swing, matched window edges). Attempt 4 is the nearest to that so far for A, and attempt 5 for D. The loop filter is then re-centred on the measured figures. The held swing's spread has its own attempts in the failure note "sspd: held swing across the corners", and D's in "sspd: window share D across the corners".

The lock window's Kvco comes from the grid's slopes with ss_en low, scaled by the ratio of the two Kvco at the lock. Kvco with the sspd sampling at the window's ends has not been measured.
