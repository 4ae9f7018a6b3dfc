# sspd: held swing through the followers

The held swing A (slope of the held difference at the Gm gates per radian of tank phase) should be
near 0.3 V/rad at the trimmed swing of 0.9 V peak differential. The first follower sspd, with a
30 fF attenuator against 47 fF, gave 0.22 to 0.24 V/rad at tt (sspd bench, schematic). Its
tracking waveforms (design deck at tt, outside sign-off) showed where the swing went: the attenuator
passed 0.41 of the tank, but the followers passed only 0.65 to 0.84 of it and the samplers 0.85.

The followers are slew-limited on their falling side. At 8 GHz the emitter must fall at about
9 V/ns, and with 0.42 mA into about 60 fF (the hold node through the sampler, the sink's drains,
the emitter and the wiring) it cannot. A larger attenuator (42 fF against 37 fF) only made it
worse (0.65). The load was cut instead: the Gm pair is half as wide (about 8 fF of gate), the hold
cap_cmim is 5 fF, the sink is one short fingered device, and the follower level is 0.1 V higher so
the sink stays saturated at the bottom of the swing. The sampler's own loss moved with the corner
(0.76 of the follower at slow, 0.93 at fast with 5 um switches), so the switches are 10 um wide.

The mirrored sinks were later replaced by rppd (see "sspd: tuning deck without an operating point"),
which sinks less at the bottom of the swing. The design deck then reads a follower gain of 0.79 at
tt. The sspd bench gives A = 0.292, 0.216 and 0.333 V/rad at tt, slow and fast. At slow the
replica's level, and with it the rppd's current, is lowest while the HBTs are slowest, so A falls by
a quarter there, which Kpd at slow (2.26 uA/rad) carries into the loop.

The gain of each stage at 8 GHz at the three corners, and the attempts to make A the same at every
corner, are in "sspd: held swing across the corners".
