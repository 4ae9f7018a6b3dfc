# ref_slicer: no operating point with its loads

The slicer bench with ptat_bias, the sspd and pfd_dz as loads stopped at the operating point (gmin and source stepping both failed) at slow, and at tt after some resizing. In DC the duty loop drives ref_clk to exactly half the supply, so the flip-flops and latches on ref_clk see a clock at mid-rail and have no defined state. We did not find a change to the slicer that keeps the loop and gives ref_clk a rail in DC. The bench now holds the first stage input 0.25 V above balance for the operating point only (.ic), which starts ref_clk high, and gives the ptat_bias core its typical voltages as starting guesses (.nodeset). The whole-loop deck will meet the same trap wherever the slicer drives flops from its operating point.
