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

## Fix: noiseless anchors on the sspd's nodes

The cause is the held nodes themselves. In the hold phase the sampled nodes (and the Gm gates behind the transfer switch) sit behind off switches, with under 1 pS to any rail, so Newton's method has nothing that fixes their voltage. The hold deck now gives every node of the sspd instance a noiseless 100 MΩ resistor (noisy=0) to a source at that node's voltage in the tracking deck's operating point. At the lock point the held differential voltage is zero and the held common mode is the tracking one, so the anchors hold the nodes where the sampler left them. A node that moves between tracking and hold draws at most 12 nA from its anchor, far below the device currents that drive it. The deck names no sspd node itself, because the anchored nodes are read from the operating point. The ref_clk nodeset, which put 1.2 V on a node driven to 0 V, is gone, and so is the retry with the 1 TΩ shunt.

The hold deck of the noise bench was run by hand from the run folders' header and netlist (script outside the tree, with the bench's own hold_circuit and noise_runs), at the band, tail and lock vtune that the model bench found at each corner:

| Corner | Anchors | Operating point | CPU s | vtune noise current, 10 kHz to 100 MHz (A²) | at 10 kHz (A²/Hz) | at 100 kHz | at 1 MHz |
|---|---|---|---|---|---|---|---|
| tt (band 13, tail 18, 0.664 V) | with | converges | 8.6 | 4.592e-15 | 6.42e-21 | 6.77e-22 | 1.017e-22 |
| tt | without | no operating point | | | | | |
| slow (band 5, tail 22, 0.532 V) | with | converges | 10.1 | 5.159e-15 | 6.87e-21 | 7.44e-22 | 1.122e-22 |
| slow | without | converges | 9.3 | 5.183e-15 | 9.33e-21 | 7.54e-22 | 1.123e-22 |

At slow, where both converge, the anchors lower the integrated noise current by 0.5%. They shunt the held gates below about 30 kHz (100 MΩ against some tens of fF), so the density at 10 kHz falls by 26%, while above 100 kHz the two runs differ by 1.3% or less. Shaped by a 5 MHz loop and referred through Kpd, the vtune current's jitter term is 141.8 fs with the anchors against 143.5 fs without them, 1.2% lower. The error is small against the row and on the optimistic side, and it is stated wherever the estimate is given.
