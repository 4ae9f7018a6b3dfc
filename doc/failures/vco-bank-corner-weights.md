# vco: band steps at the carries grew at the fast corner

The tuning bench at fast (`signoff sim signoff/sspll.toml tuning --corner fast`, schematic) gave a largest band step of 68.2 MHz, from band 7 to band 8, where the least significant bit stepped 50 to 59 MHz.
The steps at the carries into bits 2, 3 and 4 were 64, 68 and 65 MHz, so a carry set the search tolerance and cut the reach margin to 4.1 MHz.
A least-squares fit of the tank capacitance on the five bits gave 7.56 fF per unit for bits 0 and 1 and 8.06 fF for bit 4 at fast, against 8.66 to 8.90 fF at tt.
The fixed 0.33 µm that every bank capacitor carried had been sized at tt for the pull-down and pull-up devices, which were the same on every bit, and at fast it no longer matched them.

Bit n is now 2^n copies of one cell (capacitors, switch and pull-down), so the parasitics of the cell scale with the bit at every corner.
The pull-up stays one per bit, because a trial with 2^n pull-ups per bit lowered the swing on band 0 at fast and tail code 16 from 0.912 V to 0.827 V, from the 31 pull-ups that an all-off bank hangs on the tank.
A trial that scaled only the pull-downs and kept the old capacitor lengths gave carry steps of 6 to 19 MHz at fast, because the lengths still carried the offset that the pull-downs no longer needed.
Every bit now uses copies of the least significant bit's capacitor, shortened from 2.09 to 1.99 µm, and the fixed capacitor is trimmed to 12.24 µm square to keep the range centred.
The tuning bench at fast then gave 54 to 58 MHz at the carries near the top of the range next to 57 MHz on the least significant bit, and a largest step of 58.1 MHz (`signoff sim signoff/sspll.toml tuning --corner fast`, schematic).
