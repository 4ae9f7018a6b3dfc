# Tuning bench: CPU time of the sweep

The tuning bench takes 9.4, 16.5 and 9.6 CPU minutes at tt, slow and fast (cpu_min in the whole sign-off run of commit c85bc99) against the plan's 3. The sweep of 32 bands at three tune voltages is 454, 818 and 454 s of it. Band search, tail trim, the local Kvco and the stress point add about 1.5 to 2 minutes.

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

## Figures with the coarser gmin stepping

We ran the bench with `signoff sim signoff/sspll.toml tuning` at each corner on the schematic (commit e2b4fa0) and compared its figures with those of the whole run of c85bc99. Every figure printed is the same to the six digits printed, except kvco_local_mhz_per_v at slow (162.474 before, 162.473 after).

| Corner | cpu_min, c85bc99 | cpu_min, e2b4fa0 | nodeset op, c85bc99 | nodeset op, e2b4fa0 |
|---|---|---|---|---|
| tt | 9.39 | 10.05 | 2.0 s | 3.0 s |
| slow | 16.48 | 18.87 | 1.8 s | 3.0 s |
| fast | 9.64 | 12.61 | 1.3 s | 2.4 s |

The cpu_min figures went up, not down, because the machine was busier during the later runs. The nodeset operating point, which the change does not touch, took 1.5 to 1.9 times as long, and so did band search and tail trim. For a fair comparison we ran the first four bands (twelve points) of the tt sweep deck with and without the option, one after the other on the same core. They took 20269 and 22869 Newton iterations and 43.0 and 50.7 s of CPU, and the tank frequencies of the twelve points differed by at most 78 Hz.
