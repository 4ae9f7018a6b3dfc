# ref_slicer: integrator offset moved the duty

The duty loop compares the average of ref_clk with half the supply in a five-transistor integrator. With a short, wide NMOS load (2 µm by 1 µm) at 1 µA, the diode side sat at 0.26 V while the output (ctl) sat at 0.63 V, and drain-induced barrier lowering in weak inversion gave the output side 40% more current. The loop settled with the average 16 mV above half the supply, and the duty read 51.5% at tt. A long, narrow load (0.5 µm by 4 µm) runs in moderate inversion with its diode near 0.42 V, close to ctl, and the offset at the operating point fell to 3 mV (0.25% of duty).
