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
