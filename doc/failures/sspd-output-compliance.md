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

The committed stage keeps the cascode, with its own gate bias (vcpo, a wider diode than vcp) so that
the output reaches higher while the tails keep their own, and all pmos mirror units are twice as wide
(4u/1u) for a lower saturation voltage. The tail switch is four times wider, which also raised the tail
current and the Gm by about 12%. With follower loads eight times wider (100u/0.5u) as well, the sspd
bench (signoff sim, schematic) printed kpd_ratio_low 0.914, kpd_ratio_high 1.140 and lock_shift_deg 25.5
at tt, 0.904, 1.009 and 15.9 at fast, and 0.673, 0 and 180 at slow, where vtune = 0.9 V had no lock
point at all (the mean current stayed below -0.6 uA over the fine points, which reached the peak of the
held voltage). The wide loads did not raise quiet's ceiling (0.757 V at slow against 0.76 V before) and
they slowed the follower, so the hold share fell to 0.458 at slow (limit 0.4656). They are back at
12u/1u. The remaining cause is the quiet follower: its nmos input pair needs the pmos load
voltage plus its own gate voltage within the rail, so quiet reaches only 0.83 V at tt and 0.76 V at slow
with vtune at 0.9 V, and the output node's charge at each switch-over then shifts the mean current.

The next step is a follower that reaches 0.9 V on the 1.14 V rail (a complementary input pair), or an
output that is never switched (the window made by equalising the pair's gates instead).
