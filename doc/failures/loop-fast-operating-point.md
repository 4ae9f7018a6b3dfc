# Loop bench: no operating point for the closed loop at fast

In the sign-off rehearsal the closed-loop deck at the fast corner found no operating point by Newton's method from the node voltages of its solved neighbour (the closed deck at 0.6 V), nor by gmin or source stepping. ngspice then fell back to its transient operating point, which was still running after 78 minutes, so the bench ran out of time and gave no figures at fast. The open-loop runs at fast converged, and so did both decks at tt and slow. Not fixed yet: the next step is to start the closed loop from the last open-loop run's own node voltages at the snapshot time rather than from a separate operating point, and to turn ngspice's transient operating point off so that a failed point moves on to the next aid at once.
