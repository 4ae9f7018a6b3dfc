# Loop bench: restart started 14.7° after the lock point

The fourth trial at tt (the slicer started from the open-loop run) restarted with the reference moved 4.10 ps, which should have put the first sampling edge 10° after the first leg's lock point of −164.8°. It came at 14.7°. In the restarted leg the tank crossed zero 1.95 ps earlier than in the first leg after the same snapshot, a step of about 5.6° of tank phase.

The step comes from the coil. Its current is set by the operating point, so the tank nodes are forced to the snapshot's values less the coil's own inductor voltage, which at the snapshot is 129 mV of common mode (2f ripple) and no differential. The capacitors' inner plates keep the snapshot's values, and when the nodes are released they pull the tank up, unevenly on the two sides: the difference stepped from −84 mV to +8 mV in the first 25 fs.

A 0.2 ns probe of the same restart now measures the step before the long leg, and the reference moves with it.

The figures come from `signoff sim signoff/sspll.toml loop --corner tt` on the schematic, in trials of this bench on the loop branch.
