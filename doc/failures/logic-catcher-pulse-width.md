# sspll_ctrl: the pump-pulse latch misses pulses shorter than about two gate delays

The catcher of each pump output is now a NAND set-reset latch, cleared after the two-flop synchroniser, in place of a kit flip-flop clocked by the pulse. The catcher bench maps it with Yosys onto the kit's cells (an input inverter, two sg13g2_nand2_1 and four sg13g2_dfrbpq_1 with their gates) and feeds it 28 pulses of 20 to 300 ps through 100 Ω with 10 ps edges. The latch holds only a pulse that lasts until its own feedback gate has switched. In the waveforms of the tt and fast runs every first pulse of an interval shorter than the narrowest width below was lost and every longer one was seen.

| Corner | Intervals missed of 28 | Narrowest pulse that sets the latch |
|---|---|---|
| tt | 12 | 70 ps |
| slow | 15 | 98 ps |
| fast | 7 | 52 ps |

These are from `signoff sim signoff/sspll.toml catcher --corner X` on this branch, with the bench as committed (5 ps bisection step). The runs took 1.4, 1.3 and 1.4 CPU minutes at tt, slow and fast.

## Attempts

1. The latch as synthesis maps it (inv_1, two nand2_1), the figures above. The row catcher_missed stays unmet at every corner.
2. A NAND latch with an sg13g2_inv_4 on the pulse and an sg13g2_nand2_2 as the set gate, in a scratch bisection deck with the same source and loads (run by hand on this branch, not kept): 56, 78 and 42 ps at tt, slow and fast.
3. A NOR latch of two sg13g2_nor2_1, set directly by the pulse, in the same scratch deck: 58, 78 and 42 ps.

The kit's Liberty gives 80 to 185 ps as the minimum pulse on any latch gate or flop reset, so no kit cell used as a pulse-triggered element does better. A 20 ps pulse at slow is shorter than one gate delay there, and we found no arrangement of kit cells that holds it. Note that the pump itself gives whole pulses: pfd_dz holds each one in its own latch until the PFD reset, and its narrowest pulse in the pfd bench is 117 ps at tt, above the 70 ps that this latch needs there. The row is listed as unmet with its best figure (7 intervals at fast, 12 at tt).
