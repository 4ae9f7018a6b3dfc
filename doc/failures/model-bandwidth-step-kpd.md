# Model bench: the bandwidth on the step's Kpd

The model took A from a sine fitted over the detector's whole turn and Gm from the slope of the turn's curve, while D came from the 10° step about the lock point. The held voltage is flat-topped, so about the lock point it rises 11%, 9% and 7% faster than its fundamental at tt, slow and fast, and the model's Kpd read 12% and 15% below the step's at tt and slow. Its Kvco also came from the oscillator deck with ss_en low. Both now come from where the loop works: A and Gm from the step, and Kvco with the sspd sampling (document "Phase-domain model", sections on the detector gain and on Kvco with the sspd sampling).

With the true gain the old filter (R 10.45 kΩ, C1 16 pF, C2 0.6 pF) put the loop above 6 MHz at tt and fast.

| Attempt | Run | tt | slow | fast |
|---|---|---|---|---|
| 1 | `signoff sim signoff/sspll.toml model --corner NAME --out build/sim/model_NAME` at commit d49663e, old filter | 6.691 MHz, 63.6° | 4.743 MHz, 65.2° | 6.858 MHz, 64.4° |
| 2 | the same at commit 868a3c3, R 8.74 kΩ (0.839 of the old length), C1 20 pF, C2 0.6 pF | 5.779 MHz, 67.1° | 4.083 MHz, 68.0° | 5.904 MHz, 67.2° |

Every figure is from the model with the schematic blocks measured in the same run. In attempt 1 bandwidth_max failed at tt and fast and bandwidth_min held at slow. Fast sat 1.446 times above slow, inside the 1.5 that the two rows leave, so one filter could hold both. The filter of attempt 2 was chosen on the block figures of attempt 1 (document "Phase-domain model", section on the loop filter), and its runs hold bandwidth_min, bandwidth_max and phase_margin at every corner, slow 2.1% above 4 MHz and fast 1.6% below 6 MHz.

The room is small. The sampling Kvco moves by about 1% with the reference period that it is read on, and the ratio of fast to slow is set by the held swing A (1.54 times as high at fast), so a block change that widens the spread between slow and fast by more than about 4% will break one of the two rows again.
