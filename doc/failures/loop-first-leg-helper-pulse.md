# Loop bench: helper pump fired before the first reference edge

The first trial of the closed first leg at tt delayed the reference by 3.46 ns, holding it at its peak, so that the first sampling edge would land on fdiv's second rising edge. fdiv's first edge came at 0.77 ns with no reference edge near it, so the dead-zone PFD raised dn for 3.57 ns. vtune fell from the 0.633 V preset to 0.40 V, and after eight periods the loop had not pulled in (7.9888 GHz at 0.570 V in the last period). The fit over those periods gave 75 MHz/V and a vtune of 0.725 V for 8.000 GHz, far outside the fitted range, so the restart was abandoned.

The reference now starts without a delay, at a phase between its peak and 150° chosen so that its first falling zero crossing puts the sampling edge on fdiv's first edge. The slicer's coupled input and ref_in start from the open deck's operating point, moved down by the drop from the peak to that phase.

The figures come from `signoff sim signoff/sspll.toml loop --corner tt` on the schematic, in trials of this bench on the loop branch.
