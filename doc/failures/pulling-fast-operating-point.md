# Pulling bench: no operating point at fast

In the whole sign-off run after the block repairs were merged, the pulling bench stopped at fast. Its operating-point deck (the tuning deck with the sspd enabled and vtune held by a source) failed Newton's method, gmin stepping and source stepping, and only ngspice's transient operating point gave a point. Every named node of the coarse run was forced with .ic from that point, and the coarse run then stopped at its first time step ("timestep too small", trouble with the bias core's xq1). The transient operating point ends after a fixed simulated time, so its end state need not be a DC solution. We did not check which bias node was off its DC value.

The bench now switches ngspice's transient operating point off in every run, so a point that fails ends the run with an error. The operating point is tried with no aid, then with the tuning deck's operating point at the chosen band and tail as the guess, and then with the bias core's nodes taken from ptat_bias solved alone at the corner and with source stepping in 100 fixed steps.

In `signoff sim signoff/sspll.toml pulling --corner fast` (schematic, band 21, tail 14) the first two tries failed and the third found the point with dynamic gmin stepping. The coarse and fine runs then started from it without trouble, and the bench printed 0.413 MHz/rad at a lock point of -140.3 deg.
