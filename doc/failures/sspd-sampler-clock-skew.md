# sspd: skew between the sampler and dummy clocks

Sampler and dummy switch together only if track and track_b cross at the same time at both edges.
track comes through a pass gate and track_b through an inverter, and a weak cross-coupled pair
pulls the two middle nodes into step. The first sizes gave 18 ps between the fall of track and the
rise of track_b at tt (sspd bench, clock_skew_ps), because the pass gate was slower than the
inverter and the sampler gates carry their channel charge when they turn off. A pass gate of twice
the width brought the sampling edge to 1 ps and left 14 ps at the other edge. The inverter that
makes track_b's middle node now has a pmos of 7.5 um, so that its rise keeps up, and the design deck
reads 2 ps and 0.2 ps at the two edges at tt. The sspd bench reads 3.9, 5.5 and 3.4 ps at tt, slow and fast, so slow is still 0.5 ps over the
5 ps that the plan allows.
