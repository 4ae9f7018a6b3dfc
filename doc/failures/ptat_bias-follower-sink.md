# ptat_bias: preset follower sink taken from the amplifier tail

The first preset follower took its sink from nbt, the gate of the error amplifier's tail mirror. nbt sits near 0.31 V at tt, so that mirror works in weak inversion, and with 0.6 V across the sink against 0.31 V across xmnt the sink carried 15.6 µA where 10.4 µA was meant. The follower then ran at 1.5 times the replica's current density and v_preset read 581 mV against 599 mV on the string (op of ptat_bias with diode loads at tt, schematic). The sink now has its own diode, xmsd, fed by xmp9 from vg with l = 2 µm on both sides, and carries 11.0 µA. v_preset reads 609 mV at tt, 606 mV at slow and 611 mV at fast in the bias bench. The remaining 5 to 12 mV comes from the follower's drain sitting at vdd15 against the replica's 0.47 V.
