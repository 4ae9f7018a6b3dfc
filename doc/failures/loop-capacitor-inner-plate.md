# Loop bench: C1 kept its old charge after a corrected start

In the same trial the first leg forced c1top to the 0.633 V preset, but C1 was back at 0.600 V 25 fs into the run. The kit's cap_cmim puts a 55 mΩ resistor in front of the capacitor, and its inner node (xc1a.1 and so on) holds the charge. It was forced from the open deck's operating point at 0.600 V, and it won.

Every correction of vtune or C1 now moves the inner plates of C1 and C2 with c1top and vtune. Any node forced from a snapshot keeps the inner plates of every other kit capacitor too, so their charge is the snapshot's.

The figures come from `signoff sim signoff/sspll.toml loop --corner tt` on the schematic, in trials of this bench on the loop branch.
