# charge_pump: the dummy node could not carry the idle source

The pump first steered each idle 80 uA source into one dummy node held at vtune by a 10 uA follower.
While up was high, the down source still ran into that node, the follower could not supply 80 uA, and
the node fell to 5 mV (it rose to 1.18 V while dn was high). Each idle source now runs into the opposite
rail through its own switch. The idle source nodes then sit near 0.72 V (up) and 0.48 V (down), so the
vtune switches see about 0.5 V of reverse gate drive and leak under 0.4 nA at 125 C. The cost is a
charge of C (V_idle - vtune) at the start of each pulse, which moves the pulse charge with vtune.
