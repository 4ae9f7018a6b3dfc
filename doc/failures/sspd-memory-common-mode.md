# sspd: memory of the detector and common-mode gain of the Gm

The sspd before the follower redesign held each sample on a 25 fF capacitor and passed it to the
Gm pair's gates through a transfer switch in the hold phase. The gates (about 23 fF) kept the
previous sample while the samplers tracked, so each transfer only shared charge between the two
capacitors, and the attenuator nodes were biased through 150 kohm, which recovered in 11 to 13 ns.
The design review of the logic, model and corners measured that detector on scratch decks: the first
period after a step of the sampled voltage passed 0.52 to 0.60 of the step, and 0.79 after two.
In an exact sampled-data loop gain that memory is a pole of the detector, and the phase margin at
tt fell to 50.8 deg against 60.4 deg for a memoryless detector.

The same review found the Gm pair's tail sources in triode at slow (tail node at 1.115 V, 0.15 V
across each source). The common-mode transconductance was then 16 to 23 uS against 20 uS
differential, so the held common mode, which moves with the sampling phase, changed the output
current as much as the held difference did.

## Fix

The redesigned sspd follows the circuits of the subsampling path in "A 9.2-12.7 GHz Wideband
Fractional-N Subsampling PLL in 28 nm CMOS With 280 fs RMS Jitter" (section on the implementation
of the subsampling loop). A capacitive attenuator feeds a pair of npn13G2 emitter followers, and
the samplers hold directly on the Gm pair's gates with a small cap_cmim beside them. There is no
transfer switch, so each sample replaces the last. The attenuator's base bias is a 10 kohm rppd
to a replica of the followers, about 0.8 ns with the attenuator capacitance. The tails are single
long devices (8u/2u units) with 0.3 V or more across them at slow, and the output takes the n
side's drain current against a fixed long pmos source.

## Figures

`signoff sim signoff/sspll.toml sspd --corner CORNER` on the schematic. The share is that of a
10 deg step of the sampling phase at the lock point, from runs of 8 periods at each phase
(`blocks.detector_step`). The ratio is the common-mode over the differential transconductance of
the Gm in the hold phase, with both gates forced 20 mV about their held level.

| Figure | tt | slow | fast |
|---|---|---|---|
| first_period_share | 1.002 | 1.002 | 0.997 |
| cm_gain_ratio | 0.086 | 0.225 | 0.061 |

A share slightly above 1 means that the first period after the step already carries the whole
change, within the scatter of the per-period means. The held common mode is 0.42 to 0.44 V at the
three corners, and the ratio is highest at slow, still below a third.
