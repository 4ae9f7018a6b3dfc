# vco: band steps doubled at the carries of the bank code

A sweep of all 32 bands at 0.6 V showed steps of 46 to 50 MHz on the least significant bit but 64 to 70 MHz where a carry reached bits 2 to 4, so the overlap of those pairs fell well below the others.
A least-squares fit of the tank capacitance against the five bits gave 3.73, 4.11, 4.33, 4.45 and 4.50 fF per unit from bit 0 to bit 4, which is a binary weight less a fixed 0.82 fF per bit.
The fixed part comes from the pull-up and pull-down devices, which are the same size on every bit, and from the plate edges of the smallest capacitors.
Each bank capacitor was lengthened by 0.33 um (about 2 fF per side), so every bit now carries the same offset that the smallest bit lost.
