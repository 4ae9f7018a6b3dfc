# Loop bring-up

The loop was first closed with behavioural stand-ins for every block (`benches/behavioural/`), then with the transistor blocks swapped in. `python3 -m bench.bringup FOLDER --real BLOCK ...` runs the loop bench on any mix at typical. Blocks not named with `--real` are behavioural, and `--no-helper` keeps fll_en low so that the subsampling loop runs alone. The runs below were made this way in a scratch folder. They are schematic runs and were not repeated in CI.

| Run | Transistor blocks | Helper | Band | Cycles in the last 20 periods | Wander | Pump pulses | What it showed |
|---|---|---|---|---|---|---|---|
| b0 | none | on | fixed | 640 | 28° | 14 | the loop bench's measurements work; the divider start put fdiv 1.96 ns from the sampling edge and the pump fought the sspd |
| bu1 | vco | off | 18 | 640 | 6.2° | 0 | locks; at vtune 0.41 V the varactor's lower Kvco slows settling, so 40 periods were not enough |
| bu3 | vco, sspd, loop_filter, ref_slicer, ptat_bias | off | 14 | 640 | 31° | 0 | a cycle slip at the start, from the reference starting 2.7 ns late while the loop ran |
| tt, first | all | on | 13 | 639 | 107° | 0 | an fdiv edge with no reference edge to pair with fired a 3.5 ns dn pulse at start and pulled vtune down by 0.19 V |

A run with the sspd and loop filter added to bu1 (bu2) was stopped after its preset search to free the machine for the full loop. The fix for the last two rows is in the loop bench: the reference now moves by less than a tank period, and the divider restarts from its own state at a later tank crossing of the open-loop run, so that the first fdiv edge pairs with the first sampling edge. The notes in `doc/failures/` (loop-*) give the causes and fixes in more detail.
