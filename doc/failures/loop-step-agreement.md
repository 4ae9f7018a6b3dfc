# Loop bench: the model's step response against the transistors at tt

The loop bench compares the model with its restarted leg and prints step_mismatch_pct, which the specification limits to 20 % of the 10° step. The first run of the comparison at tt gave 365.7 % (`signoff sim signoff/sspll.toml loop --corner tt` of commit 539b141, schematic).

The restart is placed 9.0° after the lock point of the first leg (−158.4°). The model starts there with the restart's vtune and C1, and because C1 sits 6.8 mV above the restart vtune, its phase rises to 11.5° and decays slowly. The transistors' phase falls to −26.6° at the 22nd edge and is still at −22.8° after 32 periods, so the two are 36.6° apart at the worst edge.

The cause is mainly the lock point. The first leg ended while its period frequency still fell by about 0.5 MHz a period (7.9994 to 7.9989 GHz over its last two periods), so the mean of its last four phases is not where the loop settles. With the same block values and the model's zero moved 29° below that lock point, the model follows the transistors within 4.1° (41 %). That figure comes from a scratch run of the model on those block values, not from a bench run. What is left after that is the oscillator's slow drift over the leg (see the failure note "Loop bench: phase wander after the restart at tt"), which the model's fixed tuning curve does not have. The sspd's zero in the detector deck lies 9.8° below the first leg's lock point, so the detector alone does not explain where the loop settles.

The fix belongs to the loop bench's first leg (a settled lock point) and to the oscillator's settling. The comparison itself was not changed to fit the traces. The row stays unmet at 365.7 % after this one attempt.

## Second attempt: the lock point from the detector's current

With the lock point now taken from the detector's current in each period of the first leg (failure note "Loop bench: phase wander after the restart at tt"), the comparison gave 142.1 % at tt, 442.2 % at slow and 70.5 % at fast (.ci/run in a clean clone of commit c42fd6c, schematic). At tt the model ends 4.9° above the lock point and the transistors 4.8° below it, so the two still part by about 14° at the worst edge. The model has no sampler pulling, which the pulling bench puts at 1.16, 2.50 and 0.41 MHz/rad at tt, slow and fast, and it sets the lock point at the first leg's estimate rather than where the transistors settle. At slow the transistor loop runs away from its start (29° of wander) while the model settles, so the figure there measures the transistor loop's failure to lock rather than the model.

The third attempt would add the pulling bench's slope to the model's oscillator, which first needs the samplers to be understood at slow. The row stays unmet, with 70.5 % as its best figure.
