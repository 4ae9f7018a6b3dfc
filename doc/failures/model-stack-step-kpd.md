# Model bench: the stacked bandwidth on the step's Kpd

The stacked rows put A, Gm·R, D and Kvco at the same edge of their measured spreads at once. With the model's gain taken from the step and the Kvco with the sspd sampling, and the filter re-centred on the bandwidth rows (failure note "Model bench: the bandwidth on the step's Kpd"), both stacked rows still fail.

| Attempt | Run | tt stack (MHz) | slow stack (MHz) | fast stack (MHz) |
|---|---|---|---|---|
| 1 | `signoff sim signoff/sspll.toml model --corner NAME --out build/sim/model_NAME` at commit d49663e, old filter (R 10.45 kΩ, C1 16 pF) | 5.275 to 7.256 | 3.724 to 5.150 | 6.340 to 8.040 |
| 2 | the same at commit 868a3c3, R 8.74 kΩ, C1 20 pF | 4.536 to 6.281 | 3.197 to 4.441 | 5.453 to 6.943 |
| 3 | the model on the block figures of attempt 1, R from 0.80 to 0.89 of the old length in steps of 0.01, C1 and C2 each at 1, 1.19 and 1.25 times the old (`tools/filter_scan.py` on the command logs of the model runs of commit d49663e) | | | the fast stack's top over the slow stack's bottom stays between 2.14 and 2.17 over all 90 filters |

Every figure is from the model with the schematic blocks measured in the same run. bandwidth_stack_min fails at slow and bandwidth_stack_max at tt and fast. The two rows ask for the top of the fast stack to lie within 6/4 = 1.5 times the bottom of the slow stack, and a filter scales every corner alike, so that ratio belongs to the blocks. In attempt 2 it is 2.17: the nominal fast bandwidth is 1.446 times the slow one, the fast stack reaches 1.176 of its nominal and the slow stack falls to 0.783 of its own.

Most of the spread over the corners is the held swing A. The step's A is 0.333 V/rad at fast and 0.216 at slow (1.54 times) at nearly the same tank swing (0.911 and 0.904 V), while Kvco differs by 4% and the filter's own rppd corner takes 20% off fast's R against slow's. Within a corner the stack is widest at slow, from Kvco's spread (0.828 of the local slope) and A's (±4.6%). The rows stay pending until the sspd holds A over the corners.
