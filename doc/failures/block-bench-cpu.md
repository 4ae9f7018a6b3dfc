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

Every figure is the same to the six digits printed. The bench now prints its cpu_min as well.

## divider: fewer counted periods

Each of the three runs (7.25, 8.0 and 8.75 GHz) settled for 2 fdiv periods, counted 6 and ran 1.5 more, 304 tank cycles at 50 steps a cycle. The 8 GHz run, whose current and delay are averaged over the counted periods, now counts 3, and the two others, which give only the count, count 2. The bench simulates 70.4 ns in place of 114.7 ns (560 tank cycles in place of 912). We first read the 8 GHz raw files of 6e9499e over shorter windows. Three periods in place of six move the delay by 0.006, 0.21 and 0.21 ps at tt, slow and fast (0.03 % at most) and the current by 0.01 % at most, while the step is 2.5 ps, and every counted period held 32 tank cycles at every corner.

| Figure (tt, schematic) | before | after |
|---|---|---|
| divides_ok | 1 | 1 |
| current_ma | 2.31142 | 2.3114 |
| delay_ps | 699.907 | 699.913 |
| CPU minutes (sum of the runs) | 11.1 | 6.76 |

## pulling: one slicer settle for both runs

PULLING_PLACEHOLDER

SLOW_FAST_PLACEHOLDER
