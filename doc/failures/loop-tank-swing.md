# Loop bench: the tank swings lower in the loop deck than in the oscillator decks

With the same band and tail codes, the whole-loop deck's tank runs at a lower swing than the oscillator deck that trims the tail, measures the sampling Kvco and sets the swing of the detector decks. The comparison's model therefore takes A and Kvco at a swing that the loop does not have.

| Corner (commit 4755979, schematic) | Oscillator deck with the sspd sampling, two Kvco points | Loop deck, restart after the step (20 and 170 ns) |
|---|---|---|
| tt | 0.908 and 0.910 V | 0.840 and 0.839 V |
| slow | 0.900 and 0.902 V | 0.843 and 0.840 V |
| fast | 0.910 and 0.911 V | 0.841 (at 170 ns) |

The swing is half the peak-to-peak of the differential tank voltage over one reference period (`oscillator.swing`), read from the kvco_sampling and restarted_leg raw files of `signoff sim signoff/sspll.toml loop --corner CORNER`.

Two parts were found by reading the kept raw files. First, neither deck has settled when it is read. The loop deck's swing falls from 0.893 V at the first leg's start to 0.845 V after 27 ns and 0.839 V at the end of the restart, and the sampling Kvco deck's swing also still falls when it is read. In a hand run with every vector written, whose figures are not kept, the thermal node of a core HBT (xvco.xq_p.t) settled on the same time scale as the swing, so the HBTs' self-heating is one likely part. Second, at equal times from the start the loop deck still runs about 4 % lower (0.871 against 0.914 V at 2 ns at tt). A rerun of the kvco_sampling deck by hand at the loop's 3 ps step, whose figures are not kept, pointed away from the time step. The bias nodes i_vco, i_gm and i_div0 agree within 1 mV between the two decks' operating points. What sets the 4 % was not found.

At tt the transistors' periods give a Kpd 4.6 % below the step's, in line with the lower swing. At slow and fast the Kpd agrees within 2 % and the transistors' Kvco is 9 % and 15 % below the sampling deck's (failure note "Loop bench: the model's step response against the transistors at tt", eighth attempt). Every loop row is met, so the loop bench was not changed for this. The fix belongs to the oscillator decks (a read after the swing has settled, or a start from the oscillating state) and to the tail trim, which reads the same unsettled swing.
