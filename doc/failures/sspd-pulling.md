# sspd: the samplers pull the tank with the sampling phase

The samplers take charge from the tank at each edge of ref_clk, and the oscillator's frequency then
depends on where in the tank cycle those edges fall. Near the lock point that slope adds to or takes from
the loop's proportional path (5.1 MHz/rad), so the project limits it to 0.5 MHz/rad. The pulling bench
runs the tuning deck (vco, coil and every tank load) with the sspd enabled, vtune held by a source and
ref_clk from a 100 ohm source with 40 ps edges, at the band and tail that band search and tail trim
choose. A coarse run of four phases places the lock point (where the sspd's mean current falls through
zero), and a fine run about it gives the slope, read from a parabola at the lock point.

## Where the pulling comes from

We ran copies of the pulling deck at tt (band 12, tail 18) with parts of the sspd disabled, outside
sign-off. With the samplers and dummies held open the tank frequency did not move with the sampling
phase (0.02 MHz/rad). With the transfer switches held open, so that the Gm pair never sees a sample,
the pulling stayed (a parabola of about 0.9 MHz over 60 degrees). The Gm pair, the pulser and the
clock edges on their own do not pull the tank. The samplers and dummies do.

The switch edges explain it. A sine fit to the tank phase every 0.25 ns shows a step of 0.5 to 1.5
degrees within about 0.3 ns of each falling edge of ref_clk, and its size follows the sampling phase.
At the first-landing sizes the samplers turn off 74 ps after a falling edge and back on 104 ps after a
rising edge, so each hold capacitor is reconnected 30 ps (86 degrees of the tank) later in the cycle than
it was left. The dummies follow track_b, which lagged track by 52 to 57 ps, so at the sampling edge the
attenuator node was left on its parasitics for about 56 ps before the dummy closed. Every swap therefore
puts the difference between a stale capacitor voltage and the attenuator node onto the tank, and that
difference depends on the tank phase at the swap. The charge scales with the capacitors and with the
switches' channel charge, and the gaps scale with the edge times of the clock drivers.

The bench itself had two faults that made the figure wrong rather than high. It read each period from
the first rising tank crossing after an edge, which the swap moves by up to half a picosecond, and the
last period of a point ended at the next point's first edge, whose swap still finds the old phase's
voltages. The tank also needs several periods to settle after a phase step, mostly with the attenuator
node's bias time constant (150 kohm against the node), so a read after two periods still carries part
of the step before it. The bench now reads a point between its own last two edges, from a crossing
1 ns after each edge, and runs the fine points 30 degrees either side of the lock in 20 degree steps
up and back down. The tank's slow creep then cancels in the fit, and about a sixth as much of each
step's remainder stays in it as with the earlier order of 40 and 60 degree steps. The
first-landing sspd read 1.16 MHz/rad in the old bench and about 1.1 to 1.3 MHz/rad across the new
fine points (pulling deck at tt, band 12, tail 18, one fine run), so the bench change alone does not
move the figure much.

## Attempts

The runs below are at tt on the schematic. "signoff sim" means `signoff sim signoff/sspll.toml BENCH
--corner CORNER`. Runs outside sign-off used copies of the pulling deck at band 13 and tail 16 for the
first three rows and band 12 and tail 18 after that. Kpd and the held swing A come from the sspd bench
at 0.6 V, where the first-landing sspd gave 3.13 uA/rad and 0.325 V/rad at the pair's gates.

