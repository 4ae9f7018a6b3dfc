# vco: collector-emitter voltage above vce_max at the top tail code

With the first bias (bases at 0.73 of vdd15 through 10 k, no shunt across the tank) the fast corner at tail code 31 swung 1.74 V peak differential on band 0, and the collector-emitter voltage of the off transistor reached 2.06 V against the model's vce_max of 1.6 V.
In a cross-coupled pair the base of the on transistor cannot rise more than about 1 V above its own collector, so the highest collector-emitter voltage is close to the peak differential swing whatever the base bias, and the base current through the 10 k resistors pulled the tail node down by another 0.3 V.
The base resistors were cut to 2 k and the bias raised to 0.87 of vdd15, which removed the extra drop, and a 1.7 k rppd across the tank lowered the swing per milliampere, so the 0.9 V trim now falls near tail code 17 and code 31 tops out near 1.45 V.
The design bench now reads 1.57 V on band 0 at code 31 at the fast corner (benches/vco_tb.sp with the fast lines, schematic), the worst case we found.
