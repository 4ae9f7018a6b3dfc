# amp_detect: TRIM on the running tank ended in AMP_FAIL at slow

Every bench used to trim the tail by reading the tank's differential swing within 2 ns of a kicked start, and the model's cold start compared that early swing table with amp_detect's trip on a clean differential sine. Neither ran amp_detect on the oscillator. The model bench now replays the sequencer's TRIM on the running, loaded tank (`bench/trim.py`), with clk_logic at 62.5 MHz, the tail code from kit buffers, vtune held by the loop filter's preset and the decisions read where sync2 hands them to the sequencer. On the circuit of commit 77deac9 the replay at slow (band 5, TRIM_SETTLE 16, `signoff sim signoff/sspll.toml model --corner slow`, schematic) read amp_high low at every step:

| Step | Trial | Code on the tank | amp_high | Settled swing |
|---|---|---|---|---|
| 0 | 16 | 16 | low | 0.733 V |
| 1 | 24 | 24 | low | 0.933 V |
| 2 | 28 | 25 | low | 0.956 V |
| 3 | 26 | 25 | low | 0.956 V |
| 4 | 25 | 25 | low | 0.956 V |

TRIM ended in AMP_FAIL at the clamp, and the cold start with these decisions never locked. The same bench's clean-sine trip at slow was 0.886 to 0.899 V.

## Causes

1. The tank's common mode carries a second harmonic of about 0.3 V peak to peak that dips near each crest. Each follower sat on one tank node with its hold capacitor to ground, so it read the node's own crest, which lies below half the differential peak. On the tank the detector tripped about 8 % above its clean-sine trip.
2. The tail current settles once the tank oscillates. The DAC's gate line (about 215 unit gates on a diode of two units at 50 µA) relaxes to a current about 4 % below the operating point's, so a swing read 2 ns after a kick was about 4 % high.
3. At slow the clamp at 25 left no code above the swing that the detector needed.

## Attempts

1. Hold capacitor on a common-mode tap (two 9 fF capacitors from the tank nodes, 25 fF to ground) whose resistor went to ref_det, as the bases' resistors do, with two followers a side and four replicas (commit 654446c). In scratch runs that were not kept, the charge that the hold capacitor takes at every crest then reached the threshold string and the OTA, and the threshold drifted through each TRIM step.
2. The tap's resistor to ground. In scratch runs that were not kept, the detector now tripped lower on the running tank than on a clean sine, by more at slow than at fast, so the 25 fF tap passed too much of the common mode.
3. The tap capacitor at 37 fF and R_t at 21.6 µm (commit 3e07f12). This is the present circuit.

The other two causes were mended beside it. i_vco is 200 µA into a diode of eight units (ptat_bias and vco), so the tail settles about four times faster at the same current, and TRIM_SETTLE came down from 16 to 4 logic cycles. TAIL_MAX went from 25 to 26, because the tap loads the tank. The tuning bench gives 1.55 V of V_CE at code 26 at fast, below the 1.6 V of vce_max.

## Result

The model bench replays TRIM at every corner in the .ci/run of commit e9a032b (schematic):

| Corner | Band | Codes visited | Code picked | Swing at the code below, read low | Swing at the picked code | Swing at TAIL_MAX over the picked swing | Cold start (model) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 16, 24, 20, 18, 19, 19 | 19 | 0.888 V | 0.918 V | +20.6 % | 11.4 µs |
| slow | 4 | 16, 24, 20, 22, 23, 23 | 23 | 0.880 V | 0.905 V | +8.3 % | 11.0 µs |
| fast | 21 | 16, 8, 12, 14, 15, 16 | 16 | 0.902 V | 0.933 V | +36.6 % | 11.3 µs |

The amp bench of the same run trips on a clean sine within 0.65 % of 0.9 V at every corner and temperature. The detector's spread under mismatch was not mended. Over 20 fixed seeds at tt the clean-sine trip spreads by 3.27 % sigma, from −5.94 to +6.54 %, against the 2.5 % of the amp_mismatch row, and the row stands in `signoff/pending`.

## The bands

The tap and the larger swing moved every band, and where 8 GHz falls on each corner's chosen band decides the loop's gain there. With the fixed tank capacitor at 12.204 µm (.ci/run of commit 3e07f12, stopped during the planted faults) the typical corner locked at 0.673 V on band 12, but slow and fast locked low on their bands, and the transistor loop missed lock_phase (3.26°) and loop_settle_spread (2.21°) at slow and loop_start_error (0.41 MHz) at fast. At 12.225 µm (commit e9a032b) fast passes, and slow's model lock rises to 0.640 V, but its transistor loop still misses loop_gain_ratio_min (0.74), loop_start_error (0.39 MHz), loop_settle_spread (2.05°) and loop_start_phase_min (6.37°), and its bandwidth is 3.68 MHz against 4. A capacitor large enough to lift slow further would move the typical corner to band 11, with its lock near 0.5 V (an estimate from the tuning bench's band frequencies, not a run). These rows stand in `signoff/pending` until the loop's bandwidth holds over the whole lock window.
