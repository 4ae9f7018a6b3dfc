# Loop bench: no operating point at some tune voltages

The first transistor loop runs found an operating point at vtune = 0.600 V and none at 0.632 V, with every other line of the deck the same. ngspice's gmin stepping, source stepping and transient operating point all failed, each reporting trouble at the bias core's Q1, and starting guesses for the bias core alone made it worse. The deck has several hundred nodes, latches and flip-flops held by .ic, and HBT thermal nodes, and Newton's method from ngspice's own start lands in a different place for small changes. The fix was to solve the operating point once on the open-loop deck (retrying with bias guesses and longer iteration limits if needed) and to give every later run a .nodeset of all its node voltages. Each later operating point then converges at once, in about 7 s instead of 50 s.
