# ref_slicer: slow output edges

With three restoring stages after the first stage, tapered by about 2.5, ref_clk fell in 68 ps at tt into the 30 fF wire estimate, 40 fF of routing to the loads and the load gates. The first stage gives edges of about 450 ps at 250 MHz, and each later stage only sharpened them by 2 to 3 times, so the driver's input edge, not the driver's strength, set the output edge. Six inversions with a taper near 3 and a wide pmos in the predriver (its rising edge sets the fall of ref_clk) brought the fall to about 40 ps at tt in the design deck.
