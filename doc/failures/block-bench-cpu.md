# Block benches: CPU time of the pulling, divider and amp benches

In the whole sign-off run of commit 6e9499e (CI on 8 cores) the block benches beside the loop filled the rows' 63 minutes on the five cores that the three loop runs left. The pulling bench took 18.6, 19.6 and 21.5 CPU minutes at tt, slow and fast, the divider bench 11.1, 12.0 and 10.0, and the amp bench 3.8 to 4.9 for each of its nine runs (three temperatures at each corner). Every change below keeps each figure measured in the bench's own run. The figures before come from that run, and those after from `signoff sim signoff/sspll.toml BENCH --corner tt` on this branch, whose circuits and bench code for these blocks are those of 6e9499e apart from the change. CPU minutes move by up to half with the machine's load, so each change also gives the simulated nanoseconds.

## amp: bisection on the same grid

The bench searched the source swing at which amp_high first asserts in four rounds of three points (12 runs of 14 ns), each round quartering the bracket of the last. It now bisects the same range of 0.72 to 1.08 V seven times, one point a run, and runs an end of the range only if the bracket reaches it. The probes fall on the same grid of 0.36 V / 128, so the bench runs the very points that bound the old bracket and finds the same bracket in 7 runs (98 simulated ns in place of 168).

| Figure (tt, schematic) | −40 °C before | after | 27 °C before | after | 125 °C before | after |
|---|---|---|---|---|---|---|
| trimmed_swing_error_pct | −0.284231 | −0.284231 | 0.0279202 | 0.0279202 | −0.59615 | −0.59615 |
| trimmed_swing_v | 0.897442 | 0.897442 | 0.900251 | 0.900251 | 0.894635 | 0.894635 |
| trim_resolution_pct | 0.312044 | 0.312044 | 0.312155 | 0.312155 | 0.312155 | 0.312155 |
| vamp_v | 0.451432 | 0.451432 | 0.45007 | 0.45007 | 0.448112 | 0.448112 |
| power_mw | 0.101114 | 0.101114 | 0.121263 | 0.121263 | 0.145372 | 0.145372 |
| CPU minutes | 4.59 | 2.87 | 3.76 | 2.48 | 4.06 | 2.54 |

Every figure is the same to the six digits printed. At slow and fast (`--corner slow`, `--corner fast`) eight of the nine runs again give every figure to six digits. At slow and 125 °C the probe of 0.8915625 V was written as 0.891562 V in place of 0.891563 V, a microvolt below the old point, and trimmed_swing_error_pct moved from −1.22302 to −1.22308 and trim_resolution_pct from 0.312147 to 0.312036, far inside the trim resolution of 0.31 %. The nine runs took 2.5 to 3.0 CPU minutes each, against 3.8 to 4.9. The bench now prints its cpu_min as well.

## divider: fewer counted periods

Each of the three runs (7.25, 8.0 and 8.75 GHz) settled for 2 fdiv periods, counted 6 and ran 1.5 more, 304 tank cycles at 50 steps a cycle. The 8 GHz run, whose current and delay are averaged over the counted periods, now counts 3, and the two others, which give only the count, count 2. The bench simulates 70.4 ns in place of 114.7 ns (560 tank cycles in place of 912). We first read the 8 GHz raw files of 6e9499e over shorter windows. Three periods in place of six move the delay by 0.006, 0.21 and 0.21 ps at tt, slow and fast (0.03 % at most) and the current by 0.01 % at most, while the step is 2.5 ps, and every counted period held 32 tank cycles at every corner.

| Figure (schematic) | tt, before | tt, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| divides_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| current_ma | 2.31142 | 2.3114 | 2.15039 | 2.15023 | 2.33304 | 2.33326 |
| delay_ps | 699.907 | 699.913 | 895.337 | 895.55 | 550.189 | 549.983 |
| CPU minutes (sum of the runs) | 11.1 | 6.76 | 11.4 | 6.90 | 10.1 | 6.58 |

The runs at slow and fast give exactly the figures read from the raw files beforehand. The delay moves by at most 0.21 ps (0.04 %) and the current by 0.01 %.

