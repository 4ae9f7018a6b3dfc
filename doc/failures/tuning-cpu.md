# Tuning bench: CPU time of the sweep

In the whole sign-off run of commit 6e9499e (CI on 8 cores) the tuning bench took 13.8, 26.0 and 16.9 CPU minutes at tt, slow and fast, against the plan's 3. The band-bit fault reruns it at every corner, so its slow corner also sets the length of the fault phase. Of the 13.8 minutes at tt, the sweep of 32 bands at three tune voltages took 633 s, the five band search runs 38 s, the five trim runs 90 s, the two local points 32 s and the stress point 29 s. At slow the sweep took 1274 s. The bench simulated 112.4 ns of transient at each corner, 86.4 ns of it in the sweep (96 points of 0.9 ns).

## Where a sweep point spends its time

We cut the slow sweep deck of that run (sweep.sp in its tuning/slow folder) to its first band, added `rusage all` after each analysis and ran it with `ngspice -b` beside the kit's .spiceinit, with PDK=ihp-sg13g2. The variants below are the same deck with one line changed. One point of 0.9 ns takes 1934 Newton iterations, 1287 of them in the transient and 647 in the operating point. Every operating point of this deck at slow falls into dynamic gmin stepping, at every tune voltage and at 0.6 V as well, while the logs of the tt and fast sweeps of the same run hold no gmin stepping at all. The slow operating point falls into gmin stepping even from nodesets of its own converged solution (710 iterations). It does the same without the tank's start kick, and with the amplitude detector, the output buffer, the dividers or the sspd taken out of the deck one at a time, so the cause lies in the bias core or in the vco itself. A spice change would be needed to mend it, and none has been made here. A larger or smaller first Newton limit, `pivrel=0.01` and gmin factors of 30 to 3000 gave the same or more iterations.

## Changes

1. Every sweep point is now read over its first three rising tank crossings after the settle of 0.3 ns, and its run stops 3.3 cycles of the band model's frequency after the settle, on the 2.5 ps step grid. Before, every point ran for 0.9 ns and was read over all its crossings between 0.3 and 0.9 ns (four to six). In the 6e9499e sweep the third crossing came at most 3.02 such cycles after the settle, at any corner. A point that lacks its third crossing before its stop (the band-bit fault can make a band slower than the model) is run once more, with the others that lack it, for the whole 0.9 ns. The sweep now simulates 69.1 ns in place of 86.4 ns at tt. The swing of a point is unchanged, because its peak falls early in the window.
2. Where the first band search run falls into gmin stepping from the nodesets, the later runs of the bench (trim, sweep, local and stress) skip the first Newton attempt with `.options noopiter`. On the slow deck above this takes the operating point from 648 to 547 iterations, and reaches the same solution. At tt and fast the band search converges without gmin stepping, and nothing changes.

We judged the first change against the spread of the tank's own periods inside the old window, which is the resolution of a frequency read from four or five cycles of a tank still settling from its kick. Those periods spread by up to 1.6, 1.4 and 4.2 MHz at tt, slow and fast. Read again from the raw files of the 6e9499e sweep, the shorter read moved single points by at most 0.60, 0.34 and 1.33 MHz, inside half that spread at each corner, and no row moved between met and missed.

| Figure (schematic) | tt, 6e9499e | tt, now | slow, 6e9499e | slow, now | fast, 6e9499e | fast, now |
|---|---|---|---|---|---|---|
| fmin_ghz | 7.21045 | 7.21052 | 6.85771 | 6.85794 | 7.61138 | 7.61149 |
| fmax_ghz | 8.71705 | 8.71659 | 8.32451 | 8.32425 | 9.15313 | 9.1518 |
| overlap_min_pct | 106.852 | 106.274 | 78.9451 | 78.7436 | 134.314 | 134.381 |
| reach_margin_mhz | 9.85771 | 9.90965 | 6.27353 | 6.35253 | 14.2342 | 14.4919 |
| kvco_mhz_per_v | 157.458 | 157.642 | 189.625 | 189.074 | 171.859 | 171.361 |
| kvco_local_mhz_per_v | 212.118 | 212.163 | 194.589 | 194.662 | 201.592 | 201.418 |
| lock_vtune_v | 0.717444 | 0.718038 | 0.669949 | 0.67035 | 0.550168 | 0.54951 |
| band_step_max_mhz | 58.0834 | 58.0857 | 57.684 | 57.6439 | 58.0713 | 57.8327 |
| vce_max_v | 1.43287 | 1.43287 | 1.43441 | 1.43441 | 1.55895 | 1.55895 |
| tail_code, swing_vpk | 17, 0.934825 | 17, 0.934825 | 21, 0.933247 | 21, 0.933247 | 14, 0.942937 | 14, 0.942937 |
| sweep, simulated ns | 86.4 | 69.1 | 86.4 | 71.1 | 86.4 | 67.1 |
| sweep, s of CPU | 633.1 | 500.9 | 1274.3 | 941.8 | 775.1 | 659.6 |
| cpu_min | 13.76 | 11.67 | 26.04 | 19.78 | 16.86 | 15.13 |

The new columns come from `signoff sim signoff/sspll.toml tuning --corner CORNER` on the branch, whose circuits and bench code for these blocks are those of 6e9499e apart from the two changes. At slow and fast every sweep figure is the one that the shorter read gives on the raw files of 6e9499e, to the six digits printed, so skipping the first Newton attempt at slow changed nothing. The lock point moves by up to 0.7 mV because it is fitted to the band's three points, and the local slope is read at the new lock point. The bench's rows keep their state at every corner: band_overlap and vce_max are met, and band_reach is met at fast and missed at tt and slow, as before. The sweep simulates 20, 18 and 22 % fewer nanoseconds at tt, slow and fast, and its CPU time fell by 21, 26 and 15 %. That is still far from the plan's 3 minutes. The sweep's 96 points each settle for 0.3 ns from their own kick, and that settle is now over 40 % of a point.

