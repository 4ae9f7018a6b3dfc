# Model bench: the bandwidth at fast with the window share at the lock point

The loop filter was re-centred on the follower sspd so that slow and fast sit equally inside 4 to 6 MHz. That choice used the model bench's whole-turn D. Taken at the lock point, where the loop works, D is 0.489, 0.419 and 0.519 at tt, slow and fast instead of 0.441, 0.414 and 0.438 (document "Phase-domain model", section on the window share). It rises most at fast, so Kpd at fast is now 2.03 times that at slow (3.90 against 1.92 µA/rad), and the bandwidth at fast 1.69 times that at slow, while the two bandwidth rows leave 1.5.

| Attempt | Run | tt | slow | fast |
|---|---|---|---|---|
| 1 | `signoff sim signoff/sspll.toml model --corner NAME` at commit 2eb3ed6, R 10.45 kΩ, C1 16 pF, C2 0.6 pF, whole-turn D | 5.405 MHz, 65.3° | 4.067 MHz, 65.8° | 5.928 MHz, 65.3° |
| 2 | the same filter with D from the step about the lock point: tt at commit 6278366, slow and fast at commit 2859738 | 5.905 MHz, 64.6° | 4.112 MHz, 65.7° | 6.941 MHz, 64.3° |
| 3 | the model on the block figures of attempt 2, R swept (script outside the tree) | R 9.42 kΩ: 5.416 MHz | 3.770 MHz | 6.366 MHz |

Every figure is from the model with the schematic blocks measured in the same run. In attempt 3 the slow and fast bandwidths miss 4 and 6 MHz by the same 6%. Putting fast at 6.0 MHz takes R = 8.79 kΩ and leaves slow at 3.55 MHz. No one filter holds bandwidth_min and bandwidth_max at both corners.

The spread between slow and fast has to shrink in the blocks. On the figures of attempt 2, a held swing at slow of 0.234 V/rad (1.15 times the present 0.204) would let one filter hold both rows, though only by 0.5%, with R near 8.7 kΩ. The filter stays at 10.45 kΩ until the sspd's figures at slow move, so that bandwidth_min holds at every corner and bandwidth_max misses only at fast.

## Later

Once the model took A and Gm from the detector's step about the lock point and Kvco with the sspd sampling, the loop filter was re-centred to R = 8.74 kΩ and C1 = 20 pF (commit 868a3c3). In the .ci/run of commit c42839d the model gives 5.78, 4.08 and 5.90 MHz at tt, slow and fast, so bandwidth_max is met at every corner (failure note "Model bench: the bandwidth on the step's Kpd").