## pulling: one slicer settle for both runs

At tt the pulling bench spent 150 s on band search and trim, 9 s on its operating point, 63 and 66 s on two settle runs of the slicer alone (300 ns each at a 10 ps step), 285 s on the coarse run (44 ns on the loaded oscillator) and 549 s on the fine run (76 ns). The coarse and fine runs are most of it, and their tank settles from its kick and then holds each sampling phase for two reference periods, of which only the second is read.

The slicer's settle run started at the sine phase of each run's first edge and was read at that phase. It now runs once, at the coarse run's start phase, and the fine run's start state is read from the same settled periods at the moments when the sine passes the fine run's own start phase. The fine run's period differs from the coarse one by the band search's frequency error (0.014 % at tt), which the slicer's duty loop does not see. Read this way, the slicer's nodes came out as in the separate run to the four digits logged (n1 0.9227, avg 0.5627, half 0.5993 and ctl 0.6371 V at tt).

| Figure (schematic) | tt, before | tt, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| pulling_mhz_per_rad | 0.0445841 | 0.044959 | 0.0446356 | 0.0465716 | 0.137295 | 0.136926 |
| lock_deg | −1.8776 | −1.8739 | −131.282 | −131.252 | 98.142 | 98.1374 |
| tank_ghz | 7.9772 | 7.9772 | 7.99327 | 7.99327 | 8.00457 | 8.00457 |
| band, tail_code | 13, 17 | 13, 17 | 5, 21 | 5, 21 | 22, 14 | 22, 14 |
| cpu_min | 18.58 | 15.42 | 19.59 | 17.30 | 21.49 | 20.37 |

The fine reads moved by at most 0.06, 0.28 and 0.08 deg in phase at tt, slow and fast, by 1 kHz in frequency (the resolution of the logged reads) and by 4, 13 and 5 nA in vtune current. The slope moved by 0.4, 1.9 and 0.4 kHz/rad. The parabola leaves residuals of 118, 60 and 200 kHz rms on the eight fine reads of the 6e9499e run, because the reads on the way up and down differ, and the slope's standard error from that fit is 108, 83 and 237 kHz/rad. The changes are about 2 % of that, and the pulling_slope row (0.5 MHz/rad) stays met at every corner. The saving by count is one slicer run of 300 ns. The coarse and fine runs themselves did not change and took 265 and 464 s at tt, against 285 and 549 s in the 6e9499e run, so most of the drop in cpu_min is the machine's load. The bench stays near 15 to 19 CPU minutes a corner, far from the plan's 8. Shorter coarse or fine runs, or fewer fine points, would change which periods are read and the up-and-down order that cancels the remainder of each phase step (see "Pulling bench: the lock point fell outside the fine points at tt"), and none was tried here.

## Second pass on the circuits of bef9899

In the whole sign-off run of commit bef9899 (CI on 8 cores) the block benches beside the loop again filled the rows' time (52 minutes) on the five cores left by the loop runs. The sspd bench took 7.7, 8.6 and 6.3 CPU minutes at tt, slow and fast, the divider bench about 6.3 at each corner, the pfd bench about 3.7 and the amp bench 2.3 to 2.8 for each of its nine runs. The changes below keep every figure measured in the bench's own run. The figures before are those of the kept bef9899 run, and those after come from `signoff sim signoff/sspll.toml BENCH --corner CORNER` on this branch (the amp bench with `--at temp=T`, one temperature at a time), all on the schematic. The pfd bench's dead-zone runs, which did not change, took 77 s at tt here against 115 s in the CI run, so part of each drop in CPU seconds is the lighter load on this machine, and the counts are the measure of each saving.

### amp: probes placed by the preamplifier's zero

The bisection of the last pass ran seven probes of 14 ns at every temperature. Each probe now also saves the preamplifier's two outputs (pre_det and pre_rep), whose difference, averaged over the 0.5 ns before the first clock edge, is nearly linear in the swing near the trip. The first two probes still halve the range (0.9 V, then 0.81 or 0.99 V). From the third on, a line through the two probes nearest the bracket places the next probe on the grid point just below its zero, or on the nearest grid point inside the bracket, and after four such probes the search goes back to halving. Every probe stays on the grid of 0.36 V / 128, with the source swing computed by the same halvings as before, so the decks print the same swings. Only the latch's decisions enter the bracket, and it closes on two neighbouring grid points, which are the points that bound the bisection's bracket. The figures therefore come from the very same runs.

