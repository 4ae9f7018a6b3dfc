# amp_detect: trimmed swing moved at the crossed corners

The first sign-off runs of the amp bench (schematic, biased from ptat_bias) kept the trimmed swing within -0.81 to +0.21% of 0.9 V at tt, slow and fast over -40, 27 and 125 °C. At the crossings it read +6.95% with ss transistors, HBT wcs and bcs passives (slow_passives_fast) and -5.25% the other way round (fast_passives_slow), against the ±3% that the trim must hold. An AC run of the tank-to-base ratio at 8 GHz gave 0.298 at tt, 0.280 and 0.315 at those two crossings, with -3.1% from the cap corner alone and -2.8% from the HBT corner alone. The coupling pair was 6 and 8 fF of cmim, and from the AC ratio the base node carries about 6 fF more from the follower and its bias resistor. That part follows the HBT corner and not the cmim corner, and at a third of the divider it moved the ratio whenever the two corners were crossed.

The coupling and shunt capacitors are now 18 and 37 fF, so the device part is about a tenth of the divider, and the AC ratio moves by -2.1 and +1.8% at the same crossings. R_t went from 23.1 to 22.9 µm to centre the trip again. The amp bench now gives +2.23% at slow_passives_fast and -1.93% at fast_passives_slow (`signoff sim crossings/crossings.toml amp --corner NAME`, schematic). Each tank node now carries about 13 fF of the detector instead of about 4 fF. We estimate that this lowers the tank by about 40 MHz (9 fF on some 790 fF a side). The tuning bench has not been run with it.
