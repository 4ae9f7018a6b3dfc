# Divider chain: operating point and start state

The first chain deck stopped at the operating point ("timestep too small"), and a deck with only the CML stages sat at the balanced point with no output. A perfectly symmetric latch driven by a symmetric clock never leaves its metastable point in a noiseless simulation, and the storage loops inside sg13g2_dfrbp_1 have no unique DC solution. Every bench must therefore set the storage nodes with .ic.

Our first start states set every latch to ideal logic levels (the chain treated as if it had no delay). They never glitched, but the first fdiv edge landed up to 50 ps away from where the later edges fell, because the real chain has about 0.7 ns of delay and several stages are mid-transition at any tank crossing. Sampling only the storage nodes of the running chain brought that to 17 ps, but an fdiv edge already on its way through the flip-flop output and buffer then came out up to 275 ps early. We now take 76 nodes (every latch, coupling and gate node, and the flip-flop and buffer internals) from the running chain, sampled at a rising tank crossing once it has settled, and every first edge lands within 1 ps of the steady edges.
