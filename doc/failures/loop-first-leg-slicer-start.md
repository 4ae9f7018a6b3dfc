# Loop bench: sampling edges drifted through the first leg

The second trial at tt started the first leg's reference at 139° and moved ref_in and the slicer's coupled input n1 down by the drop from the peak, but not the inner plate of the coupling capacitor (xcin.1). That plate stayed at the peak's 0.4 V, so at the first step the capacitor pulled n1 down by the drop a second time. The sampling edges came 170 ps early and settled with the input's 8 ns high-pass: 0.660, 0.743, 0.780, 0.800, 0.812, 0.819, 0.823, 0.826 and 0.828 ns after each whole reference period. The loop chased the moving edge, the tank phase at the last four edges ran from −136° to −104°, and the fitted vtune (0.6227 V) and lock point (−117°) came from a loop that had not settled.

The third trial moved ref_in, the inner plate and n1 together (n1 by 0.97 of the drop). The first edge was then 49 ps late and settled from 0.867 to 0.815 ns, which still moved the tank phase at the edges from −24° to −162° over the leg, and the lock point read −156°.

The slicer and ref_in now start the first leg from the open-loop run one reference period in, at the same reference phase, so every slicer node, the capacitor's plates included, comes from a running slicer.

The figures come from `signoff sim signoff/sspll.toml loop --corner tt` on the schematic, in trials of this bench on the loop branch.
