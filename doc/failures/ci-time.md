# Sign-off: the whole run's time on eight cores

CI runs `.ci/run` on a fresh clone, and the specification aims it at 30 minutes. The plan allows 60 minutes on eight cores and well under 240 CPU minutes, so that a machine with two cores still finishes inside CI's 120 minutes. signoff runs the rows of every bench first, each bench at each corner on its own core with the longest benches started first, and only when every row has finished does it run the planted faults, each with two cores. A fault reruns the bench of the row that it must fail at every corner.

## Where the time goes

In the run of commit 945abbf (below) the rows took 49 minutes and ended with the loop bench at fast. The other benches had finished six minutes earlier. The loop bench's restarted leg holds 4 settling periods, the 10° reference step and 40 more periods, 177 simulated ns on about 600 PSP transistors at a 3 ps step. Its cost is the evaluation of those devices at every time point, which the simulator's matrix options do not change. Under the load of eight runs it takes 29 to 36 CPU minutes, and the whole bench 40 to 48. The faults then took 19 minutes, set by the band-bit fault, which reruns the tuning bench at tt, slow and fast on two cores (9.6, 16.7 and 11.8 CPU minutes a corner, so slow and one more corner in series).

So the run cannot fall below about 48 + 17 minutes plus the tools' set-up while the loop bench keeps its transistor leg in one run and the faults wait for every row. Halving either needs a change of kind rather than of length. The tuning bench at slow spends 40 % of every sweep point in gmin stepping, which only a circuit change in the bias core or the vco can mend (failure note "Tuning bench: CPU time of the sweep"). For the loop, the specification allows two runs in place of the whole transistor loop where it takes over 30 minutes a corner: a settling run with behavioural oscillator and dividers fitted to their benches at that corner, and ten reference cycles on transistors started in lock. That form would replace the loop bench's rows as the architecture's Verification section defines them today, and it was not built.

## Attempts

| Attempt | Change | Run | Wall time (rows, faults) | CPU minutes |
|---|---|---|---|---|
| 1 | benches longest first, faults last, a shorter impulse-sensitivity run and amp search (merged as c42fd6c) | .ci/run of 6e9499e | 96 (63, 33) | not counted |
| 2 | tuning sweep read to its third crossing and noopiter at slow, one slicer settle in the pulling bench, shorter divider counts, amp bisection (failure notes "Tuning bench: CPU time of the sweep" and "Block benches: CPU time of the pulling, divider and amp benches") | .ci/run of bef9899 | 79 (52, 26) | 475 |
| 3 | dead zones by bisection and a shorter tuning grid in the model bench, kicks four cycles apart in the noise bench, one deck parse and shorter trim points in every oscillator run, shorter amp, pfd and divider runs, a shorter detector deck and first leg in the loop bench (failure notes "Model and noise benches: CPU time", "Oscillator runs: CPU time of band search, tail trim and the tuning bench", "Block benches: CPU time of the pulling, divider and amp benches" and "Loop bench: CPU time beside the restarted leg") | .ci/run of 945abbf | 69 (49, 19) | 393 |
| 4 | the tuning sweep cut to the ends of the tune window and 0.6 V on the bands that band search may accept, the band-bit fault on the short bank bench, a noise bench that takes a six-phase turn, while the loop, model and noise benches gained the Kvco with the sspd sampling (failure notes "Tuning bench cut to its rows, and the band-bit fault on a bank bench", "Noise bench: CPU time with the sampling Kvco" and "Pulling bench: one period for each coarse phase moved the lock point") | .ci/run of c42839d | 35 (25, 9.5) | 192.8 |

CPU minutes are the sums of the "s of CPU" lines that every bench logs for each deck, over the rows and the faults. In the run of 945abbf the model bench stopped at every corner after about four CPU minutes in its amp_detect threshold search (an unpacking slip between the amp and model benches, mended in commit 291caba), and the filter-swap fault stopped with it. On 291caba the model bench takes 7.8, 9.6 and 8.0 CPU minutes at tt, slow and fast (`signoff sim signoff/sspll.toml model --corner CORNER`), so a whole run of 291caba should take about 40 CPU minutes more than 945abbf. Its rows would still end with the loop bench, and its faults with the band-bit fault, because two corners of the model bench in series (about 17 minutes) are shorter than the tuning bench's. That estimate has not been checked by a whole run.

Every change of attempt 3 keeps each printed figure within its resolution, as the notes named above show figure by figure. The row stays open with 69 minutes and about 393 CPU minutes as its best figures.

In the run of c42839d (attempt 4) the loop bench took 21.6, 22.6 and 25.0 CPU minutes at tt, slow and fast, and no other load shared the machine. The faults' phase fell from 19 to 9.5 minutes, because the band-bit fault now reruns the bank bench (2.6 CPU minutes for three corners) in place of the tuning bench, and the filter-swap fault's rerun of the model bench (14.8) sets it. The rows now end with the loop bench at fast. Against the plan's CI budget of 145 CPU minutes for today's benches and faults the run is 48 over, held by the pulling bench (23.8 against 6), the faults (17.4 against 10), tuning (15.3 against 9), the model and noise benches (16.9 and 16.2 against 12 each), the six small block benches (21.6 against 15) and the sspd bench (9.9 against 9). The README gives the table by bench and corner.
