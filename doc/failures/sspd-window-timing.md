# sspd: Gm window share moved with the corner

The pulser window was first the output of a nor3 of ref_clk, track and ss_en_b. Its rising output goes
through three series PMOS, so at slow it opened 425 ps after the falling edge of ref_clk and closed
137 ps after the rising edge, and D fell to 0.43 (0.50 at fast). It also kept the transfer switch
closed 46 ps into the next tracking phase at slow. The transfer switch now takes the nor3 output
directly, so it opens before the samplers track again, and the output window is a nand3 of track_b and
ref_b, with both edges through inverters. A second part of the spread was charge that scales with the
held voltage: the out node sits at vtune less the switch drop in the window and at the follower level
outside it, and its 15 fF moved that charge at every switch-over (about 4% of D at fast with a 20 uA
follower). The follower now runs at 60 uA, and D reads 0.476, 0.484 and 0.487 at slow, typical and fast.
