# Loop bench: start phase measured from the wrong lock point

The loop bench first set the reference delay so that the tank phase at the first sampling edge was 10° after a rising zero crossing. The sspd bench then showed that the held voltage crosses zero at −176° of tank phase at typical (61 ps after the ref_clk edge at the sampler), because the sampling switch turns off well after ref_clk crosses half the supply. A start at +10° was therefore about 186° from the lock point. The loop bench now runs the sspd bench's own measurement at the same corner first and places the first sampling edge 10° after the lock point that it finds. The start phase actually reached is printed as start_phase_deg, measured against the settled phase of the run itself.
