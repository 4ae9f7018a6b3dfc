# ptat_bias: error amplifier latched with its tail fed from the PTAT leg

In an early version the tail of the error amplifier was a mirror of the PTAT leg (through the Q3 collector and the output mirror diode). At tt and −40 °C, ngspice found an operating point with 2.2 mA from vdd15, vg at 0.40 V and the output mirror gate (np) near 0 V. In that state nb was 0.48 V above na, both input NMOS were in triode with the tail node at 0.33 V, and the amplifier could no longer raise vg, so the loop held itself at a high current. We first moved the tail to an always-on PMOS with its gate at vss, which removed the state but made the tail current, and with it the amplifier offset, follow the supply (see the note on amplifier offset). The tail is now a copy of the flat core current (xmpt, gate on vg, about 4 µA at tt), with a 0.6 pF dominant pole on vg. A DC solve started by .nodeset from the old latched state (vg 0.4 V, np 0.02 V, nb 1.3 V) returns to the normal point at tt, slow and fast, each at −40, 27 and 125 °C, and ptat_bias_tb starts from 0 V supply ramps of 20 ns, 2 µs and 100 µs at tt, slow and fast.