## Levers tried and not taken

- Stepping the bands by `alter` in one deck with no reset. The band bits could be driven from sources through kit inverters, but the tank's start kick is an `.ic` that depends on the band's estimated swing and frequency, and ngspice reads an `.ic` again only on a reset. One kick for every band would change the start of every point.
- Forcing every named node by `.ic` from the nodeset operating point, so that only device-internal nodes are solved. The slow operating point then took 228 iterations in place of 647, but the first point moved by 4.4 MHz and its swing from 0.985 to 1.090 V, because the nodeset point is at tail code 0 and the sweep at the trimmed code. It would need an operating point of its own at every code and tune voltage.
- Nodesets at each tune voltage. At tt and fast no sweep point falls into gmin stepping any longer, and at slow nodesets do not help (see above).

## Earlier work on the sweep (commit c85bc99)

The tuning bench took 9.4, 16.5 and 9.6 CPU minutes at tt, slow and fast (cpu_min in the whole sign-off run of commit c85bc99) against the plan's 3. The sweep of 32 bands at three tune voltages is 454, 818 and 454 s of it. Band search, tail trim, the local Kvco and the stress point add about 1.5 to 2 minutes.

We split the sweep's time with ngspice's `rusage all` on the first band of the tt sweep deck from that run (three points, one reset). The numbers below are from that deck only.

| Step | Newton iterations | CPU |
|---|---|---|
| deck load or reset (subcircuit expansion and parsing) | | 1.3 s |
| operating point at 0.3 V or 0.9 V (dynamic gmin stepping) | 680 to 810 | 2.1 to 2.3 s |
| operating point at 0.6 V | 14 | 0.3 s |
| transient of 0.9 ns at the 2.5 ps step (382 points) | 1390 to 1440 | 3.2 to 3.7 s |

So the transients are about 60 % of the sweep, the operating points with gmin stepping about 30 % and the resets about 10 %. The resets are not most of it, as first assumed.

The operating point steps into gmin stepping whenever the tune voltage differs from the one of the `.nodeset` lines (0.6 V). Only the sspd nodes that follow vtune through its disabled output stage move (xsspd.out, quiet, follow_tail, casc_n). We tried the following on that deck, and none of them cut the time:

1. A larger DC iteration limit (itl1=400) or a smaller one (itl1=15). Newton still fails and gmin stepping takes the same 680 iterations.
2. gminsteps=0, so that source stepping takes over. Source stepping fails at 0.3 V and the transient does not run.
3. No `.nodeset` on the vtune-following nodes. The first point after a reset then converges in 50 iterations, but every later point starts from the end of the previous transient and falls back to gmin stepping.
4. A reset before every point with those nodesets left out. Gmin stepping came back at 0.6 V and 0.9 V (805 iterations for the operating point at 0.9 V), and every point now pays for a reset as well.

A nodeset taken at the point's own tune voltage converges in 7 iterations, but nodesets are fixed when the deck is read, so each tune voltage would need its own reset and the saving is eaten by the extra resets.

What did help is a coarser dynamic gmin stepping. With `.options gminfactor=100` (the default is 10) the same three points take 5118 Newton iterations in place of 5768, because the two stepped operating points need 319 and 517 iterations in place of 681 and 805. The tank waveforms of the three points differ from those of the default by at most 7 uV. Factors of 30, 50, 300 and 1000 gave 6461, 5600, 6207 and 5568 iterations. The bench now uses 100 for all of its points.

That is about 11 % of the sweep's iterations, which is far from the plan's 3 minutes. The remaining lever is the transient itself. Its fixed step is shared with the loop bench, and 32 bands at three tune voltages are what band_overlap and band_reach are defined on. We read the c85bc99 sweep's raw files again with shorter runs in mind (a shorter transient at the same fixed step gives the same samples up to its end). A settle of 0.2 ns in place of 0.3 ns moves single points by up to 1.6 MHz and the overlap by up to 0.9 %, and a window of 0.45 ns in place of 0.6 ns leaves only 3.1 cycles at 6.83 GHz (the low edge at slow), which is close to the three rising crossings that a point needs. Either would save about a tenth of the transient time while changing the measured figures, so neither has been made.

### Figures with the coarser gmin stepping

We ran the bench with `signoff sim signoff/sspll.toml tuning` at each corner on the schematic (commit e2b4fa0) and compared its figures with those of the whole run of c85bc99. Every figure printed is the same to the six digits printed, except kvco_local_mhz_per_v at slow (162.474 before, 162.473 after).

| Corner | cpu_min, c85bc99 | cpu_min, e2b4fa0 | nodeset op, c85bc99 | nodeset op, e2b4fa0 |
|---|---|---|---|---|
| tt | 9.39 | 10.05 | 2.0 s | 3.0 s |
| slow | 16.48 | 18.87 | 1.8 s | 3.0 s |
| fast | 9.64 | 12.61 | 1.3 s | 2.4 s |

The cpu_min figures went up, not down, because the machine was busier during the later runs. The nodeset operating point, which the change does not touch, took 1.5 to 1.9 times as long, and so did band search and tail trim. For a fair comparison we ran the first four bands (twelve points) of the tt sweep deck with and without the option, one after the other on the same core. They took 20269 and 22869 Newton iterations and 43.0 and 50.7 s of CPU, and the tank frequencies of the twelve points differed by at most 78 Hz.

## Later work

The deck parses, the length of the trim points and the levers tried since on band search, the sweep's operating points at slow and the pulling bench are in "Oscillator runs: CPU time of band search, tail trim and the tuning bench".
