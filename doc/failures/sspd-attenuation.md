# sspd: attenuator gave half the planned swing

The first attenuator nodes swung only 0.11 V peak per side against the 0.18 V planned, and the hold
nodes followed them with a visible lag. The 500 kohm rppd that sets the DC of each attenuator node was
970 um long, and its substrate capacitance (about 40 fF) sat on the node beside the 50 fF hold capacitor.
The 6 um switches at a 0.45 V level also had too little overdrive, so Ron against 50 fF was near 15 ps.
We now use a 150 kohm rppd (290 um), 10 um switches at a 0.35 V level with the pedestal taken back, and a
50 fF series capacitor, which gives about 0.33 V peak differential on the hold capacitors and
0.29 V at the pair gates at typical.
