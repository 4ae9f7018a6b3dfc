# Loop bench: no operating point for the closed loop at fast

In the sign-off rehearsal the closed-loop deck at the fast corner found no operating point by Newton's method from the node voltages of its solved neighbour (the closed deck at 0.6 V), nor by gmin or source stepping. ngspice then fell back to its transient operating point, which was still running after 78 minutes, so the bench ran out of time and gave no figures at fast. The open-loop runs at fast converged, and so did both decks at tt and slow.

The closed deck no longer solves an operating point of its own. The first closed leg forces every named node with .ic from the open deck's converged operating point, and the restart forces every named node from the first leg's snapshot, so only device-internal nodes are solved. The transient operating point is switched off in every loop run (optran with a zero step), so a point that fails ends the run with an error at once. In `signoff sim signoff/sspll.toml loop --corner fast` (schematic) the first leg and the restart, both with ss_en high, converged by Newton's method without gmin or source stepping. At slow the restart needed dynamic gmin stepping, which completed.
