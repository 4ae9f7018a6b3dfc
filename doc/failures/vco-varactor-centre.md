# vco: tuning curve steepest above 0.6 V

With v_varbias at 1.071 V (tt), the loaded oscillator on band 13 at tail code 16 tuned 125, 160, 183, 202, 214 and 204 MHz/V over the six 0.1 V steps from 0.3 to 0.9 V, so the curve was steepest near 0.75 V and the reach below 0.6 V was 47 MHz against 61 MHz above it (design run of the tuning deck, schematic, tt).
An AC run of the varactor alone behind its 380 fF coupling capacitor and 20 kΩ bias resistor put the small-signal C-V midpoint at 0.675 V, and the swing of the running tank moves the large-signal midpoint further up.
The gate of the varactor sits at v_varbias, which is the threshold replica's gate-source voltage above v_preset, so the midpoint lies above 0.6 V by the replica's overdrive and by the distance from threshold to the middle of the C-V curve.

We first tried moving the varactor's own threshold with its length, at the same area.
At 0.3, 0.2 and 0.13 µm the small-signal midpoint stayed between 0.65 and 0.7 V and the off-state capacitance rose from 10 fF to 12.7, 15.4 and 19.7 fF per side from gate overlap, so the tuning range would shrink with no gain in symmetry.

We then lowered the varactor's gate bias in an exploration deck, with an ideal source in series with the two bias resistors (not a bench, and not part of the design).
A shift of 0.10 V gave 53.8 MHz below and 57.2 MHz above 0.6 V on band 13 at tt, and 0.15 V gave 56.6 and 51.8 MHz, so about 0.12 V centres the curve.
A shift of that size cannot be made inside the vco without drawing current from v_varbias, whose replica runs at 5.1 µA, or without a level shifter whose noise would sit on the varactor gate.
The fix therefore belongs to ptat_bias: v_varbias must come down by about 0.12 V, to about 0.95 V at tt.
Until it does, Kvco differs above and below 0.6 V and the local slope at lock depends on where in the tune window the chosen band locks.

The shift was later built in ptat_bias as a replica string of its own and run on the loop, which it did not pass (failure note "Loop bandwidth over the corners: varactor centre and detector gain", attempts 6, 7 and 10).
