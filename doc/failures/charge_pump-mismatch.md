# charge_pump: up and down currents part across the tune window

The helper pump's sources are plain mirrors from i_cp, and their currents move with vtune in opposite
directions. The down units lose about a quarter of their current from 0.9 V down to 0.3 V of drain
voltage (drain-induced barrier lowering dominates at these lengths, so a longer channel helps little),
and the up source leaves saturation at 0.9 V on the 1.14 V rail. The pfd bench measures the settled
current of a 2 ns up pulse and a 2 ns down pulse at seven held vtune values from 0.3 to 0.9 V, with the
pump biased from ptat_bias, and prints the worst |I_up - I_dn| against their mean (pump_mismatch_pct,
limit 10%). The same runs give the mismatch of whole pulse charges (pump_charge_mismatch_pct), which
also holds the charge that the idle source node takes on its way to vtune.

The attempts below were run with the pfd bench's pump deck outside sign-off, on the schematic.

| Attempt | Change | Current mismatch tt / slow / fast | Charge mismatch tt / slow / fast |
|---|---|---|---|
| first landing | 2u/1u nmos and 4u/1u pmos units, the up source two units short | 17.3 / 27.6 / 22.4% | 29.1 / 40.6 / 31.1% |
| 1 | long units (6u/2u nmos, 16u/2u pmos), 12u and 4u switches | 30.9 / 20.5 / 45.1% | 49.8 / 51.5 / 67.5% |
| 2 | cascoded down source and nmos references, 32u/4u pmos units | 9.6 / not run / 21.0% | 115 / not run / 146% |
| 3 | as 2 with 12u/1u pmos units, 16u up switches and a lower cascode gate | 46.6 / 29.2 / 74.9% | 58.6 / 52.4 / 104% |
| 4 | as 2 with 4u/1u pmos units (committed, signoff sim of the pfd bench) | 12.96 / 16.38 / 22.80% | 28.95 / 33.07 / 51.02% |

Attempt 2 shows the trade that is left. A wide up source keeps its current at 0.9 V, but its drain
capacitance charges from the idle level (near 0.65 V, where the rail switch leaves it) to vtune at every
pulse start, which costs up to 70% of a 2 ns up pulse at 0.9 V. The cascode of the down source does not
fit under 0.3 V at fast (cold devices need about 0.15 V each), so the down current still falls there.

The fix that remains is an idle node held at vtune by a follower that can carry 80 uA in either
direction, so that neither source changes its drain voltage when it is switched, together with a
down source whose cascode is biased from the corner (a replica of the sink at its saturation edge).

Attempt 4 was withdrawn. In the first whole sign-off run after it was merged, the loop deck at tt found no operating point with any of its aids, and a deck with the first-landing pump and every other block unchanged converged at once (the loop bench's open-deck operating point, run by hand from that run's folder). The cascode's gate node, vcas, and the cascode's sources start far from their solution in every guess the loop bench has. The pump is back to the first-landing mirrors, so pump_mismatch is unmet at 17.3, 27.6 and 22.4% (the first landing's figures above) until a pump with its own operating-point guess, or the follower described above, is built.
