# Oscillator runs: CPU time of band search, tail trim and the tuning bench

Every bench that starts the loaded oscillator (loop, model, noise, tuning and pulling) first finds its band and tail code as the logic does. Band search runs five points of 0.9 ns at tail code 16 and 0.6 V, and the tail trim runs five points of 2.5 ns on the chosen band, each read over 1.0 ns after a settle of 1.5 ns. In the whole sign-off run of commit bef9899 (CI on 8 cores) these ten runs took 113 s of CPU in the tuning bench at tt and 119 s in the pulling bench, and they run 15 times in a sign-off. The tuning bench took 11.8, 18.8 and 14.3 CPU minutes at tt, slow and fast, and the pulling bench 15.5, 16.7 and 19.2.

## Where a run spends its time

We ran the band search deck of that run (band_search0.sp in its tuning/tt folder) with `rusage all` after each step, and the first band of its sweep deck (three points) at tt and at slow, with `ngspice -b` beside the kit's .spiceinit and PDK=ihp-sg13g2.

| Step (tt unless noted) | Count | Time |
|---|---|---|
| start and first parse of the deck | | 1.0 s |
| reset after `alterparam`, a second parse | | 0.63 s |
| band search point: operating point and 0.9 ns transient | 19 + 1240 Newton iterations, 375 time points | 3.7 s |
| sweep point: operating point and 0.7 ns transient | 19 + 1080 Newton iterations | 3.6 s |
| sweep point at slow: operating point | 546 Newton iterations (dynamic gmin stepping) | 3.3 to 3.8 s |
| sweep point at slow: 0.7 ns transient | about 1020 Newton iterations | 3.7 s |

Every run wrote its deck with all codes at zero and then set the first point's codes by `alterparam` and `reset`, so each run parsed its deck twice. At tt the operating point costs almost nothing and the transient is nearly all of every run. At slow every operating point falls into gmin stepping (see "Tuning bench: CPU time of the sweep"), which is about 45 % of a sweep point. A second `op` at the same tune voltage in the same run took the same 546 iterations as the first, because ngspice starts every operating point afresh.

## Changes

1. The deck of every oscillator run is written with its first point's band, tail and start kick, and `alterparam` and `reset` are used only for later points with other codes. The raw files are the same to the last bit: at tt the five band search runs, the 96 sweep points, the two local points and the stress point of our tuning run equal those of bef9899. Every run saves one parse (0.63 s at tt). The tuning bench parses 45 decks in place of 58.
2. A trim point stops 0.5 ns after its settle (2.0 ns in place of 2.5 ns), and its swing is read over [1.5, 2.0] ns. The tank's envelope still decays there from its kick, so the extremes of the window come early. Where either extreme lies in the last 0.125 ns before the stop (a tank cycle), the envelope may still be rising, and the point is run again over the whole window (its run is named with `_whole`). We read the 105 trim runs of bef9899 (five benches, and the band-bit and filter-swap faults, at three corners) over the shorter window first. Every swing came out the same to the last bit as over the whole window, and both extremes lay at least 25 ps before the last tank cycle, so none of them would have been run again. The frequency of a trim point was never used, and is no longer read.

The band search and trim now simulate 14.5 ns in place of 17.0 ns and parse 10 decks in place of 20. The sweep, local and stress runs keep their length.

## Figures

The new columns come from `signoff sim signoff/sspll.toml tuning --corner CORNER` and `... pulling --corner CORNER` on this branch (schematic), whose circuits are those of bef9899.