| Attempt | Change | Figure |
|---|---|---|
| first landing | sampler and dummy clocked by track and its inverse | 1.70 MHz/rad, fine points in phase order |
| 1 | track_b from a pass gate and an inverter, with a weak cross-coupled pair, so that the sampler and its dummy switch within 4 to 8 ps of each other | 1.67 MHz/rad in the drift-free order, and Kpd fell from 3.0 to 2.1 uA/rad because the slower sampling edge lowered the held swing from about 0.33 to 0.20 V/rad |
| 2 | attempt 1 with the new output stage | 1.55 MHz/rad (straight fit across the points) |
| 3 | first-landing sampler and clocks, with the output stage of the compliance attempt (withdrawn later, it does not touch the tank) | 2.37 MHz/rad at the lock point (signoff sim of the pulling bench at tt, band 13, tail 17), 2.26 MHz/rad at slow (band 6, tail 14); fast not run |
| 4 | attenuator, hold and dummy capacitors halved (25, 25 and 26.5 fF), samplers, dummies and pedestal devices halved, with the new bench | 0.392 MHz/rad (signoff sim of the pulling bench, band 13, tail 17). Kpd fell to 2.65 uA/rad and A to 0.256 V/rad, because the switches' own capacitance did not halve and the division fell from 0.36 to 0.32 |
| 5 | first-landing capacitors and switches, inv_8 for the track and track_b drivers and inv_4 before them | 0.272 MHz/rad outside sign-off, but the frequency is a parabola of 0.9 MHz over 60 degrees with its bottom at this lock point, so by that parabola a lock 20 degrees away would read about 1.5 MHz/rad |
| 6 | attempt 4 with a 30 fF attenuator and the drivers of attempt 5 | 0.052 MHz/rad (signoff sim of the pulling bench, band 13, tail 17), with the frequency within about 0.2 MHz over the 60 degrees. Kpd 2.82 uA/rad and A 0.270 V/rad. The faster drivers moved D from 0.484 to 0.494, so the pulser window now opens two inv_1 stages after track_b (D 0.485 in the sspd bench) |
| 7 | attempt 6 with a 40 fF attenuator, to bring A back | sspd bench only: Kpd 3.40 uA/rad and A 0.320 V/rad, more gain than the loop was designed for |
| 8 | attempt 6 with a 35 fF attenuator | 0.198 MHz/rad (signoff sim of the pulling bench, band 13, tail 18). Kpd 3.12 uA/rad and A 0.296 V/rad |

Attempt 8 is the committed design. Each figure below is from `signoff sim signoff/sspll.toml BENCH
--corner CORNER` on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| pulling (pulling bench) | 0.198 MHz/rad | 1.111 MHz/rad | 0.230 MHz/rad |
| band, tail (pulling bench) | 13, 18 | 5, 22 | 22, 14 |
| lock point (pulling bench) | -126.2 deg | -161.6 deg | -101.2 deg |
| Kpd at 0.6 V (sspd bench) | 3.115 uA/rad | 3.550 uA/rad | 2.976 uA/rad |
| D (sspd bench) | 0.4849 | 0.4668 | 0.4911 |
| kpd_ratio_low, kpd_ratio_high | 0.883, 1.226 | 0.629, 0 | 0.917, 1.023 |
| lock_shift (sspd bench) | 15.3 deg | 180 deg | 12.4 deg |

The tuning bench at tt (band reach margin 11.05 MHz, fmin 7.214 GHz, fmax 8.729 GHz, largest V_CE
1.423 V) still covers the range. We estimate about 21 fF on each tank node instead of 32 fF, from
the attenuator in series with the hold node and its switches.

The row is met at tt and fast and still unmet at slow, where it fell from 2.50 to 1.11 MHz/rad. At
slow the frequency stays within about 0.2 MHz from 155 to -166 deg and then rises by about 0.4 MHz
towards -146 deg, and the lock point lies on that rise. We expect the reconnection gaps to be widest
there, because the slow corner has the slowest edges and the highest switch thresholds. The
next step is a sampler clock whose edges do not depend on the corner as much, for example track_b made
from the same edge as track through matched paths, so that the swap instants agree at both edges.

The sspd bench on the first-landing sspd (commit f6251e3, same command) gives the comparison for Kpd
and for A, the slope of the held difference at the pair's gates over the four fine points at 0.6 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| Kpd, first landing | 3.126 uA/rad | 2.904 uA/rad | 3.142 uA/rad |
| Kpd, committed | 3.115 uA/rad | 3.550 uA/rad | 2.976 uA/rad |
| A, first landing | 0.327 V/rad | 0.283 V/rad | 0.297 V/rad |
| A, committed | 0.298 V/rad | 0.293 V/rad | 0.274 V/rad |

A falls by up to 9%, and Kpd by at most 5%. At slow the sspd bench's Gm rose from 21.6 to 25.8 uS,
so Kpd rose by 22% there, which the loop's bandwidth rows at slow will see.

Two costs came with the smaller hold capacitor. At tt the Kpd ratios of the sspd bench moved from
0.919 and 1.064 to 0.883 and 1.226, so the low and high compliance rows are now missed at tt too. The
hold capacitor now shares its charge with the Gm pair's gates in a ratio of about 25 to 30 fF instead
of 50 to 30 fF, so the pair takes a smaller part of each new sample, and the sspd bench reads the
second period after each step of its points. That is the likely cause, but it was not checked with a
longer hold per point. D at slow is 0.4668 against the lower limit of 0.4656, because the two inv_1
stages that open the pulser window slow down more at slow than the drivers they make up for.
