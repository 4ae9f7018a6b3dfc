# out_buffer: duty error at the centre code

With the first trim DAC the buffer gave 50.58 % duty at code 8 at tt and 50.98 % at slow, where the centre code should give 50 %. The fixed centre current on mid_n came from a mirror hung straight on the node, while the trim currents on mid_p passed through switches, so the two first-stage outputs saw different drain capacitance and the mirrors ran at different drain voltages. The centre current now passes through a switch of the same size as the bit 3 switch, held on from bias1, and three grounded dummy switches copy the idle trim switches onto mid_n. The first stage was resized in the same step (0.8 mA tail, 350 Ohm loads). Code 8 then gives 50.00 % at tt and fast and 49.96 % at slow in the buffer bench (schematic).
