# pfd_dz: the catch flop set the narrow zone

In the first pfd_dz the dead-zone filter clocked a kit flip-flop (sg13g2_dfrbp_1, data high), and the flop was meant to hold the pump pulse until the PFD reset. At tt a filter output of 100 ps clocked nothing, so the narrow zone read about 270 ps instead of the 160 ps the filter was sized for. The flop needs a clock pulse of roughly 100 ps or more before its slave latch flips, so its own gate delays set the zone and spread with the MOS corner. We replaced it with a NAND set-reset latch, set by the filter and cleared by the PFD reset. A first latch drove the output inverter (sg13g2_inv_4) from its feedback node, resolved slowly and gave a 3 ps runt on up at the edge of the wide zone. With a small inverter between the latch and the output stage the latch settles in a few gate delays, and the narrowest pulse in the pfd bench is 117 ps at tt.
