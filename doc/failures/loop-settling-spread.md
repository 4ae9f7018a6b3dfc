# Loop bench: the settling periods' lock-point estimates drift

The restart settles for four reference periods before the reference's step, and each period gives an estimate of the lock point from the detector's current: the period's mid phase moved by the current through R into C1, plus the current into C2, over Kpd. The spread of the four estimates must stay within 2°.

| Run (tt) | Restart | Tank phase at the settling edges | Estimates | Spread |
|---|---|---|---|---|
| 3021f55 | every node from the snapshot, gates set to the pair's zero | −121.6° to −125.2° | −128.4°, −126.4°, −123.0°, −121.8° | 6.61° |
| 0b38239 | the pair's other nodes solved afresh (failure note "Loop bench: the Gm gates left the lock point's voltage after the restart") | −129.0° ± 0.1° | −126.3°, −125.2°, −124.2°, −123.3° | 3.06° |

In the second run the tank phase did not move, yet the current through R grew from period to period (0.26, 0.76, 1.29 and 1.74 mV across R), so the estimates climbed by about 1° a period towards the phase that the loop later settled near. The restart sat at the first leg's lock point (−128.4°), about 4° below the settling periods' own estimate (−124.8°), and the detector's current does not reach its full value in the first period after a change of the sampled voltage. The hold capacitor passes only about half of each sample to the Gm gates through the transfer switch (design review of the landings, LR-20), and the estimates' steps (1.11°, 1.06° and 0.89°) shrink more slowly than that alone would give, so a slower settling of the pair's nodes after the restart, which solves them at DC, adds to it. The estimator takes the detector as memoryless, and the first leg's own estimates, which the restart uses, carry the same error.

A third attempt would correct each period's current for the detector's measured response (the share of a step that reaches the Gm current in each period), which the model bench is to measure, or restart from the settling estimate of a longer leg. With samplers that hold directly on the Gm gates, as the sspd's redesign has them, the first cause goes away. The figures come from `signoff sim signoff/sspll.toml loop --corner tt` on the schematic at the commits named in the table.