| Figure (schematic) | tt, bef9899 | tt, now | slow, bef9899 | slow, now | fast, bef9899 | fast, now |
|---|---|---|---|---|---|---|
| band, tail_code | 13, 17 | | 5, 21 | | 22, 14 | |
| fmin_ghz | 7.21052 | | 6.85794 | | 7.61149 | |
| fmax_ghz | 8.71659 | | 8.32425 | | 9.1518 | |
| overlap_min_pct | 106.274 | | 78.7436 | | 134.381 | |
| reach_margin_mhz | 9.90965 | | 6.35253 | | 14.4919 | |
| kvco_mhz_per_v | 157.642 | | 189.074 | | 171.361 | |
| kvco_local_mhz_per_v | 212.163 | | 194.662 | | 201.418 | |
| lock_vtune_v | 0.718038 | | 0.67035 | | 0.54951 | |
| vce_max_v | 1.43287 | | 1.43441 | | 1.55895 | |
| band_step_max_mhz | 58.0857 | | 57.6439 | | 57.8327 | |
| swing_vpk | 0.934825 | | 0.933247 | | 0.942937 | |
| pulling_mhz_per_rad | 0.044959 | | 0.0465716 | | 0.136926 | |
| lock_deg | −1.8739 | | −131.252 | | 98.1374 | |
| tank_ghz | 7.9772 | | 7.99327 | | 8.00457 | |

| CPU (s, as printed) | tt, bef9899 | tt, now | slow, bef9899 | slow, now | fast, bef9899 | fast, now |
|---|---|---|---|---|---|---|
| tuning: band search | 38.8 | | 62.5 | | 43.4 | |
| tuning: trim | 73.5 | | 101.1 | | 91.5 | |
| tuning: sweep | 523.9 | | 895.5 | | 646.4 | |
| tuning: cpu_min | 11.78 | | 18.85 | | 14.32 | |
| pulling: band search and trim | 118.5 | | 194.2 | | 159.5 | |
| pulling: cpu_min | 15.54 | | 16.74 | | 19.16 | |

## Levers tried and not taken

- Forcing named nodes by `.ic` at slow, so that only the rest is solved. With the 27 inner nodes of the bias core forced from the nodeset operating point, the first sweep point still fell into gmin stepping (425 iterations in place of 546). With 271 of the 356 named nodes forced from the operating point printed in the log of the same point (all but the tank, the bank and band nodes, and the nodes that move with vtune or with the band), it still fell into gmin stepping (260 iterations), and its transient took 961 iterations in place of 1024, so the start had moved. The nodes left to solve hold the vco's thermal nodes and every device-internal node, and we did not find which of them needs the gmin stepping.
- Stopping each sweep point soon after its third rising crossing, predicted from the band model and the start phase that the kick gives (the first rising crossing falls 0.50 to 0.51 cycles after t = 0). Only the chosen band's point at 0.6 V gives a printed swing, so the other points need only their crossings. On the 288 sweep points of bef9899 a stop 2.53 cycles after the settle on average (against 3.3) lost no crossing. On the 288 points of the band-bit fault's runs, whose band model is wrong by design, it lost the third crossing at 72 points, and each of those would be run again. The fault reruns the tuning bench at every corner, so this would lengthen the fault phase.
- Reading band search over [0.3, 0.6] ns. At slow the lowest bands then hold only two rising crossings, and at tt the reads move by up to 0.056 MHz against a decision margin of 1 MHz between bands 12 and 13. The frequencies also set the pulling bench's reference period and the model bench's band step.
- A shorter settle of the pulling bench's slicer. Its slow nodes still move at the end of the 75 periods at slow (ctl by 1.2 mV from period 60 to 75), so a shorter run would change the coarse and fine runs' start.
- Stopping the stress point early. Its largest collector-emitter voltage at slow (1.434 V at xsspd.xqf_n) comes just after the first reference edge at 3 ns, against 1.384 V before it, so the figure depends on that edge falling inside its window.

## What is left

The tuning bench stays far from its 3 minutes a corner. At tt its sweep is 96 points of about 0.72 ns, which is 69 ns of transient, and at slow 96 operating points with gmin stepping come on top. The pulling bench's coarse and fine runs (44 and 76 ns with the sspd clocked) are three quarters of it, and each of their periods is read or settles a phase step for the next read.