| Corner, temperature | probes before | after | CPU s before | after |
|---|---|---|---|---|
| tt, −40 °C | 7 | 3 | 165.1 | 50.9 |
| tt, 27 °C | 7 | 3 | 142.3 | 53.0 |
| tt, 125 °C | 7 | 5 | 137.5 | 90.4 |
| slow, −40 °C | 7 | 4 | 151.3 | 77.1 |
| slow, 27 °C | 7 | 3 | 142.1 | 56.0 |
| slow, 125 °C | 7 | 4 | 141.5 | 78.9 |
| fast, −40 °C | 7 | 4 | 160.9 | 75.3 |
| fast, 27 °C | 7 | 4 | 160.7 | 74.7 |
| fast, 125 °C | 7 | 3 | 159.3 | 52.7 |

At all nine corners and temperatures, trimmed_swing_error_pct, trimmed_swing_v, trim_resolution_pct, vamp_v and power_mw are the same as before to all six digits printed (at tt, for example, −0.284231, 0.0279202 and −0.59615 % at −40, 27 and 125 °C). The nine runs take 33 probes in place of 63, so 462 simulated ns in place of 882, with 3 to 5 probes (42 to 70 ns) in each. Where five probes were needed (tt, 125 °C), the latch trips about 0.3 mV of preamplifier difference away from its zero, so the first guided probe lands one grid point low. The detector itself was not shortened. In these runs the preamplifier difference still moves by 0.2 to 0.3 mV between 10 and 12 ns, as much as the margins of the probes next to the trip, so the first clock edge stays at 12 ns.

### pfd: a shorter pump run

Each of the seven pump runs (one for each held vtune) drove an up pulse at 5 ns and a dn pulse at 15 ns, each 2 ns long, and ran to 25 ns. The run starts from its operating point, and in the kept runs the current into vtune before the first pulse stays below 0.4 nA at every corner, so the idle 4.5 ns before the up pulse show nothing that a figure uses. After each pulse the current is back at its idle level within 1 ns. Between 1 ns after the up pulse and the window's end the kept runs carry less than 0.001 fC, and after the dn pulse less than 0.003 fC, against pulse charges of 108 to 190 fC. The up pulse now starts at 1 ns and the dn pulse at 6 ns, and the run stops at 10 ns, so the charge windows hold 1.5 ns of the up pulse's tail and 2 ns of the dn pulse's. The dead-zone runs are unchanged, and so are their figures.

| Figure (schematic) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| pump_mismatch_pct | 17.0162 | 17.0219 | 27.3455 | 27.3471 | 21.5414 | 21.5404 |
| pump_charge_mismatch_pct | 29.067 | 29.0698 | 40.5908 | 40.5889 | 31.0797 | 31.0789 |
| pump_up_ua | 77.9231 | 77.9231 | 85.8032 | 85.8032 | 74.0133 | 74.0133 |
| pump_dn_ua | 82.1242 | 82.1254 | 92.8787 | 92.879 | 74.9387 | 74.9406 |
| dz_narrow_ps | 168.75 | 168.75 | 236.25 | 236.25 | 116.25 | 116.25 |
| dz_wide_ps | 502.5 | 502.5 | 645 | 645 | 391.875 | 391.875 |
| dz_gap_ps | 333.75 | 333.75 | 406.875 | 406.875 | 275.625 | 275.625 |
| zero_error_pulses | 0 | 0 | 0 | 0 | 0 | 0 |
| min_pulse_ps | 294.64 | 294.64 | 306.668 | 306.668 | 235.264 | 235.264 |
| pump runs, CPU s | 108.4 | 35.8 | 96.3 | 40.0 | 107.2 | 40.6 |

