# Model bench: the stacked bandwidth falls below 4 MHz at slow

At slow the loop's own bandwidth sits well inside the limits, but with A, Gm·R, D and Kvco all at the low edge of their measured spreads it falls below 4 MHz. Two things set this. The product Kpd·Kvco at slow is 30% below the one at tt, mostly through the held swing A (0.292 V/rad at slow against 0.320 at tt, sixteen detector phases) and Kvco (170.8 MHz/V against 199.7). Kvco's spread is also widest there: the lock vtune is 0.532 V, and the slopes of the tuning curve within half a band step of 0.6 V run from 0.893 to 1.157 of the local slope. The spread of A (one tail code step, 2.6%, plus the amplitude detector's offset and half its bracket) adds ±4.5%, and Gm·R ±2.1%.

| Attempt | Run | bw_mhz | bw_stack_min_mhz | bw_stack_max_mhz |
|---|---|---|---|---|
| 1 | `signoff sim signoff/sspll.toml model --corner slow --out build/sim_slow`, run from the working tree just before commit 0410558 with the bench as committed there: D's spread from the window share at each strong phase (−3.0/+4.0%), the step placed 12° after the lock | 4.450 | 3.690 | 5.540 |
| 2 | the same at commit ab59cdd: D's spread from the window's width (−0.33/+0.36%), the step centred on the lock, twelve detector phases | 4.155 | 3.524 | 5.029 |
| 3 | the model on the block figures of attempt 2 and of the tt and fast runs of ab59cdd, with the filter's R scaled by 1.10, 1.13 and 1.15 (script outside the tree) | slow 4.49, 4.58, 4.65 | slow 3.81, 3.89, 3.95 | fast 5.76, 5.89, 5.97; tt margin 55.7, 55.3, 55.0° |
| 4 | `signoff sim signoff/sspll.toml model --corner slow --out build/sim_model_slow_f2` at commit eea4aba: sixteen detector phases, the filter re-centred to R 7.65 kΩ and C2 0.6 pF | 3.981 | 3.379 | 4.835 |
| 5 | `signoff sim signoff/sspll.toml model --corner slow --out build/sim_model_slow_f3` at commit 156f47a: R 8.0 kΩ | 4.130 | 3.502 | 5.017 |

A filter change cannot meet the row. Scaling R moves every corner together, and at 15% more R the stack at slow still ends below 4 MHz, while the stack at fast reaches 5.97 MHz and the margin at tt falls to 55.0° (attempt 3). With sixteen detector phases, which read A and Gm a few percent higher than twelve, tt alone reached 5.59 MHz on the old filter, and the re-centred filter of attempts 4 and 5 puts the loop near 5 MHz at tt and just above 4 MHz at slow, so the stack at slow ends lower still. The spread between the corners has to shrink instead: a held swing that does not fall at slow (the sspd's followers and attenuator) and a lock vtune nearer 0.6 V at slow, where the tuning curve's slopes within the band-search window stay closer to the local one.

## Follower sspd: no filter holds both stacked rows

With the follower sspd the spread between the corners grew. The CI run of commit 6e9499e (`signoff sim signoff/sspll.toml model --corner X`, schematic blocks, whole-turn D) measured Kpd at 2.63, 1.90 and 3.29 µA/rad at tt, slow and fast, so slow sits at 0.72 and fast at 1.25 of tt. Most of it is the held swing A (0.275, 0.203 and 0.320 V/rad at nearly the same tank swing). The stack's own spread is also wide: 0.793 to 1.084 of the nominal bandwidth at tt, 0.793 at slow and 1.169 at fast, mostly from Kvco (0.828 of the local slope at slow, 1.085 at fast).

The stacked rows ask for the top of the fast stack and the bottom of the slow stack to lie within a ratio of 6/4 = 1.5. A filter scales every corner's bandwidth nearly alike, so that ratio is a property of the blocks. It is the nominal ratio of fast to slow times the ratio of the two stack edges, 1.459 × 1.173 / 0.785 = 2.18 with the filter below. The filter's shape moves it by under 1% (attempt 7).

| Attempt | Run | slow bw, stack (MHz) | fast bw, stack (MHz) | Result |
|---|---|---|---|---|
| 6 | the model (`model/`, the bench's own code) on the block figures of the CI run of 6e9499e at the three corners, with the filter's R scaled to 10.45 kΩ at tt, C1 16 pF and C2 0.6 pF (script outside the tree) | 4.07, 3.19 to 4.42 | 5.93, 5.48 to 6.96 | bandwidth_min and _max hold at every corner, bandwidth_stack_min fails at slow and at tt (4.26), bandwidth_stack_max at fast |
| 7 | the same figures, R scaled until the slow stack's bottom reaches 4 MHz, for C1 of 3 to 6 units of 4 pF and C2 of 0.3 to 0.8 pF | 4.00 to 5.41 up to 4.00 to 5.61 | 6.83 to 8.49 up to 6.91 to 8.85 | the fast stack ends 2.5 to 2.9 MHz above 6 MHz with every filter, and fast's own bandwidth lies above 6 MHz |
| 8 | the same figures with the held swing at slow scaled up and R chosen for the best balance of both stacked rows | | | with A at slow 1.35 times its value (0.274 V/rad, as at tt) both rows still miss by 4.7%. They hold only from 1.50 times (0.305 V/rad, above tt) |

Both stacked rows cannot hold at every corner with any one filter. The nominal bandwidth at slow must come up to that at fast. The largest part is the held swing at slow, which would have to reach about 0.30 V/rad at the same tank swing while tt stays at 0.275, or less if the Kvco spread at slow narrows too (its low edge, 0.828, comes from the slopes of the tuning curve within half a band step of 0.6 V). The filter is left re-centred on the bandwidth rows (see the note on the loop filter in the document "Phase-domain model").

With D taken at the lock point (failure note "Model bench: the bandwidth at fast with the window share at the lock point"), the runs of that note's attempt 2 give stacks of 4.65 to 6.41, 3.23 to 4.47 and 6.42 to 8.14 MHz at tt, slow and fast (model, schematic blocks), so the ratio of the fast stack's top to the slow stack's bottom grows to 2.52.
