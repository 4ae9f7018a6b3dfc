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
