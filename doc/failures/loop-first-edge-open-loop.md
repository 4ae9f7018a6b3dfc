# Loop bench: the first leg's start from the open-loop sample

The first leg used to start 10° after a fixed lock phase of −176°, which dated from before the samplers were resized, while the detector's zero at tt now lies near −114° (design review of the landings, LR-16). The bench now takes the first leg's lock point from the open-loop run. In that run the sspd is off, but its samplers still track and hold the attenuated tank, so the held differential on the hold nodes shows the sine that the sampler follows and the moment at which it lets go. The lock point is where that sine rises through the pair's zero, moved back by the sampler's delay from the ref_clk edge.

The first open-loop edge falls where the tank start and the reference's start phase put it, which at tt is −38.7° of tank phase. The sampler then lets go near the held sine's peak (about 300 mV), so the held level says little about the moment.

| Run | Sampler delay from | Delay | Lock point from the open loop | First leg's lock point |
|---|---|---|---|---|
| 3021f55 | the held level after the edge, with the departure from the sine choosing between its two moments | 178.4° | −167.0° | −120.9° |
| 21616b2 (same waves, by hand) | the moment the held node stops following the sine, fitted up to a little past its departure | 120.7° | −109.3° | |

In the first run the held level (281.5 mV) came from after the switch-over's pedestal of −13 mV, 85 ps after the edge, and the sampler's gradual turn-off left the held node at 295 mV, a value that the fitted sine never took near the moment the switch opened. Both moments that give that level lie about 20° either side of the peak, and the later one was taken. The first leg then started 42° below the lock point and pulled in over its seven periods, as in the runs before it (held voltage −103 mV at the first edge and −180 mV at the last, 18 mV across R).

From the first leg's last periods the effective delay is about 137°: the gates settled at −180 mV with the tank at −164°, which on the open loop's fitted sine puts the sample 137° after the edge. The freeze fit of the second row gives 120.7°, so its lock point is still about 16° from the first leg's. The figures come from `signoff sim signoff/sspll.toml loop --corner tt` on the schematic at the commits named in the table. A sample near a zero crossing of the held sine would fix the delay far better, and the open-loop edge's tank phase is set by the tank's start and the divider's first edge, not by the bench.
