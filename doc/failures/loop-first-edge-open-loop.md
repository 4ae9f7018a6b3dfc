# Loop bench: the first leg's start from the open-loop sample

The first leg used to start 10° after a fixed lock phase of −176°, which dated from before the samplers were resized, while the detector's zero at tt now lies near −114° (design review of the landings, LR-16). The bench now takes the first leg's lock point from the open-loop run. In that run the sspd is off, but its samplers still track and hold the attenuated tank, so the held differential on the hold nodes shows the sine that the sampler follows and the moment at which it lets go. The lock point is where that sine rises through the pair's zero, moved back by the sampler's delay from the ref_clk edge.

The first open-loop edge falls where the tank start and the reference's start phase put it, which at tt is −38.7° of tank phase. The sampler then lets go near the held sine's peak (about 300 mV), so the held level says little about the moment.

| Run | Sampler delay from | Delay | Lock point from the open loop | First leg's lock point |
|---|---|---|---|---|
| 3021f55 | the held level after the edge, with the departure from the sine choosing between its two moments | 178.4° | −167.0° | −120.9° |
| 21616b2 | the moment the held node stops following the sine, fitted up to a little past its departure | 120.7° | −109.3° | −128.4° |

In the first run the held level (281.5 mV) came from after the switch-over's pedestal of −13 mV, 85 ps after the edge, and the sampler's gradual turn-off left the held node at 295 mV, a value that the fitted sine never took near the moment the switch opened. Both moments that give that level lie about 20° either side of the peak, and the later one was taken. The first leg then started 42° below the lock point and pulled in over its seven periods, as in the runs before it (held voltage −103 mV at the first edge and −180 mV at the last, 18 mV across R).

From the first leg's last periods the effective delay is about 137°: the gates settled at −180 mV with the tank at −164°, which on the open loop's fitted sine puts the sample 137° after the edge. The second row's first leg puts the lock point at −128.4°, which needs a delay of 140°. The freeze fit of the second row gives 120.7°, so its start was still about 19° from the lock point, although the leg's estimates then held within 1.3° over its last four periods.

At slow the freeze fit failed outright (commit 21616b2, `--corner slow`). The sampler there opens over 60 to 90 ps after the edge, and the held node keeps following the sine ever more slowly while the sine falls through zero, so it ends at −72 mV, far from the sine's value at the first departure (159 mV), and the bench stopped on that mismatch. On a steep part of the sine the held level is the better measure, and it gives a delay of 208°, which puts the lock point at 172.8°, near the 174 to 176° that earlier runs at slow found in their first legs.

The bench now takes the sample's phase where the fitted sine passes the held level, on the side nearer the freeze. When the two passes lie within 90° of each other the sample sat near the peak, and a switch that opens slowly leaves the level short of it, so the peak itself is taken unless the level matches the sine at the freeze within 5% of the swing (a sharp switch). On the waves of the rows above this gives −134.2° at tt (6° from the first leg's lock point) and 172.8° at slow, by hand with the bench's own function. The figures come from `signoff sim signoff/sspll.toml loop --corner tt` (and `--corner slow`) on the schematic at the commits named. A sample near a zero crossing of the held sine would fix the delay far better, but the open-loop edge's tank phase is set by the tank's start and the divider's first edge, not by the bench.

The rule did not hold at slow. In the next run there (commit 94f27f9, `--corner slow`) the open loop gave a delay of 205.9° and a lock point of 175.2°, while the first leg's estimates settled at −131.7° (−131.1° to −132.7° over its last four periods), so the first leg started 53° away and pulled in, as it did before this change. The pair's own zero at slow is 35 mV of held voltage (7° at the 277 mV swing), which the open-loop estimate leaves out, and that explains only a small part of the miss. The earlier slow runs that put the lock point near 174° came before the samplers were resized. At fast the same bench (commit 67fbd24, `--corner fast`) gave −101.4° from the open loop against −98.0° from the first leg. The start from the open loop stays an estimate that the first leg corrects, and the restart takes its lock point from the first leg, not from the open loop.
