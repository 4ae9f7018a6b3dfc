# ref_slicer: no operating point at the crossings

The first crossing runs of the slicer bench stopped at every one of the four crossings with "Transient op failed, timestep too small". The first Newton iteration already gave NaN in the bias core's npn13G2 (the VBIC temperature limiter reported a NaN), and gmin and source stepping then failed. The typical bias voltages that the bench gives as .nodeset, which the slow corner needs, were the cause at the fast crossings: without them the transient operating point converged at fast_hot_low and fast_passives_slow. At slow_cold and slow_passives_fast it converged with neither the typical guesses nor none, and did with a 1 TΩ shunt from every node to ground (.option rshunt=1e12, 1 pA per volt). Guesses from the bias core solved alone at the corner did not help at slow_cold.

The bench now tries three aids in turn when, and only when, ngspice reports that the operating point failed: the typical guesses, no guesses, then the typical guesses with the shunt. Each attempt is a deck of its own (slicer, slicer_aid1, slicer_aid2) in the run folder, and the log names the aid that was used. The tt, slow and fast runs take the first aid as before.
