# Noise bench: CPU time with the sampling Kvco

The architecture's CI budget gives the noise bench 12 CPU minutes for all three corners, 4 a corner. Before this change it simulated 139.1 ns a corner, and it took 4.99 CPU minutes at tt (commit 014c39f, build/sim/noise_tt_base) and 9.7, 11.7 and 10.1 under load in the run of 945abbf. The loop gain now takes Kvco with the sspd enabled and sampling, as the model bench does. That run holds two points of one whole reference period each after one period of settling, 17.1 ns in place of the 1.8 ns of the plain Kvco, so the bench had to give time back elsewhere to stay level.

Every count below is from the decks of the runs (the tran stop times of each deck, summed), and every CPU figure from the bench's own per-deck log in command.log. CPU seconds move by up to half with the machine's load, so each step also gives its count.

## Attempt 1: what the loop gain no longer needs

A and Gm now come from the detector's step about the lock point, so the detector's turn only places the step and gives the window's opening. It runs six phases instead of twelve, 30.3 ns instead of 54.3. The window's opening moves with the turn, because the four phases with the largest current now lie further from the peak (383 ps in the noise bench's own runs against 358 ps in the model bench's at tt). Replays of kept runs with scripts outside the tree put the effect on the step and the jitter well under a degree and a tenth of a percent, and their figures are not kept here. The curve of the turn only keeps its shape in the loop gain, because its slope at the zero is scaled to the step's Gm.

The plain Kvco about the lock vtune (two points, 1.8 ns) served only the loop gain and is no longer run. The hold-phase deck took its starting point from an operating point of the same loaded oscillator that the tank deck had just solved, and now reuses that one, which saves an ngspice run.

| Change | count before | count after | CPU s at tt, before (014c39f) | CPU s at tt, after (92cd0d3) |
|---|---|---|---|---|
| detector turn | 12 phases, 54.3 ns | 6 phases, 30.3 ns | 43.7 | 24.4 |
| Kvco at the lock vtune | plain, 1.8 ns | with the sspd sampling, 17.1 ns | 5.6 | 45.8 |
| operating point for the hold deck | 1 run | reused, 0 runs | 1.6 | 0 |
| whole bench | 27 ngspice runs, 139.1 ns | 26 runs, 130.4 ns | 299.6 | 286.2 |

The bench simulates 130.4 ns a corner in place of 139.1 and took 4.77, 5.40 and 4.75 CPU minutes at tt, slow and fast on commit 92cd0d3, 14.9 for the three corners (runs build/sim/noise_tt_held, noise_slow_held and noise_fast_held). The same bench with more figures printed, on commit 662f9e2, took 4.92, 6.50 and 5.04, 16.5 for the three (build/sim/noise_CORNER_final). That is still above the 4 a corner that the budget gives it. The best figure so far is 14.9 CPU minutes for the three corners, at 130.3 ns a corner.

## What is left

At tt the kicked ISF transient is 104 s of the 286, the detector step 35 s, the sampling Kvco 46 s, and band search and trim 44 s. Band search and trim are the oscillator deck's shared steps, which this change leaves alone. The step's length and settling periods and the sampling Kvco's periods are the model bench's own, so that the two benches' Kpd and Kvco agree. The ISF's 20 kicks 4 cycles apart at 200 steps a cycle are kept, because closer kicks interact by an amount that the kept runs cannot show (failure note "Model and noise benches: CPU time"). The pushing gain now weighs more, because the tail's share of the jitter rose from 6.7 to 18.3% once the sampled noise was mended (failure note "Noise bench: sampled noise taken with the followers off"), so its read was not shortened either.
