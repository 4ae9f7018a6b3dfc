# Loop bench: the model's step response against the transistors at tt

The loop bench compares the model with its restarted leg and prints step_mismatch_pct, which the specification limits to 20 % of the 10° step. The first run of the comparison at tt gave 365.7 % (`signoff sim signoff/sspll.toml loop --corner tt` of commit 539b141, schematic).

The restart is placed 9.0° after the lock point of the first leg (−158.4°). The model starts there with the restart's vtune and C1, and because C1 sits 6.8 mV above the restart vtune, its phase rises to 11.5° and decays slowly. The transistors' phase falls to −26.6° at the 22nd edge and is still at −22.8° after 32 periods, so the two are 36.6° apart at the worst edge.

The cause is mainly the lock point. The first leg ended while its period frequency still fell by about 0.5 MHz a period (7.9994 to 7.9989 GHz over its last two periods), so the mean of its last four phases is not where the loop settles. With the same block values and the model's zero moved 29° below that lock point, the model follows the transistors within 4.1° (41 %). That figure comes from a scratch run of the model on those block values, not from a bench run. What is left after that is the oscillator's slow drift over the leg (see the failure note "Loop bench: phase wander after the restart at tt"), which the model's fixed tuning curve does not have. The sspd's zero in the detector deck lies 9.8° below the first leg's lock point, so the detector alone does not explain where the loop settles.

The fix belongs to the loop bench's first leg (a settled lock point) and to the oscillator's settling. The comparison itself was not changed to fit the traces. The row stays unmet at 365.7 % after this one attempt.
