# Model bench: no hold-noise operating point at tt with the resized samplers

The jitter estimate takes the noise current into vtune from a deck with the loaded oscillator, the loop filter and the sspd in its hold phase with the Gm on. Newton's method finds no operating point for that deck from scratch, so it starts from the tracking deck's point with the sspd's own nodes left free, first without and then with a 1 Tohm shunt on every node. After the samplers were resized against pulling (smaller hold caps, dummies and switches and a smaller attenuator), both tries fail at tt, and the second ends with a NaN at ptat_bias's HBT. Slow and fast still converge.

| Try | Change to the failing deck (by hand, outside sign-off) | Result |
|---|---|---|
| 1 | the nodeset of ref_clk, which the tracking deck leaves at 1.2 V against a source at 0 V, dropped | no operating point |
| 2 | as 1, with the node shunt | no operating point |
| 3 | as 1, with ngspice's transient operating point | converges to NaN at every node |
| 4 | as 1, with nodesets for every sspd node from an operating point of the sspd and ptat_bias alone in the hold phase | no operating point |
| 5 | as 4, with the node shunt | no operating point |

The model bench therefore stops at tt, and every model row has no figure there. The failing deck is the bench's own noise_hold_unshunted deck of the whole sign-off run named in the list of open items, and the tries were made on copies of it. The next step is to start the hold deck from a transient of the tracking deck run into the hold phase, rather than from nodesets.
