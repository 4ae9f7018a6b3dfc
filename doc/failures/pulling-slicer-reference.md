# Pulling bench: ref_clk from the slicer

The pulling bench now takes ref_clk from ref_slicer, biased from ptat_bias's i_slc and fed by a
250 MHz sine of 0.8 Vpp through 50 ohm, as the loop is. The sine's phase steps from one point to
the next over the middle half of the period before the new point's sampling edge, and the slicer's
duty loop is settled in a run of its own (75 periods at the same reference frequency and start
phase) whose slow nodes start each pulling run.

Two faults stopped the first runs. The bench's cell list in the sign-off configuration lacked
ref_slicer, so every run stopped at its operating point with an unknown subcircuit. At slow the
fine run then stopped at its last read: the run ended 0.5 ns after the last asked fall plus the
1 ns quiet offset, but ref_clk falls later than the sine by the slicer's delay, and the last read
found no rising tank crossing after its quiet point. The run now ends 1.5 ns after that point.

With the follower sspd, `signoff sim signoff/sspll.toml pulling --corner CORNER` (schematic)
reads the figures below. The sspd before the followers gave 0.198, 1.111 and 0.230 MHz/rad with an
ideal 50% reference.

| Corner | Band, tail | Lock point | Pulling |
|---|---|---|---|
| tt | 13, 17 | -1.9 deg | 0.045 MHz/rad |
| slow | 5, 21 | -131.3 deg | 0.045 MHz/rad |
| fast | 22, 14 | 98.1 deg | 0.137 MHz/rad |

The tt and fast runs ended before the end margin was widened; the slow run is after it.
