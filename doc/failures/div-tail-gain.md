# div_cml2: latch with a common tail did not divide

The first master-slave latch had a tail mirror under the clock pair, 0.25 V of swing and its pairs at about 50 µA/µm. In the schematic it never divided, even with a ±0.33 V clock at 1 GHz, and the output decayed to the balanced point within a few cycles. The latch loop gain is roughly the swing over the overdrive, which was close to 1 at that current density, and the three-high stack under a 1.14 V supply left no room for more swing. We removed the tail and made each clock transistor a mirror of the i_div diode, biased through its coupling resistor. That frees about 0.25 V for the loads, so the swing could rise to about 0.3 V and the loop gain well above 1.
