# sspd: the samplers pull the tank with the sampling phase

The samplers take charge from the tank at each edge of ref_clk, and the oscillator's frequency then
depends on where in the tank cycle those edges fall. Near the lock point that slope adds to or takes from
the loop's proportional path (5.1 MHz/rad), so the project limits it to 0.5 MHz/rad. The pulling bench
runs the tuning deck (vco, coil and every tank load) with the sspd enabled, vtune held by a source and
ref_clk from a 100 ohm source with 40 ps edges, at the band and tail that band search and tail trim
choose. Each sampling phase is held for two reference periods and read on the second, over exactly one
falling and one rising edge. A coarse run of four phases places the lock point (where the sspd's mean
current falls through zero), and four fine points within 30 degrees of it give the slope, read from a
parabola at the lock point.

The tank's frequency creeps up by about 0.02 MHz per ns for the first 30 ns while its amplitude and
v_varbias settle. With the fine points run in phase order this read as pulling, so the points now run in
an order whose phase does not correlate with time. A run with the sspd replaced by a 100 fF load on
ref_clk read 0.08 MHz/rad, which is the floor of the method.

The runs below are pulling-deck runs at tt (schematic), outside sign-off with band 13 and tail 16 unless
the row says otherwise.

| Attempt | Change | Figure |
|---|---|---|
| first landing | sampler and dummy clocked by track and its inverse | 1.70 MHz/rad, fine points in phase order |
| 1 | track_b from a pass gate and an inverter, with a weak cross-coupled pair, so that the sampler and its dummy switch within 4 to 8 ps of each other | 1.67 MHz/rad in the drift-free order, and Kpd fell from 3.0 to 2.1 uA/rad because the slower sampling edge lowered the held swing from about 0.33 to 0.20 V/rad |
| 2 | attempt 1 with the new output stage | 1.55 MHz/rad (straight fit across the points) |
| 3 | first-landing sampler and clocks, with the output stage of the compliance attempt (withdrawn later, it does not touch the tank) | 2.37 MHz/rad at the lock point (signoff sim of the pulling bench at tt, band 13, tail 17), 2.26 MHz/rad at slow (band 6, tail 14); fast not run |

Attempt 1 was undone because it cost more loop gain than it saved. A stand-in tank (a stiff 8 GHz source
through 10 ohm, the sspd bench's deck) showed a load current whose projection on the tank's impulse
sensitivity does not move with the sampling phase (0.01 MHz/rad), while the same projection in the
loaded oscillator moves by about 1.7% over 60 degrees. The pulling therefore needs the oscillator's own
response and is not seen in the sspd bench. Halving the attenuator, hold and dummy capacitors together
(and the switches with them) is the next attempt, because the charge taken at each edge scales with them.

The committed bench still has a weakness of its own. The Gm pair keeps part of the previous sample for
more than one period, and the fine points step by unequal amounts in the drift-free order, so the mean
current of a point carries some of its predecessor. In the tt run the lock point moved twice (from 153
to 148 and then 173 degrees) and ended at the edge of the last points, where the parabola's slope is an
extrapolation. More periods per point (three, read on the last) would remove most of that memory.
