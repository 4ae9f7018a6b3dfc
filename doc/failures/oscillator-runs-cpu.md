# Oscillator runs: CPU time of band search, tail trim and the tuning bench

Every bench that starts the loaded oscillator (loop, model, noise, tuning and pulling) first finds its band and tail code as the logic does. Band search runs five points of 0.9 ns at tail code 16 and 0.6 V, and the tail trim runs five points of 2.5 ns on the chosen band, each read over 1.0 ns after a settle of 1.5 ns. In the whole sign-off run of commit bef9899 (CI on 8 cores) these ten runs took 112 s of CPU in the tuning bench at tt and 113 s in the pulling bench, and they run 15 times in the rows of a sign-off. The tuning bench took 11.8, 18.8 and 14.3 CPU minutes at tt, slow and fast, and the pulling bench 15.5, 16.7 and 19.2.

## Where a run spends its time

We ran the band search deck of that run (band_search0.sp in its tuning/tt folder) with `rusage all` after each step, and the first band of its sweep deck (three points) at tt and at slow, with `ngspice -b` beside the kit's .spiceinit and PDK=ihp-sg13g2.

| Step (tt unless noted) | Count | Time |
|---|---|---|
| start and first parse of the deck | | 1.0 s |
| reset after `alterparam`, a second parse | | 0.63 s |
| band search point: operating point and 0.9 ns transient | 19 + 1240 Newton iterations, 375 time points | 3.7 s |
| sweep point: operating point and 0.7 ns transient | 19 + 1080 Newton iterations | 3.6 to 4.4 s |
| sweep point at slow: operating point | 546 Newton iterations (dynamic gmin stepping) | 3.3 to 3.8 s |
| sweep point at slow: 0.7 ns transient | about 1020 Newton iterations | 3.7 s |

Every run wrote its deck with all codes at zero and then set the first point's codes by `alterparam` and `reset`, so each run parsed its deck twice. At tt the operating point costs almost nothing and the transient is nearly all of every run. At slow every operating point falls into gmin stepping (see "Tuning bench: CPU time of the sweep"), which is about 40 % of a sweep point. A second `op` at the same tune voltage in the same run took the same 546 iterations as the first, because ngspice starts every operating point afresh.

## Changes

1. The deck of every oscillator run is written with its first point's band, tail and start kick, and `alterparam` and `reset` are used only for later points with other codes. The raw files are the same to the last bit: at tt the five band search runs, the 96 sweep points, the two local points and the stress point of our tuning run equal those of bef9899. Every run saves one parse (0.63 s in the rusage run above). The tuning bench parses 45 decks in place of 58.
2. A trim point stops 0.5 ns after its settle (2.0 ns in place of 2.5 ns), and its swing is read over [1.5, 2.0] ns. The tank's envelope still decays there from its kick, so the extremes of the window come early. Where either extreme lies in the last 0.125 ns before the stop (a tank cycle), the envelope may still be rising, and the point is run again over the whole window (its run is named with `_whole`). We read the 105 trim runs of bef9899 (five benches, and the band-bit and filter-swap faults, at three corners) over the shorter window first. Every swing came out the same to the last bit as over the whole window, and both extremes lay at least 25 ps before the last tank cycle, so none of them would have been run again. The frequency of a trim point was never used, and is no longer read.

The band search and trim now simulate 14.5 ns in place of 17.0 ns and parse 10 decks in place of 20. The sweep, local and stress runs keep their length.

## Figures

The runs after the change are `signoff sim signoff/sspll.toml tuning --corner CORNER` and `... pulling --corner CORNER` on this branch (schematic), whose circuits are those of bef9899. At every corner each figure that both benches print is the same to the digits printed as in the whole run of bef9899, and so are the band and tail codes and the swing of every trim point. Every raw file of the tuning bench (band search, sweep, local, stress) and of the pulling bench (band search, operating point, slicer, coarse and fine runs) is the same to the last bit, and each trim raw file is the same up to its shorter stop.

| Figure (schematic, both runs) | tt | slow | fast |
|---|---|---|---|
| band, tail_code | 13, 17 | 5, 21 | 22, 14 |
| fmin_ghz | 7.21052 | 6.85794 | 7.61149 |
| fmax_ghz | 8.71659 | 8.32425 | 9.1518 |
| overlap_min_pct | 106.274 | 78.7436 | 134.381 |
| reach_margin_mhz | 9.90965 | 6.35253 | 14.4919 |
| kvco_mhz_per_v | 157.642 | 189.074 | 171.361 |
| kvco_local_mhz_per_v | 212.163 | 194.662 | 201.418 |
| lock_vtune_v | 0.718038 | 0.67035 | 0.54951 |
| vce_max_v | 1.43287 | 1.43441 | 1.55895 |
| band_step_max_mhz | 58.0857 | 57.6439 | 57.8327 |
| swing_vpk | 0.934825 | 0.933247 | 0.942937 |
| pulling_mhz_per_rad | 0.044959 | 0.0465716 | 0.136926 |
| lock_deg | −1.8739 | −131.252 | 98.1374 |
| tank_ghz | 7.9772 | 7.99327 | 8.00457 |

