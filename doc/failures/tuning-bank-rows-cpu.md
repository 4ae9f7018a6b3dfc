# Tuning bench cut to its rows, and the band-bit fault on a bank bench

The plan gives the tuning bench 9 CPU minutes for its three corners, the pulling bench 6, and the four planted faults 10 together. On this machine the tuning bench took 5.4, 8.9 and 5.2 CPU minutes at tt, slow and fast on commit 014c39f, and the band-bit fault reran it at every corner. We cut the tuning bench to what its rows need, moved the fault to a short bench of its own, and left the pulling bench as it was after two attempts (note "Pulling bench: one period for each coarse phase moved the lock point").

## Tuning bench

The rows of the tuning bench need the following.

| Row | What it reads |
|---|---|
| tank_low_edge | band 31 at 0.3 V |
| tank_high_edge | band 0 at 0.9 V |
| band_overlap | both ends of every band, for every adjacent pair |
| band_reach | 0.3, 0.6 and 0.9 V on the bands that band search may accept |
| vce_max | the stress point on band 0 at the highest tail code |

The sweep used to run every band at 0.3, 0.6 and 0.9 V (96 points), and then the local Kvco at the lock vtune (two points of 2.5 ns). Now every band runs at 0.3 and 0.9 V only (64 points). The step of a band pair, which band_overlap divides by and which sets the search tolerance, is the mean of the pair's steps at 0.3 and 0.9 V in place of the step at 0.6 V. The two differ by the bend of the tuning curve and by the growth of a step with frequency (as f^3), which moved the least overlap by 0.2 to 0.8 points of percentage in the runs below. The bench then runs 0.6 V in a second deck only on the bands whose window [f(0.3 V), f(0.9 V)] comes within the search tolerance of 8 GHz, and on the band that search chose. A band's 0.6 V point lies inside its window, so every band that band search may accept is among them. That was four bands at tt and fast and three at slow, and their 0.6 V frequencies equal those of the full sweep to the digits logged.

The local Kvco and its two points are gone, because no row reads them. The model and loop benches measure their own Kvco. lock_vtune_v and kvco_mhz_per_v are still printed from the chosen band's three points.

Runs are `signoff sim signoff/sspll.toml tuning --corner CORNER` (schematic). The "before" columns ran on the tree of commit 014c39f and the "after" ones on commit da84cac. Both ran on this machine alongside other simulations, so CPU minutes compare only roughly.

| Figure | tt, before | tt, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| fmin_ghz | 7.21052 | 7.21052 | 6.85794 | 6.85794 | 7.61149 | 7.61149 |
| fmax_ghz | 8.71659 | 8.71659 | 8.32425 | 8.32425 | 9.1518 | 9.1518 |
| overlap_min_pct | 106.274 | 105.665 | 78.7436 | 78.5169 | 134.381 | 133.626 |
| reach_margin_mhz | 9.90965 | 9.88844 | 6.35253 | 6.30798 | 14.4919 | 14.445 |
| vce_max_v | 1.43287 | 1.43287 | 1.43441 | 1.43441 | 1.55895 | 1.55895 |
| band_step_max_mhz | 58.0857 | 58.1282 | 57.6439 | 57.733 | 57.8327 | 57.9267 |
| kvco_mhz_per_v | 157.642 | 157.642 | 189.074 | 189.074 | 171.361 | 171.361 |
| lock_vtune_v | 0.718038 | 0.718038 | 0.67035 | 0.67035 | 0.54951 | 0.54951 |
| kvco_local_mhz_per_v | 212.163 | not run | 194.662 | not run | 201.418 | not run |
| tail_code, swing_vpk | 17, 0.934825 | 17, 0.934825 | 21, 0.933247 | 21, 0.933247 | 14, 0.942937 | 14, 0.942937 |
| sweep points | 96 + 2 | 64 + 4 | 96 + 2 | 64 + 3 | 96 + 2 | 64 + 4 |
| simulated ns | 92.63 | 67.44 | 94.64 | 68.07 | 90.63 | 66.11 |
| deck parses | 45 | 48 | 45 | 47 | 45 | 48 |
| cpu_min | 5.43 | 3.03 | 8.90 | 5.84 | 5.16 | 4.32 |

