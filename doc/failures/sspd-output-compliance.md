# sspd: Kpd and lock point move at the top of the tune window

The Gm output is the difference of a 40 uA pmos source and twice the nmos side, steered to vtune in the
hold window and to the quiet node (a follower of vtune) outside it. At slow the pmos output cascode left
saturation above about 0.85 V, because its gate (vcp, a diode from vdd12) also sets the tail cascodes.
The sspd bench now runs its fine points at vtune 0.3, 0.6 and 0.9 V, moves them onto the lock point at
each, and prints kpd_ratio_low, kpd_ratio_high (limits 0.9 to 1.1) and lock_shift_deg (limit 10).

The first attempt dropped the pmos output cascode and used long wide units (8u/2u) for every pmos mirror,
so that one device could stay saturated at 0.9 V on the 1.14 V rail. Its 160 um of drain then sat on the
output node. Outside the window that node follows the quiet node, which tops out near 0.76 V at slow, so
the node's charge at every switch-over grew with vtune. The static current at slow moved from 5.9 to
-2.8 uA between 0.3 and 0.9 V (about 15 uS), and the fine points at 0.3 and 0.9 V no longer held a
lock point (design deck runs of the sspd bench outside sign-off, schematic).

A second attempt kept the new cascode bias below and lengthened the nmos output mirror and its diodes
(8u/0.5u, with 6u/1u cascodes and a lower cascode gate). The operating point of the sspd deck held in
its hold phase (ref_clk low, outside sign-off, schematic) gave a static current of 0.82, -0.58 and
-2.06 uA at vtune 0.3, 0.6 and 0.9 V at tt, about 5 uS, no better than the short mirror, and the mirror
drains sat at 0.08 V, so it was dropped.

A third attempt kept the cascode, with its own gate bias (vcpo, a wider diode than vcp) so that the
output reaches higher while the tails keep their own, with all pmos mirror units twice as wide (4u/1u)
for a lower saturation voltage and a tail switch four times wider, which also raised the tail current
and the Gm by 12 to 33%. With follower loads eight times wider (100u/0.5u) as well, the sspd bench
(signoff sim, schematic) printed kpd_ratio_low 0.914, kpd_ratio_high 1.140 and lock_shift_deg 25.5 at
tt, and 0.904, 1.009 and 15.9 at fast. At slow vtune = 0.9 V had no lock point at all (the mean current
stayed below -0.6 uA over fine points that reached the peak of the held voltage), so the bench printed
0.673, 0 and 180. The wide loads did not raise quiet's ceiling (0.757 V at slow) and slowed the
follower, and the hold share fell to 0.458 at slow. With the loads back at 12u/1u it read 0.464 at slow
(limit 0.4656, Gm 23.9 uS, kpd_ratio_low 0.665, still no lock point at 0.9 V). Because that breaks the
hold-share row, the output stage of the first landing stays in place, and the rows of this note remain
unmet with the figures given under the sign-off runs below.

The cause that remains is the quiet follower and the rail. Its nmos input pair needs the pmos load
voltage plus its own gate voltage within the rail, so quiet reaches only 0.83 V at tt and 0.76 V at slow
with vtune at 0.9 V, and the output node's charge at each switch-over then shifts the mean current. On
the pmos side two saturated devices need about 0.25 V, which the 1.14 V rail leaves only just at 0.9 V.
The next step is a follower that reaches 0.9 V on the 1.14 V rail (a complementary input pair), or an
output that is never switched (the window made by equalising the pair's gates instead), together with a
tail current that does not move the Gm.

Sign-off runs of the committed (first-landing) stage with this bench:

| Corner | d_ratio | gm_us | kpd_ua_per_rad | offset_deg | kpd_ratio_low | kpd_ratio_high | lock_shift_deg |
|---|---|---|---|---|---|---|---|
| tt | 0.4835 | 19.33 | 3.127 | -174.6 | 0.919 | 1.064 | 17.1 |
| slow | 0.4700 | 21.64 | 2.904 | -234.8 | 0.697 | 0 (no lock point at 0.9 V) | 180 |
| fast | 0.4888 | 20.95 | 3.160 | -136.8 | 0.908 | 1.030 | 12.2 |
