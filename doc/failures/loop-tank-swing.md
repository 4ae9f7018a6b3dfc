# Loop bench: the tank swings lower in the loop deck than in the oscillator decks

With the same band and tail codes, the whole-loop deck's tank runs at a lower swing than the oscillator deck that trims the tail, measures the sampling Kvco and sets the swing of the detector decks. The comparison's model therefore takes A and Kvco at a swing that the loop does not have.

| Corner (commit 4755979, schematic) | Oscillator deck with the sspd sampling, two Kvco points | Loop deck, restart after the step (20 and 170 ns) |
|---|---|---|
| tt | 0.908 and 0.910 V | 0.840 and 0.839 V |
| slow | 0.900 and 0.902 V | 0.843 and 0.840 V |
| fast | 0.910 and 0.911 V | 0.841 (at 170 ns) |

The swing is half the peak-to-peak of the differential tank voltage over one reference period (`oscillator.swing`), read from the kvco_sampling and restarted_leg raw files of `signoff sim signoff/sspll.toml loop --corner CORNER`.

Two parts were found by reading the kept raw files. First, neither deck has settled when it is read. The oscillator deck with the sspd sampling, rerun by hand at tt from the bench's kvco_sampling deck with vtune at 0.675 V, the loop's 3 ps step and every vector written, falls from 0.929 to 0.902 V over its 8.5 ns, and the loop deck's from 0.893 V at the first leg's start to 0.845 V after 27 ns and 0.839 V at the end of the restart. The thermal node of a core HBT (xvco.xq_p.t) starts from the operating point without oscillation at 6.5 K in the oscillator deck and 5.9 K in the loop deck, and falls to 3.8 K after 8 ns and 3.4 K after 27 ns, so the self-heating settles on the time scale of the swing. Second, at equal times from the start the loop deck still runs about 4 % lower (0.871 against 0.914 V at 2 ns at tt). The bench's own kvco_sampling deck rerun by hand at 3 ps instead of 2.5 ps gave 0.907 V against 0.908 V for its first point, so the time step is not the cause. The bias nodes i_vco, i_gm and i_div0 agree within 1 mV between the two decks' operating points. What sets the 4 % was not found.

At tt the transistors' periods give a Kpd 4.6 % below the step's, in line with the lower swing. At slow and fast the Kpd agrees within 2 % and the transistors' Kvco is 9 % and 15 % below the sampling deck's (failure note "Loop bench: the model's step response against the transistors at tt", eighth attempt). Every loop row is met, so the loop bench was not changed for this. The fix belongs to the oscillator decks (a read after the swing has settled, or a start from the oscillating state) and to the tail trim, which reads the same unsettled swing.
