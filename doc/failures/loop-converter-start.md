# Loop bench: the converter dropped a clock at the start of the first leg at slow_cold

The loop bench at the crossing slow_cold (`signoff sim crossings/crossings.toml loop --corner slow_cold`, commit 3737734, schematic, one core) found band 5 and tail 19, and its first leg ran from vtune 0.41504 V with its first edge on the detector's zero (239.9°). The leg never locked. Its period frequency rose from 8.011181 to 8.033991 GHz, vtune rose from 0.418 to 0.641 V, and the detector's zero estimates ran once round the circle (−106.2° to −9.6°). The restart then took a lock point of −108.28° and a vtune corrected by −235 mV to 0.40606 V.

Read period by period from first_leg.raw, the tank and the three CML stages ran at their rates from the start, but the cml2cmos output (div3_cmos) rose at 0.584 ns and next at 2.504 ns, and its following periods were 1.076, 1.036, 1.013 and 1.001 ns. div4 lost two clocks, so fdiv's first period held 48 tank cycles instead of 32 and fdiv came about 2 ns after every sampling edge from then on. The helper pump saw that as a slow tank and fired up for about 1.8 ns in every period from 6.32 ns, which drove vtune up by about 30 mV a period.

The converter's coupling capacitors hold the offset of the last CML stage's common mode from the trip point of the converter's inverters. Over the leg each sense node settled 110 and 113 mV below its input at slow_cold, against 1.5 mV at tt and 70 mV at slow_passives_fast. The first leg forced both sense nodes from the open deck's operating point (first_leg.sp, lines 213 and 214: `.ic v(xcore.xcmos.sense_n)=0.92` and `.ic v(xcore.xcmos.sense_p)=0.3`). Those come from the divider's fixed start state in the operating-point deck (operating_point1.sp, line 28), which puts the inputs at 0.29 and 0.94 V and so leaves the capacitors with 10 and 20 mV. With about 42 kΩ and 54 fF the capacitors charge over 2 to 3 ns, and at slow_cold the inverters missed a clock while they did. At slow_passives_fast the converter's edges moved by 50 to 80 ps in the same way but no clock was lost, and at tt the start state is right.

The first leg now starts each sense node at its input's start voltage plus the offset that the open-loop run ended with, the mean of sense less input over the last whole period of the divider's last stage. From the first 5.2 ns of the slow_cold first leg that offset reads −116 and −122 mV, within 9 mV of the settled values. The open-loop run still starts from the fixed state. Its fdiv timing is read at fdiv's first rise, before the first missed clock, and its frequency comes from the tank.