The dn current moves by 1.2, 0.3 and 1.9 nA at tt, slow and fast (at most 25 ppm), because the dn pulse now follows the up pulse by 3 ns in place of 8 ns, and pump_mismatch_pct by at most 0.006 of a percentage point. The pump_mismatch row stays missed at every corner (17.0, 27.3 and 21.5 % against 10), as listed. The pump runs simulate 70 ns in place of 175 ns at each corner, and the whole bench 372 ns in place of 477 ns.

### divider: half a spare period

The three runs ran 1.5 fdiv periods after the counted ones. In the kept runs the first fdiv edge after the settle comes 0.14 to 0.27 of a period late at every corner and frequency, so half a period holds the last counted edge with 0.23 of a period to spare. The ends of the range (7.25 and 8.75 GHz) gave a third count that `divides` never judged, and at 8 GHz the fifth fdiv edge entered the mean delay. Read over the shorter window, the kept 8 GHz runs give delays that differ by 0.0035, 0.14 and 0.14 ps at tt, slow and fast, against the step of 2.5 ps, and the current, read over the three counted periods, does not change. The shorter runs gave exactly these figures. The runs now last 4.5, 5.5 and 4.5 fdiv periods (19.9, 22.0 and 16.5 ns in place of 24.3, 26.0 and 20.1 ns, so 58.3 ns in place of 70.4 ns).

| Figure (schematic) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| divides_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| current_ma | 2.3114 | 2.3114 | 2.15023 | 2.15023 | 2.33326 | 2.33326 |
| delay_ps | 699.913 | 699.916 | 895.55 | 895.691 | 549.983 | 549.846 |
| CPU s, chain runs | 351.7 | 254.2 | 357.0 | 285.6 | 366.9 | 291.9 |

### sspd: no change

The sspd bench spends about 242 simulated ns at tt: 20 ns on the coarse run, 38 ns on each of the four fine runs (0.3, 0.6 and 0.9 V and the 0.9 V run moved onto its lock point) and 70 ns on the detector step, which stays as it is. Each fine point is held for two periods and read in the second. In the kept runs the first period after a 16 degree step differs from the second by 0.1 to 0.4 mV of held voltage, 2 to 9 nA of static current and up to 6 nA of mean current, which is the detector's memory. The first period after the operating point is off by 20 nA (tt) to 52 nA (slow) of mean current, so even a run that read each point once would keep two lead periods. Such a run (six periods in place of nine) was worked out from the kept raw files, with the first period after each step read and the first point given the mean remainder of the others. It would save about 12 ns a fine run, and it moves D by 0.0002, 0.0011 and 0.0002 at tt, slow and fast, the lock point by 0.03 to 0.16 degrees and kpd_ratio_high at slow from 1.0473 to 1.0528. Because the read would then carry part of each step, which the bench keeps out by design, this is a change of what the bench measures, so it was not made. The coarse run only places the fine points, and a change to it moves every fine point, which the kept files cannot show. The coarse run's last 1.1 ns after its last read is the only stretch of the bench that no figure uses, under 1 % of its simulated time, and it was left as it is. The first runs at 0.3, 0.6 and 0.9 V share their phases and could be one deck with vtune stepped by alter, but that saves only each deck's parsing and operating point (about 1 s each), not simulated time.

### slicer, catcher and bias

The slicer's duty still moves by 0.03 to 0.04 % in the last 10 ns of its 160 ns run, and a run of 140 ns would move settle_ns by 8, 12 and 16 ns at tt, slow and fast (kept runs, read over shorter windows), so the run stays as it is. The catcher and bias benches were not changed.

### Summary

| Bench, per corner | simulated ns before | after | CPU minutes at tt before | after |
|---|---|---|---|---|
| amp, each temperature | 98 | 42 to 70 | 2.29 to 2.75 | 0.85 to 1.51 |
| pfd | 477 | 372 | 3.80 | 1.88 |
| divider (chain runs) | 70.4 | 58.3 | 6.13 | 4.43 |
| sspd | 242 at tt | unchanged | 7.7 | not rerun |

The sspd bench stays the largest of these, and most of it is the detector step (70 ns, 132 s at tt) and the read in the second period of each fine point.
