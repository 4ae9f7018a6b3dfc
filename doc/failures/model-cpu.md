# Model and noise benches: CPU time

The CI bench table in the architecture plans 8 CPU minutes a corner for each of the model and noise benches. In the whole sign-off run of commit bef9899 (CI on 8 cores) the model bench took 11.4, 13.9 and 11.3 CPU minutes at tt, slow and fast, and the noise bench 11.3, 13.5 and 11.5. The filter-swap fault reruns the model bench at all three corners after the rows, with 2 cores, so the model bench at slow sets much of the fault phase.

At tt the model bench spent its 683 s on the dead zones (203 s in six runs, 428 simulated ns), the detector over the turn (132 s, 70.3 ns), the detector step (91 s, 50.3 ns), the amplitude detector's threshold (65 s, three runs of 14 ns), the tuning grid and the local Kvco (68 s, 9.9 ns) and band search and trim (115 s). The noise bench spent its 675 s on the kicked ISF transient (286 s, 13.9 ns at 200 steps a cycle), the two detector decks (164 s, 104.6 ns), band search and trim (131 s), the pushing gain (36 s), the two Kvco runs (28 s) and the .noise runs (25 s).

Every change below keeps each figure measured in the bench's own run. The figures before come from the run of bef9899, and those after from `signoff sim signoff/sspll.toml BENCH --corner CORNER --out build/BENCH_CORNER` on this branch, whose circuits are those of bef9899. CPU seconds move by up to half with the machine's load, so each change also gives its count.

## Dead zones by bisection

The search used to run the whole grid for each width (13 narrow errors of each sign from 40 to 400 ps, 17 wide ones from 250 to 890 ps), then two rounds that cut the bracket into fifths, six runs of two zero-error warm-up cycles and up to 36 probes each. Whenever a larger error never fires less, those rounds end on a fixed lattice, the grid with each step cut into fifths twice (1.2 ps narrow, 1.6 ps wide). The search now bisects that lattice for each width and sign side by side, so one run holds one probe of each of the four searches, with dz_wide driven from a source through 100 Ω that switches 2.5 ns after the last narrow probe. A check over 3000 random thresholds for each width showed the bisection ending on the same point as the old rounds every time (script outside the tree, and a test in the suite).

