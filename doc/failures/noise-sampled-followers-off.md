# Noise bench: sampled noise taken with the followers off

The sspd's sampled noise was the largest share of the jitter estimate (59% of its square at tt), and it was wrong. The noise bench took it from .noise of the loaded oscillator deck with ref_clk high, where the samplers track. That deck is the tuning bench's, which ties ss_en low, and ss_en low turns off the followers' current. The held nodes then saw the tank only through the attenuator and the off followers, 0.0153 of the tank voltage at the carrier at tt. The bench divided the held noise by that gain times the tank swing (0.0146 V), where the held voltage really moves by about 0.3 V per radian of tank phase, so for the same held noise the referral alone made the sampled phase noise about 420 times too large. The noise of followers that are off is not the noise of the running ones either.

## Fix

The tank deck of the .noise runs now ties ss_en high, so the followers run and the samplers track as they do in lock between two samples. Its operating point converges at tt, slow and fast with ngspice's gmin stepping in the bench's own runs of commit 92cd0d3 and later. The held noise is referred to tank phase by A from the detector step, the held voltage per radian at the lock point, which the loop's Kpd uses as well. The tracking gain at the carrier is still logged, and with the followers running it reads 0.335 at tt, so the old referral would have used 0.321 V against the step's 0.2995 V/rad. The output buffer's edge slope now takes the tank swing in lock (0.912 V at tt, from the Kvco runs with the sspd sampling) instead of the ISF run's start-up swing (0.958 V), which is read over the first nanosecond while the tank still settles from its kick.

The hold-phase deck for the vtune noise starts from this deck's operating point, so its nodesets and anchors now come from the tracking point with the followers running.

## Attempt 1

Both runs are `signoff sim signoff/sspll.toml noise --corner tt` (model, an estimate from simulated sensitivities and the schematic blocks' device noise). The run of commit dd42853 has the followers off, and the run of commit 92cd0d3 has the fix and also the re-centred loop filter (R 8.77 kΩ, C1 19.8 pF) merged from the model work.

| Figure | dd42853 | 92cd0d3 |
|---|---|---|
| folder | build/sim/noise_tt_step | build/sim/noise_tt_held |
| jitter_fs | 325.4 | 207.8 |
| bw_mhz | 6.693 | 5.782 |
| share of sspd (%) | 63.1 | 8.5 |
| of which sampled noise (%) | 58.8 | 0.49 |
| share of ref_slicer (%) | 17.4 | 36.5 |
| share of vco (%) | 8.2 | 22.1 |
| share of ptat_bias (%) | 5.8 | 18.4 |
| share of out_buffer (%) | 4.7 | 12.8 |
| share of loop_filter (%) | 0.7 | 1.7 |

The filter alone does little, by a replay of kept files with the old filter in a script outside the tree whose figure is not kept here. The lower buffer swing raises the buffer's term by (0.958/0.912)², about 1.2% of the jitter's square. The rest of the change, from 325 to about 210 fs, is the sampled noise.