The CPU seconds below are those printed by each run. Our runs shared the machine with other work, as the sign-off run did, and a deck that the change leaves alone (the sweep, or the pulling bench's coarse and fine runs) moved by up to a fifth between the two. The counts are exact. For a fair comparison we ran the band_search0 and trim0 decks of the two tt runs one after the other on one core, twice each. The band search deck took 7.77 and 7.63 s before and 6.00 and 6.32 s after, and the trim deck 15.49 and 14.09 s before and 10.51 and 11.94 s after. That is about 1.5 s a band search run and 3.6 s a trim run, or 25 s for the ten runs of a bench at tt.

| Tuning bench | tt, bef9899 | tt, now | slow, bef9899 | slow, now | fast, bef9899 | fast, now |
|---|---|---|---|---|---|---|
| band search, s of CPU | 38.8 | 30.5 | 62.4 | 62.6 | 42.7 | 42.5 |
| trim, s of CPU | 73.5 | 51.2 | 101.1 | 74.1 | 91.5 | 76.4 |
| sweep, s of CPU | 523.9 | 413.7 | 895.5 | 776.7 | 646.4 | 569.7 |
| cpu_min | 11.78 | 9.21 | 18.85 | 16.29 | 14.32 | 12.82 |
| deck parses | 58 | 45 | 58 | 45 | 58 | 45 |
| simulated ns | 95.1 | 92.6 | 97.1 | 94.6 | 93.1 | 90.6 |

| Pulling bench | tt, bef9899 | tt, now | slow, bef9899 | slow, now | fast, bef9899 | fast, now |
|---|---|---|---|---|---|---|
| band search and trim, s of CPU | 113.0 | 87.1 | 194.2 | 137.4 | 150.9 | 119.6 |
| coarse and fine runs, s of CPU | 753.1 | 652.8 | 732.8 | 717.7 | 929.7 | 783.5 |
| cpu_min | 15.54 | 13.43 | 16.74 | 15.33 | 19.16 | 16.15 |
| deck parses | 25 | 15 | 25 | 15 | 25 | 15 |

The band-bit fault still fails band_overlap. We applied its patch to a clone of this branch under build/ and ran `signoff sim signoff/sspll.toml tuning --corner tt` there. It chose band 12 and tail code 17 and printed every figure as the fault's run at tt in the sign-off of bef9899 did (overlap_min_pct −100, reach_margin_mhz −186.348, band_step_max_mhz 447.819), with 45 deck parses in place of 58 and cpu_min 9.02 against 11.66.

The pulling bench simulates 2.5 ns less (five trim points), next to its 120 ns of coarse and fine runs with the sspd clocked. Each time a bench finds its band and tail, it now parses 10 decks fewer and simulates 2.5 ns less, about 25 s of CPU at the tt rate above. That happens fifteen times in the rows of a sign-off (loop, model, noise, tuning and pulling at three corners) and six more times in the band-bit and filter-swap faults, so about 9 CPU minutes in all. Every other run of the oscillator deck in the loop, model and noise benches saves its second parse as well.

## Levers tried and not taken

- Forcing named nodes by `.ic` at slow, so that only the rest is solved. With the 27 inner nodes of the bias core forced from the nodeset operating point, the first sweep point still fell into gmin stepping (425 iterations in place of 546). With 271 of the 356 named nodes forced from the operating point printed in the log of the same point (all but the tank, the bank and band nodes, and the nodes that move with vtune or with the band), it still fell into gmin stepping (260 iterations), and its transient took 961 iterations in place of 1024, so the start had moved. The nodes left to solve hold the vco's thermal nodes and every device-internal node, and we did not find which of them needs the gmin stepping.
- Stopping each sweep point soon after its third rising crossing, predicted from the band model and the start phase that the kick gives (the first rising crossing falls 0.50 to 0.51 cycles after t = 0). Only the chosen band's point at 0.6 V gives a printed swing, so the other points need only their crossings. On the 288 sweep points of bef9899 a stop 2.53 cycles after the settle on average (against 3.3) lost no crossing. On the 288 points of the band-bit fault's runs, whose band model is wrong by design, it lost the third crossing at 72 points, and each of those would be run again. The fault reruns the tuning bench at every corner, so this would lengthen the fault phase.
- Reading band search over [0.3, 0.6] ns. At slow a band search point can then hold only two rising crossings, and at tt the reads move by up to 0.056 MHz against a decision margin of 1 MHz between bands 12 and 13. The frequencies also set the pulling bench's reference period and the model bench's band step.
- A shorter settle of the pulling bench's slicer. Its slow nodes still move at the end of the 75 periods at slow (ctl by 1.2 mV from period 60 to 75), so a shorter run would change the coarse and fine runs' start.
- Stopping the stress point at 3.5 ns in place of 4 ns. In the runs of bef9899 this gives the same vce_max_v at every corner and would save 0.5 ns a corner. We left it, because at slow the figure (1.434 V at xsspd.xqf_n) comes just after the first reference edge at 3 ns, against at most 1.384 V anywhere else from 2 ns on. The comment on the reference delay said that no point reached that edge. It now says that the stress point does, and whether the stress window should hold the edge is a question for the bench's design rather than its CPU time.

## What is left

The tuning bench stays far from its 3 minutes a corner. At tt its sweep is 96 points of about 0.72 ns, which is 69 ns of transient, and at slow 96 operating points with gmin stepping come on top. The pulling bench's coarse and fine runs (44 and 76 ns with the sspd clocked) are three quarters of it, and each of their periods is read or settles a phase step for the next read.

## Later work

The tuning bench's sweep was then cut to both ends of the tune window on every band, with 0.6 V only on the bands that band search may accept, and the band-bit fault moved to a bank bench of its own. The figures and CPU time are in "Tuning bench cut to its rows, and the band-bit fault on a bank bench".