The warm-up went from two cycles to one. In the kept runs at every corner, up and dn pulse once at the start for 70 to 140 ps and then stay low through both warm-up cycles. At tt the search was run again with one warm-up cycle on the same header and netlist (bench/blocks.py's dead_zones alone, script outside the tree), and all 34 probes of its nine runs fired or stayed silent as with two.

| Dead zones | runs | simulated ns | CPU s at tt |
|---|---|---|---|
| grid and two rounds of fifths (bef9899) | 6 | 428 | 203 |
| bisection, both widths a run, two warm-up cycles | 9 | 226 | 86 |
| bisection, one warm-up cycle | 9 | 190 | 75 (75 at slow and fast) |

The zones moved by at most 3.2 ps at every corner. Near its edge a zone is not sharp from run to run. In the run of bef9899 at tt the wide zone's last round fired at 501.2 ps, stayed silent at 502.8 ps and fired at 504.4 ps, and the narrow zone's late edge fired at 175.6 ps where the bisection found 174.4 ps firing. The old rounds read the first firing probe, so they kept 501.2 ps. Each move lies inside the 5 ps to which the zones are searched.

| Zone (ps, schematic) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| narrow, late | 166.0 | 166.0 | 234.4 | 235.6 | 115.6 | 115.6 |
| narrow, early | 175.6 | 174.4 | 246.4 | 246.4 | 121.6 | 124.0 |
| wide, late | 501.2 | 504.4 | 646.8 | 646.8 | 392.4 | 389.2 |
| wide, early | 510.8 | 512.4 | 654.8 | 654.8 | 397.2 | 397.2 |

## Tuning grid where it is used

The Kvco grid ran eight points from 0.425 to 0.775 V and one at another tail code. Of the eight, only the two that bracket the lock and the pairs whose middle lies inside the spread's window (half a band step either side of 0.6 V) reach a figure. The six inner points now run first, and 0.425 and 0.775 V run only when the lock lies outside them or a slope inside the window needs them. In the run of bef9899 the window was 0.490 to 0.710 V at tt, 0.465 to 0.735 V at slow and 0.502 to 0.698 V at fast, so no corner needed an outer point. The grid simulates 6.3 ns in place of 8.1 ns.

The tuning points (grid, local Kvco, and in the noise bench the two Kvco runs and the pushing gain) also take `.options gminfactor=100`. At slow every operating point of these runs steps through gmin. The slow grid deck of bef9899 run by hand with the option took 8% less CPU (92 s against 100 s) and its nine frequencies moved by under 4 Hz. At tt, where no point steps through gmin, nothing changed.

## Impulse sensitivity with a kick every 4 cycles

Each kick's fit skipped the first two crossings after the kick and used three on either side, so the kicks came every 5 tank cycles. It now skips one, and they come every 4, so the transient runs 11.37 ns in place of 13.87 ns. Refitted that way on the kicked transients of bef9899, the ISF's rms moves by +0.02, −0.23 and +0.12% at tt, slow and fast, inside the standard error that the fits' own residuals give it there (0.36, 0.31 and 0.24%).

Run with the kicks 4 cycles apart, the rms reads lower than that refit at tt and slow: 0.7438 against 0.7467 at tt (−0.39%), 0.7653 against 0.7703 at slow (−0.65%) and 0.7408 against 0.7415 at fast (−0.09%), because a kick now meets the tank one cycle sooner after the last one. That is still inside what 20 samples resolve. Joined by straight lines, as the bench does, or by a Fourier series of three harmonics, the same samples of bef9899 give rms values 0.9% apart at every corner (0.7467 and 0.7534 at tt, 0.7703 and 0.7770 at slow, 0.7415 and 0.7482 at fast), and the new runs read lower by the same amount in either way. The oscillator holds 8 to 12% of the jitter's square, so the jitter moved by 0.04, 0.08 and 0.01% at tt, slow and fast, and every other share by under 0.2%.

The pushing gain took a second operating point of the oscillator deck for its nodesets. It now uses the one that the Kvco runs used, which is the same deck at the same codes, so the bench runs one operating point fewer.

## Savings by change

CPU seconds from command.log of each run, before (bef9899) and after (this branch), with the count that each change removes.

| Change | count before | count after | tt CPU s | slow CPU s | fast CPU s |
|---|---|---|---|---|---|
| dead zones (model) | 6 runs, 428 ns | 9 runs, 190 ns | 203 to 75 | 188 to 75 | 176 to 75 |
| tuning grid (model) | 9 points, 8.1 ns | 7 points, 6.3 ns | 52 to 34 | 120 to 77 | 51 to 46 |
| ISF transient (noise) | 13.87 ns | 11.37 ns | 286 to 203 | 295 to 247 | 275 to 213 |
| oscillator operating point for the pushing gain (noise) | 2 runs | 1 run | 3.7 to 0 | 4.5 to 0 | 2.1 to 0 |

## Figures before and after

Model bench, every figure that changed (model, with the schematic blocks measured in the same run). Every other printed figure is the same to the six digits printed at every corner.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| dz_narrow_ps | 166 | 166 | 234.4 | 235.6 | 115.6 | 115.6 |
| dz_wide_ps | 501.2 | 504.4 | 646.8 | 646.8 | 392.4 | 389.2 |
| handover_margin_ps | 244.801 | 247.358 | 381.377 | 381.463 | 257.469 | 254.269 |
| bw_stack_max_mhz | 6.40727 | 6.40727 | 4.46752 | 4.46751 | 8.13571 | 8.13571 |
| simulated ns | 617.5 | 377.7 | 617.4 | 377.6 | 617.4 | 377.6 |
| cpu_min | 11.38 | 7.07 | 13.93 | 9.74 | 11.34 | 9.21 |

An earlier run at tt on this branch with two warm-up cycles in the zone runs (413.7 ns, 8.04 CPU minutes) printed the same figures as the tt column. Every row kept its state: at tt bandwidth_stack_max misses, at slow bandwidth_stack_min misses, at fast bandwidth_max and bandwidth_stack_max miss, as in the run of bef9899.

Noise bench (an estimate from simulated sensitivities and the schematic blocks' device noise).

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ISF rms | 0.7467 | 0.7438 | 0.7703 | 0.7653 | 0.7415 | 0.7408 |
| jitter_fs | 319.186 | 319.071 | 322.739 | 322.489 | 323.426 | 323.399 |
| noise_share_vco_pct | 9.144 | 9.079 | 11.881 | 11.744 | 8.299 | 8.283 |
| bw_mhz, kpd_ua_per_rad, kvco_mhz_per_v | same | same | same | same | same | same |
| simulated ns | 144.1 | 141.6 | 144.0 | 141.5 | 144.0 | 141.5 |
| cpu_min | 11.31 | 9.02 | 13.50 | 11.72 | 11.49 | 10.47 |

## Against the plan

The model bench now simulates 378 ns a corner in place of 617, and took 7.1, 9.7 and 9.2 CPU minutes at tt, slow and fast on this machine's load during these runs. That is still above the plan's 8 at slow and fast, and well above the 6 that would leave the fault phase room. What remains at tt, from the branch's last run (424 s): band search and trim 98 s, the detector decks 156 s, the threshold 48 s, the zones 75 s and the tuning grid and local Kvco 44 s. The decks that did not change took 21 to 46% more CPU time in the run of bef9899, so at that run's load the bench would take 9 to 10 minutes at tt. Band search and trim are the oscillator deck's shared steps (bench/oscillator.py), which this change leaves alone.

The noise bench simulates 141.5 ns a corner in place of 144.0 and took 9.0, 11.7 and 10.5 CPU minutes at tt, slow and fast, still above the plan's 8 and the 7 aimed at. It spends most of its time in the ISF transient (203 s at tt) and the detector decks (154 s).

Levers looked at and not taken:

- The detector step's two settling periods are read by no figure. In the kept step run at tt, though, the mean current before the step still moves by 20.4, 5.4, 1.1, 0.19 and 0.16 nA from period to period. Without them the level before the step would be read over the run's third to fifth periods instead of its fifth to seventh, 2.7 nA higher, which is 0.5% of the step's change and moves D and the step's Kpd by as much.
- Starting the step from the state at the end of the turn's run (by .ic) would drop the step's first 2 ns and its settling periods. The slow part of that settling lies outside the Gm's window (in the first 0.5 ns after the sampling edge and the last 1.5 ns of the period), and no kept run shows how far it has settled for the step's phase after the turn's other phases, so the step's figures would move by an amount that could not be shown beforehand.
- A shorter read of the pushing gain. Read over 1.5 to 2.0 ns or 1.0 to 2.0 ns of the kept runs instead of 1.5 to 2.5 ns, the gain moves by up to 1.0, 1.2 and 6.4% at tt, slow and fast.
- Kicks 3 cycles apart (two crossings either side, one skipped). The refit on the kept runs moves the rms by −0.01, −0.30 and +0.20%, but the runs with kicks 4 cycles apart already read 0.4% lower at tt and slow than their refit, so closer kicks interact by an amount that the kept runs cannot show.
- Fewer detector phases, a shorter step or a wider threshold bracket would each change what the figures are, and were not tried.
