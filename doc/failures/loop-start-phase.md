# Loop bench: start phase measured from the wrong lock point

The loop bench first set the reference delay so that the tank phase at the first sampling edge was 10° after a rising zero crossing. The sspd bench then showed that the held voltage crosses zero at −176° of tank phase at typical (61 ps after the ref_clk edge at the sampler), because the sampling switch turns off well after ref_clk crosses half the supply. A start at +10° was therefore about 186° from the lock point. The loop bench now runs the sspd bench's own measurement at the same corner first and places the first sampling edge 10° after the lock point that it finds. The start phase actually reached is printed as start_phase_deg, measured against the settled phase of the run itself.

## Start phase against the settling periods' lock point

The start phase is now taken against the lock point of the restart's four settling periods, and it is a signed figure: a first edge that lands before the lock point prints a negative angle. The loop bench lists it in its as_printed entry, so that both ends of its 7° to 13° window judge it as printed. In the .ci/run of commit 6e9499e it read −7.0° at tt, −18.7° at slow and 9.24° at fast, because the restart sat 20° and more from lock at tt and slow. With the restart at the lock point (commit 1566129, `signoff sim signoff/sspll.toml loop --corner tt` and `--corner slow`, schematic) it read 9.69° at tt and 7.32° at slow. At slow the tank ran 0.2 to 0.7 MHz slow through the settling periods, so the phase had fallen 2.7° below the restart's value by the step.