The bench simulates 27 % fewer nanoseconds at every corner. For a fairer count of CPU time we also ran the two versions side by side, each on its own core, at tt and then at slow. They took 5.24 and 3.89 CPU minutes at tt (the sweep 240.3 s against 154.9 s, plus 13.0 s for the 0.6 V deck) and 8.99 and 6.90 at slow (423.7 s against 295.2 s, plus 14.9 s), about a quarter less. The rows keep their state: band_reach stays missed at tt and slow and met at fast, and the others stay met. The 0.6 V points need their own deck, so the bench parses its decks 2 or 3 times more than before.

## Bank bench and the band-bit fault

The band-bit fault wires bank bit 2 to the wrong code bit. A designer checks the bank for exactly such slips, and for the unequal bit weights that this vco had twice before (notes "vco: band steps doubled at the carries of the bank code" and "vco: band steps at the carries grew at the fast corner"). The bank bench (`python3 -m bench.run bank`) runs the loaded tank at 0.6 V and tail code 16, the band search's point, at codes 0, 1, 2, 3, 4, 7, 8, 15, 16 and 31, each read as a band search point (0.3 ns settle, 0.6 ns window). The tank capacitance goes as 1/f^2, so each code is taken as 1/f^2, and the steps from 0 to 1, 1 to 2, 3 to 4, 7 to 8 and 15 to 16 (the least significant bit and every carry) are each divided by the mean step from code 0 to code 31. That takes out the f^3 growth of the frequency steps toward band 0. The row bank_steps holds the largest distance of any of those steps from 1 to at most 0.25. The plan asks 50 % overlap at every corner with even steps, so a band's tuning range is 1.5 mean steps, and a step of 1.25 mean steps leaves 1.5 / 1.25 − 1 = 20 % overlap, the specification's limit.

| Figure (schematic, commit da84cac) | tt | slow | fast |
|---|---|---|---|
| step_error_max | 0.0646885 | 0.0835963 | 0.0434175 |
| step 0 to 1 | 0.9755 | 0.9775 | 0.9782 |
| step 1 to 2 | 1.0174 | 1.0134 | 1.0123 |
| step 3 to 4 | 1.0438 | 1.0396 | 1.0370 |
| step 7 to 8 | 1.0427 | 1.0496 | 1.0351 |
| step 15 to 16 | 1.0647 | 1.0836 | 1.0434 |
| mean_step_mhz | 44.995 | 44.1854 | 45.3458 |
| simulated ns | 9 | 9 | 9 |
| cpu_min | 0.518 | 1.089 | 0.615 |

With tests/faults/band_bit.patch applied to a copy of the tree, the same bench at tt read code 4 at the frequency of code 0 and code 7 at that of code 3. The step from 3 to 4 came out at −2.949 mean steps and the step from 7 to 8 at 8.853, so step_error_max was 7.853 against 0.25 and the row failed (0.46 CPU minutes, run on a copy of commit da84cac). The fault's entry now fails bank_steps in place of band_overlap, so it reruns a bench of 9 simulated ns at each corner in place of the tuning bench.

## Pulling bench

The pulling bench's row needs a slope at the lock point, and every period of its coarse and fine runs is either read or settles a phase step for the next read. Both attempts to shorten the coarse run moved the lock point or the figure by more than they saved, so the bench is unchanged apart from printing its simulated time. On commit da84cac it printed the same figures as on 014c39f (0.044959, 0.0465716 and 0.136926 MHz/rad at tt, slow and fast) and simulated 135.0, 134.7 and 134.6 ns of the oscillator deck in 6.08, 6.46 and 7.70 CPU minutes.

## What is left

The tuning bench still runs 64 sweep points of about 0.72 ns, each with its own operating point, and at slow each operating point falls into gmin stepping. Its three corners take about 15 CPU minutes against the plan's 9. The pulling bench takes 6.1 to 7.7 CPU minutes a corner against 2, and three quarters of it is its coarse and fine runs with the sspd clocked. Both attempts to shorten the coarse run changed the figure or the lock point by more than they saved.
