# Loop bench: reference-to-ref_clk delay still drifting in the restarted leg

The restarted leg takes the slicer's state from the first leg's snapshot, but the slicer's duty loop settles over about 100 ns and the first leg lasts 32 ns. Its slow nodes start the first leg from a run of the slicer alone, whose bias comes from ptat_bias with plain transistor loads in place of the other blocks. In the closed deck the duty loop then moves on (ctl by about 4 mV over the first leg), and the delay from the reference's falling zero crossing to the sampling edge keeps drifting through the restarted leg: 358.9 ps at its first edge and 362.0 ps at its last in the fourth trial at tt.

| Run | ref_drift_ps over the last 20 periods |
|---|---|
| third trial (first leg's edges drifting 52 ps) | 0.76 |
| fourth trial | 1.80 |
| fifth trial (restart probe) | 1.79 |

A settling run of the slicer loaded with ref_clk's real neighbours (the sspd, the pfd's input inverter and the logic's inverter) in place of 60 fF gave the same duty-loop state (ctl 0.6349 V against 0.6347 V) for 65 s more CPU, so the load is not the cause and that run was not kept. The row stays unmet at 1.79 ps at tt, and the same bench gave 1.62 ps at slow and 1.16 ps at fast. Settling the duty loop in the closed deck would take a first leg of about 100 ns, which the CPU row does not allow.

The figures come from `signoff sim signoff/sspll.toml loop --corner tt` (and `--corner slow`, `--corner fast`) on the schematic, in trials of this bench on the loop branch.

## Cause and fix

The drift did not come from the load or the bias. The slicer-alone run gave each slow node as its mean over the last four periods, and the averaging node carries a ripple of about 16 mV at the reference rate, so at the phase at which every run starts it was 16 mV off. The duty loop then integrated that error through both legs. The slow nodes now start at their values at the start phase of the reference, read at the same phase in the slicer-alone run, and the same bench gave 0.26, 0.65 and 0.01 ps at tt, slow and fast (commit 56a45bf, schematic).
